units microns
snap internal

# HELPERS

source ../../layout/lib/draw.tcl
source ../../layout/lib/route.tcl

# FLOORPLAN
# Cells sit on the vss rail at y_cells. The reset cell is mirrored so that its switch faces the
# ota's inputs and its latch the left edge, where start, trip and hold go down to the bottom.

set y_cells 4.0
set x_reset 3.0
set y_reset 18.8
set x_gap 22.5                  ;# out riser between the reset cell and the ota
set x_ota 23.5
# the ota, resetsw and comparator cells must already be in the working folder
load ota
select top cell
set ota_width [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
set x_cmp [expr {$x_ota + $ota_width + 3.0}]
set width [expr {$x_cmp + 41.0}]
set height [expr {$y_cells + 32.0}]

set y_pd [expr {$y_cells + 20.72}]      ;# the ota's inn
set y_vc [expr {$y_cells + 8.92}]       ;# the ota's inp
set y_out_ota [expr {$y_cells + 0.8}]   ;# the ota's out
set y_out_track 2.75
set y_trip_track 0.6
set x_trip 2.0
set x_vc 6.0                    ;# vc's entry from the bottom edge
set y_start [expr {$y_reset + 3.1}]

# Reset cell pins, mirrored: x = x_reset + 18.7 - x_cell
proc reset_x {x_cell} { expr {$::x_reset + 18.7 - $x_cell} }
set x_inn [reset_x 0.5]
set x_rst_out [reset_x 3.485]
set x_rst_vc [reset_x 4.05]
set x_rst_hold [reset_x 18.255]
set y_rst_row_n [expr {$y_reset + 0.95}]

# START
if {[file exists core.mag]} { file delete core.mag }
load core
drc off

getcell ota child 0 0 parent $x_ota $y_cells
identify xota
getcell resetsw h child 0 0 parent [expr {$x_reset + 18.7}] $y_reset
identify xrst
getcell comparator child 0 0 parent $x_cmp $y_cells
identify xcmp

# Cf: 8.1 um square, above the pd line, the plate 1.4 um above it
set cf_side 8.1
set x_cf [expr {11.5 + 0.6 + $cf_side / 2.0}]
set y_cf_bottom [expr {$y_pd + 0.8}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim xcf w $cf_side l $cf_side
set cf_def [instance list celldef xcf]
select cell xcf
move to [format %.3fum [expr {$x_cf - $cf_side / 2.0 - 0.6}]] [format %.3fum $y_cf_bottom]
select clear
set y_plate [expr {$y_cf_bottom + 0.6}]
set y_cf [expr {$y_plate + $cf_side / 2.0}]

# RAILS AND TIES

rect metal1 0 1.5 $width $y_cells
rect psd 0.5 2.0 [expr {$width - 0.5}] 2.7
rect psc 0.7 2.15 [expr {$width - 0.7}] 2.55
rect metal1 0 [expr {$height - 2.0}] $width $height

# reset cell rails, down and up at its latch end
rect metal1 2.2 $y_cells 3.5 [expr {$y_reset + 0.6}]
rect metal1 2.2 [expr {$y_reset + 4.45}] 3.5 [expr {$height - 2.0}]

# comparator vdd rail, up at both ends
foreach x [list $x_cmp [expr {$x_cmp + 38.4}]] {
    rect metal1 $x [expr {$y_cells + 9.2}] [expr {$x + 1.0}] [expr {$height - 2.0}]
}

# PD
# The pin is Cf's top plate carried up to the top edge on TopMetal1. One short Metal3 line joins
# the plate's tap, the switch's inn and the ota's inn. Only out's riser crosses it.

set x_cf_tap [expr {$x_cf + $cf_side / 2.0 - 1.4}]
rect metal3 [expr {$x_cf_tap - 0.2}] [expr {$y_pd - 0.12}] [expr {$x_ota + 0.5}] [expr {$y_pd + 0.12}]
stack $x_cf_tap $y_pd 3 6
rect metal6 [expr {$x_cf_tap - 0.9}] [expr {$y_pd - 0.9}] [expr {$x_cf_tap + 0.9}] [expr {$y_plate + 0.4}]
rect metal6 [expr {$x_cf - 0.9}] [expr {$y_plate + $cf_side - 0.4}] [expr {$x_cf + 0.9}] $height

set y_inn_via [expr {$y_reset + 3.6}]
stack $x_inn $y_inn_via 1 2
vwire metal2 $x_inn $y_inn_via $y_pd
stack $x_inn $y_pd 2 3

# VC
# Up from the bottom edge, right of trip's riser and clear of start and hold, which leave by the
# left edge. Where it passes under the trip track, trip hops to Metal4 over a Metal3 vss shield.

vwire metal2 $x_vc 0 [expr {$y_vc + 0.12}]
rect metal2 [expr {$x_vc - 0.15}] [expr {$y_vc - 0.12}] [expr {$x_ota + 0.5}] [expr {$y_vc + 0.12}]
vwire metal2 $x_rst_vc $y_vc $y_rst_row_n 0.2

rect metal3 [expr {$x_vc - 1.4}] 0 [expr {$x_vc + 1.4}] 1.3
rect metal3 [expr {$x_vc + 0.75}] 1.3 [expr {$x_vc + 1.25}] 2.15
stack [expr {$x_vc + 1.0}] 1.95 1 3

# OUT
# A Metal4 riser in the gap joins Cf's bottom plate, the switch, the ota's out and the bottom
# track to the comparator's inp.

rect metal5 [expr {$x_cf + $cf_side / 2.0}] [expr {$y_cf - 0.5}] [expr {$x_gap + 0.5}] [expr {$y_cf + 0.5}]
stack $x_gap $y_cf 4 5
vwire metal4 $x_gap [expr {$y_out_track - 0.2}] $y_cf

set y_rst_out [expr {$y_reset - 0.5}]
vwire metal2 $x_rst_out $y_rst_out $y_rst_row_n 0.2
hwire metal2 $y_rst_out [expr {$x_rst_out - 0.1}] $x_gap
stack $x_gap $y_rst_out 2 4

stack $x_gap $y_out_ota 3 4
rect metal3 [expr {$x_gap - 0.15}] [expr {$y_out_ota - 0.2}] [expr {$x_ota + 0.5}] [expr {$y_out_ota + 0.2}]

set x_cmp_out [expr {$x_cmp - 0.7}]
set y_cmp_inp [expr {$y_cells + 3.25}]
rect metal4 [expr {$x_gap - 0.15}] [expr {$y_out_track - 0.2}] [expr {$x_cmp_out + 0.15}] [expr {$y_out_track + 0.2}]
vwire metal4 $x_cmp_out [expr {$y_out_track - 0.2}] $y_cmp_inp
stack $x_cmp_out $y_cmp_inp 1 4
hwire metal1 $y_cmp_inp [expr {$x_cmp_out - 0.15}] [expr {$x_cmp + 0.3}]

# VREF, IB_OTA, IB_CMP: up to the top edge

set x_vref [expr {$x_cmp - 1.5}]
set y_cmp_inm [expr {$y_cells + 6.99}]
hwire metal1 $y_cmp_inm [expr {$x_vref - 0.15}] [expr {$x_cmp + 0.3}]
stack $x_vref $y_cmp_inm 1 2
vwire metal2 $x_vref $y_cmp_inm $height

set x_ib_ota [expr {$x_ota + $ota_width + 0.3}]
set y_ib_ota [expr {$y_cells + 25.28}]
rect metal1 [expr {$x_ota + $ota_width - 0.1}] [expr {$y_ib_ota - 0.105}] $x_ib_ota [expr {$y_ib_ota + 0.105}]
stack $x_ib_ota $y_ib_ota 1 2
vwire metal2 $x_ib_ota $y_ib_ota $height

set x_ib_cmp [expr {$x_cmp + 5.51}]
set y_ib_cmp [expr {$y_cells + 8.29}]
stack $x_ib_cmp $y_ib_cmp 1 2
vwire metal2 $x_ib_cmp $y_ib_cmp $height

# START, TRIP, HOLD
# start and hold leave by the left edge, above vc; trip returns from the comparator under the vss
# rail and up the left edge to the latch.

hwire metal3 $y_start 0 [expr {$x_reset + 0.3}] 0.2

hwire metal3 [expr {$y_reset + 2.6}] [expr {$x_trip - 0.15}] [expr {$x_reset + 0.3}] 0.2
vwire metal3 $x_trip 0 [expr {$y_reset + 2.7}]

set y_hold [expr {$y_reset - 0.5}]
vwire metal2 $x_rst_hold $y_hold $y_rst_row_n 0.2
hwire metal2 $y_hold 0 [expr {$x_rst_hold + 0.1}]

set x_trip_right [expr {$x_cmp + 40.2}]
set y_cmp_trip [expr {$y_cells + 3.15}]
hwire metal2 $y_cmp_trip [expr {$x_cmp + 38.75}] [expr {$x_trip_right + 0.15}]
stack $x_trip_right $y_cmp_trip 2 3
vwire metal3 $x_trip_right [expr {$y_trip_track - 0.15}] $y_cmp_trip
hwire metal3 $y_trip_track [expr {$x_trip - 0.15}] [expr {$x_vc - 2.0}]
hwire metal3 $y_trip_track [expr {$x_vc + 2.0}] [expr {$x_trip_right + 0.15}]
hwire metal4 $y_trip_track [expr {$x_vc - 2.0}] [expr {$x_vc + 2.0}]
stack [expr {$x_vc - 2.0}] $y_trip_track 3 4
stack [expr {$x_vc + 2.0}] $y_trip_track 3 4

# PORTS

label_pin vdd 1 metal1 0 [expr {$height - 2.0}] $width $height
label_pin vss 2 metal1 0 1.5 $width $y_cells
label_pin ib_ota 3 metal2 [expr {$x_ib_ota - 0.15}] [expr {$height - 0.5}] [expr {$x_ib_ota + 0.15}] $height
label_pin ib_cmp 4 metal2 [expr {$x_ib_cmp - 0.15}] [expr {$height - 0.5}] [expr {$x_ib_cmp + 0.15}] $height
label_pin vc 5 metal2 [expr {$x_vc - 0.15}] 0 [expr {$x_vc + 0.15}] 0.5
label_pin vref 6 metal2 [expr {$x_vref - 0.15}] [expr {$height - 0.5}] [expr {$x_vref + 0.15}] $height
label_pin pd 7 metal6 [expr {$x_cf - 0.9}] [expr {$height - 0.5}] [expr {$x_cf + 0.9}] $height
label_pin start 8 metal3 0 [expr {$y_start - 0.1}] 0.5 [expr {$y_start + 0.1}]
label_pin trip 9 metal3 [expr {$x_trip - 0.15}] 0 [expr {$x_trip + 0.15}] 0.5
label_pin hold 10 metal2 0 [expr {$y_hold - 0.15}] 0.5 [expr {$y_hold + 0.15}]
# out is labelled for probes after extraction, not a port
label_pin out 0 metal4 60.0 [expr {$y_out_track - 0.2}] 60.5 [expr {$y_out_track + 0.2}]

# SAVE

select top cell
puts "core bbox [box values]"
drc on
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
writeall force core $cf_def
quit -noprompt
