units microns
snap internal

# HELPERS

source ../../layout/lib/draw.tcl
source ../../layout/lib/route.tcl
source ../../layout/lib/devices.tcl

proc cell_width {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

# Centre x of a child's port, in the channel's um
proc port_x {ports name x0} {
    lassign [dict get $ports $name] - x1 - x2 -
    expr {$x0 + ($x1 + $x2) / 2.0}
}

# A label on metal that is no port, for probes after extraction
proc net_label {name layer x y} {
    pad $layer $x $y 0.15
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

proc macro_pin {name index layer x1 y1 x2 y2 class use} {
    label_pin $name $index $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

# FLOORPLAN
# One row of cells at the bottom (the string DAC, then the bias), a band of reference wiring, the
# core above it with pd on the top edge, and a column of reference wiring on the right that turns
# over the core's top to its vref and bias pins. start, hold and the trim pins leave by the bottom
# edge, so no switching wire crosses vc or vref.

set row_height 40.0
set x_start 1.0                 ;# start and hold columns on the left edge
set x_hold 2.2
set x_core 4.0
set y_core 46.4
set core_width [cell_width core]
set pitch 0.8                   ;# reference tracks, Metal3 across and Metal2 up

# band under the core, bottom up; each net turns up the right column given
set band {vrefin 41.2 5 ib_cmp 42.0 4 ib_ota 42.8 3 vss_b 43.6 2 vref 44.4 1 vss_a 45.2 0}
set x_column0 [expr {$x_core + $core_width + 2.0}]
proc column {k} { expr {$::x_column0 + $k * $::pitch} }
set y_top_band [expr {$y_core + 36.0}]
set height [expr {$y_top_band + 6.6}]
# tracks over the core, bottom up, by column
set top_tracks {0 0.8 1 1.6 2 2.4 3 3.2 4 4.0}

set dac_ports [mag_labels dac]
set bias_ports [mag_labels bias]
set core_ports [mag_labels core]
set dac_width [cell_width dac]
set bias_width [cell_width bias]
# the dac's vc pin straight under the core's vc entry, clear of the hold column
set x_dac [expr {max($x_hold + 3.0, [port_x $core_ports vc $x_core] - [port_x $dac_ports vc 0])}]
# The bias sits at the right end of the row, 2 um in from the edge for the vss strap.
set width [expr {max([column 5] + 2.9, $x_dac + $dac_width + 0.6 + $bias_width + 2.0)}]
set x_bias [expr {$width - 2.0 - $bias_width}]

# START
if {[file exists channel.mag]} { file delete channel.mag }
load channel
drc off

getcell dac child 0 0 parent $x_dac 0
identify xdac
getcell bias child 0 0 parent $x_bias 0
identify xbias
getcell core child 0 0 parent $x_core $y_core
identify xcore

# RAILS
# vss along the bottom edge, vdd along the top edge; the row's vdd rail and the core's vdd rail
# reach the top rail by the left edge and over the core. A vss plate on Metal1 lies under the
# reference wiring and joins the bottom rail by the right edge and the core's vss rail.

rect metal1 0 0 $width 2.0
rect metal1 0 38.0 [expr {$x_bias + $bias_width}] 40.0
rect metal1 0 [expr {$height - 2.0}] $width $height
rect metal1 0 38.0 0.8 $height
rect metal1 0 [expr {$y_core + 34.0}] $x_core [expr {$y_core + 36.0}]

set x_pd [port_x $core_ports pd $x_core]
rect metal1 1.5 $y_top_band [expr {$x_pd - 2.5}] $height
rect metal1 [expr {$x_pd + 2.5}] $y_top_band [expr {[port_x $core_ports ib_ota $x_core] - 1.5}] $height

set x_plate [expr {$x_core + $core_width + 0.45}]
rect metal1 1.5 40.6 $width [expr {$y_core - 0.4}]
rect metal1 $x_plate 40.6 $width [expr {$height - 2.3}]
rect metal1 [expr {[port_x $core_ports ib_ota $x_core] - 1.0}] [expr {$y_top_band + 0.3}] $width [expr {$height - 2.3}]
rect metal1 [expr {$x_core + $core_width - 0.1}] [expr {$y_core + 1.5}] $x_plate [expr {$y_core + 4.0}]
rect metal1 [expr {$width - 1.5}] 0 $width 40.6

# VC
# Up from the string's filter to the core's entry, between two vss wires

set x_vc_dac [port_x $dac_ports vc $x_dac]
set x_vc_core [port_x $core_ports vc $x_core]
set y_vc_turn [expr {$y_core - 0.9}]
vwire metal2 $x_vc_dac 39.6 $y_vc_turn
hwire metal2 $y_vc_turn $x_vc_dac $x_vc_core
vwire metal2 $x_vc_core $y_vc_turn [expr {$y_core + 0.4}]
foreach x [list [expr {min($x_vc_dac, $x_vc_core) - 0.9}] [expr {max($x_vc_dac, $x_vc_core) + 0.9}]] {
    vwire metal2 $x 40.8 [expr {$y_core - 0.45}]
    stack $x 41.0 1 2
}
net_label vc metal2 $x_vc_core [expr {$y_core - 0.3}]

# REFERENCE BAND AND RIGHT COLUMN
# Each net rises from its pin to its track, runs right to its column and up over the core. The
# shields (vss_a, vss_b) close on the plate at both ends.

foreach {net y_track k} $band {
    set x_col [column $k]
    if {[string match vss* $net]} {
        set x_from [expr {[port_x $dac_ports vref $x_dac] - 1.0}]
        stack $x_from $y_track 1 3
    } elseif {$net in {ib_ota ib_cmp}} {
        set x_from [port_x $bias_ports $net $x_bias]
    } else {
        set x_from [port_x $dac_ports $net $x_dac]
    }
    if {![string match vss* $net]} {
        vwire metal2 $x_from 39.6 $y_track
        stack $x_from $y_track 2 3
    }
    hwire metal3 $y_track $x_from $x_col
    stack $x_col $y_track 2 3
    if {$net eq "vrefin"} {
        vwire metal2 $x_col $y_track $height
        continue
    }
    set y_turn [expr {$y_top_band + [dict get $top_tracks $k]}]
    vwire metal2 $x_col $y_track $y_turn
    stack $x_col $y_turn 2 3
    if {[string match vss* $net]} {
        stack $x_col $y_turn 1 2
        set x_to [expr {[port_x $core_ports ib_ota $x_core] - 0.6}]
        stack $x_to $y_turn 1 3
        hwire metal3 $y_turn $x_to $x_col
        continue
    }
    set x_to [port_x $core_ports $net $x_core]
    hwire metal3 $y_turn $x_to $x_col
    stack $x_to $y_turn 2 3
    vwire metal2 $x_to [expr {$y_top_band - 0.4}] $y_turn
    net_label $net metal2 $x_to [expr {$y_top_band + 0.3}]
}

# START AND HOLD
# From the core's left edge to the left columns and down to the bottom edge

set y_start [expr {$y_core + [lindex [dict get $core_ports start] 2] + 0.1}]
hwire metal3 $y_start [expr {$x_start - 0.15}] [expr {$x_core + 0.5}] 0.2
vwire metal3 $x_start 0 [expr {$y_start + 0.1}]
set y_hold [expr {$y_core + ([lindex [dict get $core_ports hold] 2] + [lindex [dict get $core_ports hold] 4]) / 2.0}]
hwire metal2 $y_hold [expr {$x_hold - 0.15}] [expr {$x_core + 0.5}]
stack $x_hold $y_hold 2 3
vwire metal3 $x_hold 0 $y_hold

# trip, named for probes
set x_trip [port_x $core_ports trip $x_core]
net_label trip metal3 $x_trip [expr {$y_core + 0.25}]

# PD
set pd_pin [dict get $core_ports pd]
rect metal6 [expr {$x_core + [lindex $pd_pin 1]}] [expr {$y_top_band - 0.5}] [expr {$x_core + [lindex $pd_pin 3]}] $height

# PORTS

macro_pin vdd 1 metal1 0 [expr {$height - 2.0}] $width $height inout power
macro_pin vss 2 metal1 0 0 $width 2.0 inout ground
set x_vrefin [column 5]
macro_pin vrefin 3 metal2 [expr {$x_vrefin - 0.15}] [expr {$height - 0.5}] [expr {$x_vrefin + 0.15}] $height input analog
macro_pin pd 4 metal6 [expr {$x_core + [lindex $pd_pin 1]}] [expr {$height - 0.5}] [expr {$x_core + [lindex $pd_pin 3]}] $height inout analog
macro_pin start 5 metal3 [expr {$x_start - 0.15}] 0 [expr {$x_start + 0.15}] 0.5 input signal
set index 6
foreach bit {t0 t1 t2 t3 t4} {
    lassign [dict get $dac_ports $bit] layer x1 y1 x2 y2
    macro_pin $bit $index $layer [expr {$x_dac + $x1}] $y1 [expr {$x_dac + $x2}] $y2 input signal
    incr index
}
macro_pin hold 11 metal3 [expr {$x_hold - 0.15}] 0 [expr {$x_hold + 0.15}] 0.5 output signal

# SAVE

select top cell
puts "channel bbox [box values]"
drc on
drc check
drc catchup
puts "channel: [drc list count total] Magic DRC errors"
writeall force channel
lef write channel -hide
quit -noprompt
