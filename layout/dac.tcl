units microns
snap internal

# DEVICE SIZES (as in spice/dac_string.spice and spice/dac_tree.spice)
set bar_width 1.0
set step_length 2.30            ;# XRS1 to XRS31
set lower_length 24.22          ;# XRB1 to XRB8, vss to vc
set middle_length 24.47         ;# XRC1 to XRC9, vc to tap 0
set upper_length 28.23          ;# XRT1 to XRT3, tap 31 to vrefin
set vc_cap_width 28.0           ;# XCVC1, XCVC2
set vref_cap_width 22.8         ;# XCVR1, XCVR2
set cap_length 30.0

# FLOORPLAN
# Every cell is 40 um tall on a vss rail (y 0 to 2) and a vdd rail (y 38 to 40). The string's
# taps leave its right edge on Metal4, one track each, and enter the tree's left edge on the same
# tracks, so that the two cells sit side by side with the taps wired in order. The tracks run
# between a Metal3 vss plane and the filters' Metal5 bottom plates, so that the trim lines and the
# tree's nodes below them couple to vss rather than to the taps. The plane is 24 um wide (30 um
# would need slits) and keeps 0.6 um from the tree's gate lines.
set y_plane_bottom 8.0
set y_plane_top 32.35
set height 40.0
set bar_pitch 1.48
set x_bar 3.2                   ;# column 0 of the string
set y_group 2.45                ;# bottom heads of the group bars
set y_step 34.59                ;# bottom heads of the step row
set y_cap 20.0                  ;# centre line of every MIM
set string_width 61.5
set tree_x 62.5                 ;# the tree's origin in dac
proc tap_y {k} { expr {13.0 + 0.5 * $k} }

# HELPERS
source ../../layout/lib/draw.tcl
source ../../layout/lib/extblock.tcl
source ../../layout/lib/devices.tcl

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Metal1 to Metal2, and Metal2 to Metal3, on lines at least 0.26 um wide
proc via1 {x y} { pad metal1 $x $y 0.26 0.3; pad via1 $x $y 0.2 0.2; pad metal2 $x $y 0.3 0.26 }
proc via2 {x y} { pad metal2 $x $y 0.3 0.26; pad via2 $x $y 0.2 0.2; pad metal3 $x $y 0.3 0.24 }

# Metal1 to a Metal3 line, with a Metal2 island of its minimum area (0.26 x 0.56 um)
proc drop_via {x y} {
    pad metal1 $x $y 0.26 0.3
    pad via1 $x $y 0.2 0.2
    pad metal2 $x $y 0.26 0.56
    pad via2 $x $y 0.2 0.2
    pad metal3 $x $y 0.3 0.24
}

# Hole in the Metal3 vss plane
proc hole {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    erase metal3
}

# Tap k onto its Metal4 track from the Metal2 below, in a hole of the Metal3 plane
proc tap_stack {x k} {
    set y [tap_y $k]
    pad metal2 $x $y 0.3 0.26
    pad via2 $x $y 0.2 0.2
    pad metal3 $x $y 0.4 0.4
    pad via3 $x $y 0.2 0.2
    pad metal4 $x $y 0.3 0.24
}

# Via stack from metal level low to level high (6 is TopMetal1), centred on x y
proc stack {x y low high} {
    set metal_half {0 0.15 0.2 0.2 0.2 0.5 0.9}
    set cut_half {0 0.1 0.1 0.1 0.1 0.4}
    for {set level $low} {$level <= $high} {incr level} {
        pad metal$level $x $y [expr {2 * [lindex $metal_half $level]}] [expr {2 * [lindex $metal_half $level]}]
    }
    for {set level $low} {$level < $high} {incr level} {
        pad via$level $x $y [expr {2 * [lindex $cut_half $level]}] [expr {2 * [lindex $cut_half $level]}]
    }
}

# Place a device so that its label reference lands on x y.
proc put {name device reference x y} {
    lassign $device def labels
    lassign [dict get $labels $reference] dx dy
    getcell $def child 0 0 parent [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]]
    identify $name
}

proc label_y {device name} { lindex [dict get [lindex $device 1] $name] 1 }
proc label_x {device name} { lindex [dict get [lindex $device 1] $name] 0 }

proc cap {name width x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $width l $::cap_length
    select cell $name
    move to [snap [expr {$x - $width / 2.0 - 0.6}]]um [snap [expr {$y - $::cap_length / 2.0 - 0.6}]]um
    select clear
}

proc column_x {column} { expr {$::x_bar + $column * $::bar_pitch} }
proc gap_x {gap} { expr {$::x_bar + ($gap + 0.5) * $::bar_pitch} }

# Bars of one length as upright rppd cells in the given columns, bottom heads on y_bottom;
# returns each bar as {x bottom_head top_head}.
proc bars {prefix columns length y_bottom} {
    set cell [device rppd w $::bar_width l $length bar 0 guard 0 vias 0]
    set rise [expr {[label_y $cell R1] - [label_y $cell R2]}]
    set result {}
    foreach column $columns {
        set x [column_x $column]
        put ${prefix}$column $cell R2 $x $y_bottom
        lappend result [list $x $y_bottom [expr {$y_bottom + $rise}]]
    }
    return $result
}

# Metal1 joining the heads of two neighbouring columns at height y
proc bridge {left y} {
    rect metal1 [expr {[column_x $left] - 0.23}] [expr {$y - 0.145}] [expr {[column_x [expr {$left + 1}]] + 0.23}] [expr {$y + 0.145}]
}

# Chain bars head to head, alternating ends, from the given end of the first bar
proc chain {bars start} {
    set end [expr {$start eq "top" ? "bottom" : "top"}]
    for {set index 0} {$index < [llength $bars] - 1} {incr index} {
        lassign [lindex $bars $index] x bottom top
        set next [lindex [lindex $bars [expr {$index + 1}]] 0]
        set y [expr {$end eq "top" ? $top : $bottom}]
        rect metal1 [expr {min($x, $next) - 0.23}] [expr {$y - 0.145}] [expr {max($x, $next) + 0.23}] [expr {$y + 0.145}]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

# A dummy bar's two heads joined over its body
proc strap {bar} {
    lassign $bar x bottom top
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

proc rails {width} {
    rect metal1 0 0 $width 2.0
    rect psd 0.5 0.5 [expr {$width - 0.5}] 1.5
    rect psc 0.7 0.7 [expr {$width - 0.7}] 1.3
    rect metal1 0 [expr {$::height - 2.0}] $width $::height
}

proc start_cell {name} {
    if {[file exists $name.mag]} { file delete $name.mag }
    load $name
    drc off
}

proc finish_cell {name} {
    select top cell
    puts "$name bbox [box values]"
    drc on
    drc check
    drc catchup
    puts "$name: [drc list count total] Magic DRC errors"
    drc off
}

# ============================================================================
# STRING
# ============================================================================
start_cell dac_string
rails $string_width

# STEP ROW
# Columns 0 and 32 are dummies. Step bar k (1 to 31) joins tap k - 1 to tap k, and tap k is the
# joint in gap k: at the bottom for even k, at the top for odd k. Each dummy sits on the tap
# beside it, so that LVS drops it as shorted.
set columns {}
for {set column 0} {$column <= 32} {incr column} { lappend columns $column }
set step [bars xrs $columns $step_length $y_step]
set y_step_top [lindex $step 0 2]
chain [lrange $step 1 31] bottom
bridge 0 $y_step
bridge 31 $y_step_top
strap [lindex $step 0]
strap [lindex $step 32]

# GROUP ROW
# Under the step row, in its columns: the dummy on tap 0, nine bars from tap 0 down to vc, eight
# from vc down to vss, a dummy on vss; at the right a dummy on vrefin, three bars from tap 31 to
# vrefin and a dummy on tap 31. Every joint that leaves the row is at the bottom, away from the
# tap risers, except tap 0 and tap 31, which meet their own risers at the top.
set middle [bars xrc {0 1 2 3 4 5 6 7 8 9} $middle_length $y_group]
set lower [bars xrb {10 11 12 13 14 15 16 17 18} $lower_length $y_group]
set upper [bars xrt {28 29 30 31 32} $upper_length $y_group]
set y_middle_top [lindex $middle 0 2]
set y_upper_top [lindex $upper 0 2]
chain [lrange $middle 1 9] top
chain [lrange $lower 0 7] bottom
chain [lreverse [lrange $upper 1 3]] top
bridge 0 $y_middle_top
bridge 9 $y_group
bridge 17 $y_group
bridge 28 $y_group
bridge 31 $y_upper_top
foreach bar [list [lindex $middle 0] [lindex $lower 8] [lindex $upper 0] [lindex $upper 4]] { strap $bar }
rect metal1 [expr {[column_x 17] - 0.23}] 1.9 [expr {[column_x 18] + 0.23}] $y_group

# TAPS
# A Metal2 riser in gap k from the step row down to tap k's Metal4 track, which runs to the right
# edge. Tap 0 and tap 31 also pick up the group row's ends on their way down.
for {set k 0} {$k <= 31} {incr k} {
    set x [gap_x $k]
    set y_joint [expr {$k % 2 ? $y_step_top : $y_step}]
    via1 $x $y_joint
    vwire metal2 $x [tap_y $k] $y_joint 0.26
}
rect metal3 2.2 $y_plane_bottom $string_width $y_plane_top
for {set k 0} {$k <= 31} {incr k} {
    hole [expr {[gap_x $k] - 0.45}] [expr {[tap_y $k] - 0.45}] [expr {[gap_x $k] + 0.45}] [expr {[tap_y $k] + 0.45}]
    tap_stack [gap_x $k] $k
    hwire metal4 [tap_y $k] [expr {[gap_x $k] - 0.15}] $string_width 0.24
}
via1 [gap_x 0] $y_middle_top
via1 [gap_x 31] $y_upper_top

# VC
# From the joint in gap 9 along the bottom to the left edge, then up to the pin and to the
# filter's top plate, between vss wires on Metal2.
set x_vc 1.5
set x_shield_out 0.8
set x_shield_in 2.2
set x_shield_end [expr {[gap_x 9] + 0.6}]
via1 [gap_x 9] $y_group
rect metal2 [expr {$x_vc - 0.13}] [expr {$y_group - 0.13}] [gap_x 9] [expr {$y_group + 0.13}]
vwire metal2 $x_vc $y_group $height 0.26
rect metal2 [expr {$x_shield_out - 0.13}] 1.62 [expr {$x_shield_end + 0.13}] 1.88
rect metal2 [expr {$x_shield_in - 0.13}] 3.02 [expr {$x_shield_end + 0.13}] 3.28
vwire metal2 $x_shield_end 1.75 3.15 0.26
vwire metal2 $x_shield_out 1.75 $height 0.26
vwire metal2 $x_shield_in 3.15 $height 0.26
foreach x [list $x_shield_out 6.0 11.0 $x_shield_end] { via1 $x 1.75 }
stack $x_vc $y_cap 2 6

# VC FILTER
# Two MIMs over the string, bottom plates on vss through Metal5 tabs to the rail. The MIMs stand
# 1.3 um apart, so that their TopMetal1 plates keep 1.64 um.
set x_cap1 [expr {3.0 + $vc_cap_width / 2.0}]
set x_cap2 [expr {$x_cap1 + $vc_cap_width + 1.3}]
cap xcvc1 $vc_cap_width $x_cap1 $y_cap
cap xcvc2 $vc_cap_width $x_cap2 $y_cap
rect metal5 [expr {$x_cap1 + $vc_cap_width / 2.0}] [expr {$y_cap - $cap_length / 2.0 - 0.6}] \
    [expr {$x_cap2 - $vc_cap_width / 2.0}] [expr {$y_cap + $cap_length / 2.0 + 0.6}]
rect metal6 [expr {$x_vc - 0.9}] [expr {$y_cap - 0.9}] [expr {$x_cap2 + $vc_cap_width / 2.0 - 0.4}] [expr {$y_cap + 0.9}]
foreach x {25.0 35.0 45.0} {
    rect metal5 [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] [expr {$y_cap - $cap_length / 2.0}]
    stack $x 1.0 1 5
    vwire metal3 $x 1.0 $y_plane_bottom 0.4
}

# VREFIN
# From the joint in gap 28 along the bottom, up beside the step row to the top right, where
# the joining cell carries it on across the tree.
set x_vrefin [expr {[column_x 32] + 1.4}]
set y_vrefin 38.9
via1 [gap_x 28] $y_group
rect metal2 [gap_x 28] [expr {$y_group - 0.13}] [expr {$x_vrefin + 0.13}] [expr {$y_group + 0.13}]
vwire metal2 $x_vrefin $y_group $y_vrefin 0.26
via2 $x_vrefin $y_vrefin
hwire metal3 $y_vrefin $x_vrefin $string_width 0.3

# PORTS
label_pin vss 1 metal1 0 0 $string_width 2.0
label_pin vrefin 2 metal3 [expr {$string_width - 0.5}] [expr {$y_vrefin - 0.15}] $string_width [expr {$y_vrefin + 0.15}]
label_pin vc 3 metal2 [expr {$x_vc - 0.13}] [expr {$height - 0.5}] [expr {$x_vc + 0.13}] $height
for {set k 0} {$k <= 31} {incr k} {
    label_pin tp$k [expr {4 + $k}] metal4 [expr {$string_width - 0.5}] [expr {[tap_y $k] - 0.12}] $string_width [expr {[tap_y $k] + 0.12}]
}

# EXTBLOCK
extblock dac_string_extblock dac_string [list [bar_block $step $bar_width] \
    [bar_block [concat $middle $lower] $bar_width] [bar_block $upper $bar_width]]
finish_cell dac_string

# ============================================================================
# TREE
# ============================================================================
# NMOS row over the vss rail, PMOS row under the vdd rail, each with its ten gate lines on Metal3
# (t0, t0b, t1, ... t4b) between it and its rail. Each 2:1 selector is one two-finger NMOS and
# one two-finger PMOS in a column, the taps or the lower level on the outer contacts, the output
# on the middle one, all three joined up the middle on Metal1. The 31 selectors stand in in-order
# sequence (level L at each position p where p + 1 is 2^(L - 1) times an odd number), so that each
# level's outputs reach their parents on one Metal2 track without overlap. The bit complements are
# at the left, and vref leaves at the right.
start_cell dac_tree

set y_nmos 8.3                  ;# diffusion centres
set y_pmos 31.4
set x_selector 17.0             ;# position 0
set selector_pitch 1.6
set x_vref [expr {$x_selector + 30 * $selector_pitch + 2.6}]
set tree_width [expr {$x_vref + 1.2}]
set y_vref 12.0
proc bottom_line {index} { expr {2.5 + 0.5 * $index} }
proc top_line {index} { expr {33.1 + 0.5 * $index} }
proc level_y {level} { expr {9.0 + 0.5 * $level} }      ;# output track of levels 1 to 4
proc selector_x {position} { expr {$::x_selector + $position * $::selector_pitch} }
proc bit_x {bit} { expr {1.0 + 3.0 * $bit} }

rails $tree_width
rect nwell 0 30.0 $tree_width $height
rect nsd 0.5 38.5 [expr {$tree_width - 0.5}] 39.5
rect nsc 0.7 38.7 [expr {$tree_width - 0.7}] 39.3

set selector_nmos [device sg13_lv_nmos w 1 l 0.13 nf 2 conn_gates 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set selector_pmos [device sg13_lv_pmos w 2 l 0.13 nf 2 conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set inverter_nmos [device sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set inverter_pmos [device sg13_lv_pmos w 0.6 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# Gate pad heights and contact offsets, from the generated cells
set outer [expr {[label_x $selector_nmos S1] - [label_x $selector_nmos D0]}]
set finger [expr {[label_x $selector_nmos S1] - [label_x $selector_nmos G0]}]
set n_gate_y [expr {$y_nmos + [label_y $selector_nmos G0] - [label_y $selector_nmos S1]}]
set p_gate_y [expr {$y_pmos + [label_y $selector_pmos G0] - [label_y $selector_pmos S1]}]
set inverter_drain [expr {[label_x $inverter_nmos D] - [label_x $inverter_nmos G]}]
set inverter_source [expr {[label_x $inverter_nmos S] - [label_x $inverter_nmos G]}]
set ni_gate_y [expr {$y_nmos + [label_y $inverter_nmos G] - [label_y $inverter_nmos D]}]
set pi_gate_y [expr {$y_pmos + [label_y $inverter_pmos G] - [label_y $inverter_pmos D]}]

# Gate contact to its line: down from an NMOS gate, up from a PMOS gate
proc gate_to {x y_gate y_line} {
    vwire metal1 $x $y_gate $y_line 0.26
    drop_via $x $y_line
}

# Tap onto a level-1 link: Metal4 track from the left edge
proc tap_via {x k} {
    set y [tap_y $k]
    pad metal1 $x $y 0.26 0.3
    pad via1 $x $y 0.2 0.2
    pad metal2 $x $y 0.3 0.5
    tap_stack $x $k
    hwire metal4 $y 0 [expr {$x + 0.15}] 0.24
}

# BIT COMPLEMENTS
# Per bit: t_k's riser (which is also its pin at the bottom edge), the inverter, t_kb's riser.
# The sources reach their rails on Metal2, clear of the gate contacts.
for {set bit 0} {$bit <= 4} {incr bit} {
    set x [bit_x $bit]
    set x_gate [expr {$x + 1.0}]
    set x_drain [expr {$x_gate + $inverter_drain}]
    set x_source [expr {$x_gate + $inverter_source}]
    set x_rail [expr {$x + 1.75}]
    set x_complement [expr {$x + 2.35}]
    put xin$bit $inverter_nmos D $x_drain $y_nmos
    put xip$bit $inverter_pmos D $x_drain $y_pmos
    vwire metal1 $x_drain [expr {$y_nmos - 0.08}] [expr {$y_pmos + 0.08}] 0.26
    foreach y_row [list $y_nmos $y_pmos] y_rail {1.0 39.0} {
        rect metal1 [expr {$x_source - 0.13}] [expr {$y_row - 0.08}] [expr {$x_rail + 0.13}] [expr {$y_row + 0.08}]
        via1 $x_rail $y_row
        vwire metal2 $x_rail $y_row $y_rail 0.26
        via1 $x_rail $y_rail
    }
    gate_to $x_gate $ni_gate_y [bottom_line [expr {2 * $bit}]]
    gate_to $x_gate $pi_gate_y [top_line [expr {2 * $bit}]]
    via1 $x_drain [level_y 1]
    hwire metal2 [level_y 1] $x_drain $x_complement 0.24

    vwire metal2 $x 0 [top_line [expr {2 * $bit}]] 0.26
    via2 $x [bottom_line [expr {2 * $bit}]]
    via2 $x [top_line [expr {2 * $bit}]]
    vwire metal2 $x_complement [bottom_line [expr {2 * $bit + 1}]] [top_line [expr {2 * $bit + 1}]] 0.26
    via2 $x_complement [bottom_line [expr {2 * $bit + 1}]]
    via2 $x_complement [top_line [expr {2 * $bit + 1}]]
}

# GATE LINES
set x_line_end [expr {[selector_x 30] + $finger + 0.15}]
for {set bit 0} {$bit <= 4} {incr bit} {
    foreach index [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] x_start [list [bit_x $bit] [expr {[bit_x $bit] + 2.35}]] {
        hwire metal3 [bottom_line $index] [expr {$x_start - 0.15}] $x_line_end 0.24
        hwire metal3 [top_line $index] [expr {$x_start - 0.15}] $x_line_end 0.24
    }
}

# Metal3 vss plane under the tap tracks, tied to vref's upper vss wire at the right
rect metal3 0 $y_plane_bottom [expr {$x_vref - 0.45}] $y_plane_top
foreach y {14.0 20.0 26.0} { via2 [expr {$x_vref - 0.6}] $y }

# SELECTORS
# Level 1 reads two taps, level L its two children at p -+ 2^(L - 2); the NMOS finger on the
# lower input takes the complement, the PMOS finger there the bit itself.
for {set position 0} {$position <= 30} {incr position} {
    set level 1
    while {($position + 1) % (1 << $level) == 0} { incr level }
    set bit [expr {$level - 1}]
    set x [selector_x $position]
    put xn$position $selector_nmos S1 $x $y_nmos
    put xp$position $selector_pmos S1 $x $y_pmos
    foreach dx [list [expr {-$outer}] 0 $outer] {
        vwire metal1 [expr {$x + $dx}] $y_nmos $y_pmos 0.26
    }
    gate_to [expr {$x - $finger}] $n_gate_y [bottom_line [expr {2 * $bit + 1}]]
    gate_to [expr {$x + $finger}] $n_gate_y [bottom_line [expr {2 * $bit}]]
    gate_to [expr {$x - $finger}] $p_gate_y [top_line [expr {2 * $bit}]]
    gate_to [expr {$x + $finger}] $p_gate_y [top_line [expr {2 * $bit + 1}]]

    if {$level == 1} {
        hole [expr {$x - $outer - 0.45}] [expr {[tap_y $position] - 0.45}] \
            [expr {$x + $outer + 0.45}] [expr {[tap_y [expr {$position + 1}]] + 0.45}]
        tap_via [expr {$x - $outer}] $position
        tap_via [expr {$x + $outer}] [expr {$position + 1}]
    } else {
        set y [level_y [expr {$level - 1}]]
        set reach [expr {1 << ($level - 2)}]
        foreach child [list [expr {$position - $reach}] [expr {$position + $reach}]] side {-1 1} {
            set x_child [selector_x $child]
            set x_input [expr {$x + $side * $outer}]
            via1 $x_child $y
            via1 $x_input $y
            hwire metal2 $y [expr {min($x_child, $x_input) - 0.15}] [expr {max($x_child, $x_input) + 0.15}] 0.24
        }
    }
}

# VREF
# The top selector's output runs right on Metal2 between two vss wires, then up to the pin and to
# the filter's top plate, 2 um clear of the last gate contacts. The upper wire reaches vss
# over a Metal3 bridge near the top edge.
set x_top [selector_x 15]
set x_left [expr {$x_vref - 0.6}]
set x_right [expr {$x_vref + 0.6}]
via1 $x_top $y_vref
rect metal2 [expr {$x_top - 0.15}] [expr {$y_vref - 0.13}] [expr {$x_vref + 0.13}] [expr {$y_vref + 0.13}]
vwire metal2 $x_vref $y_vref $height 0.26
rect metal2 [expr {$x_top - 0.3}] [expr {$y_vref - 0.63}] [expr {$x_right + 0.13}] [expr {$y_vref - 0.37}]
rect metal2 [expr {$x_top - 0.3}] [expr {$y_vref + 0.37}] [expr {$x_left + 0.13}] [expr {$y_vref + 0.63}]
vwire metal2 $x_right 1.0 $height 0.26
vwire metal2 $x_left [expr {$y_vref + 0.5}] $height 0.26
via1 $x_right 1.0
via2 $x_left 38.5
via2 $x_right 38.5
hwire metal3 38.5 $x_left $x_right 0.24
stack $x_vref $y_cap 2 6

# VREF FILTER
set x_cap2 [expr {$x_vref - 1.4 - $vref_cap_width / 2.0}]
set x_cap1 [expr {$x_cap2 - $vref_cap_width - 1.3}]
cap xcvr1 $vref_cap_width $x_cap1 $y_cap
cap xcvr2 $vref_cap_width $x_cap2 $y_cap
rect metal5 [expr {$x_cap1 + $vref_cap_width / 2.0}] [expr {$y_cap - $cap_length / 2.0 - 0.6}] \
    [expr {$x_cap2 - $vref_cap_width / 2.0}] [expr {$y_cap + $cap_length / 2.0 + 0.6}]
rect metal6 [expr {$x_cap1 - $vref_cap_width / 2.0 + 0.4}] [expr {$y_cap - 0.9}] [expr {$x_vref + 0.9}] [expr {$y_cap + 0.9}]
foreach x {30.0 45.0 60.0} {
    rect metal5 [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] [expr {$y_cap - $cap_length / 2.0}]
    stack $x 1.0 1 5
}

# PORTS
label_pin vdd 1 metal1 0 [expr {$height - 2.0}] $tree_width $height
label_pin vss 2 metal1 0 0 $tree_width 2.0
for {set bit 0} {$bit <= 4} {incr bit} {
    set x [bit_x $bit]
    label_pin t$bit [expr {3 + $bit}] metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
}
for {set k 0} {$k <= 31} {incr k} {
    label_pin tp$k [expr {8 + $k}] metal4 0 [expr {[tap_y $k] - 0.12}] 0.5 [expr {[tap_y $k] + 0.12}]
}
label_pin vref 40 metal2 [expr {$x_vref - 0.13}] [expr {$height - 0.5}] [expr {$x_vref + 0.13}] $height
finish_cell dac_tree

# ============================================================================
# DAC
# ============================================================================
# String and tree side by side on shared rails; the taps and the vss plane cross the gap, and
# vrefin crosses the tree on Metal3 over the vdd rail to its pin.
start_cell dac
getcell dac_string child 0 0 parent 0 0
identify xstring
getcell dac_tree child 0 0 parent $tree_x 0
identify xtree
set width [expr {$tree_x + $tree_width}]
set x_vrefin_pin [expr {$tree_x + 60.0}]

for {set k 0} {$k <= 31} {incr k} {
    hwire metal4 [tap_y $k] [expr {$string_width - 0.2}] [expr {$tree_x + 0.2}] 0.24
}
rect metal3 [expr {$string_width - 0.2}] $y_plane_bottom [expr {$tree_x + 0.2}] $y_plane_top
hwire metal3 $y_vrefin [expr {$string_width - 0.2}] [expr {$x_vrefin_pin + 0.15}] 0.3
via2 $x_vrefin_pin $y_vrefin

label_pin vdd 1 metal1 0 [expr {$height - 2.0}] $width $height
label_pin vss 2 metal1 0 0 $width 2.0
label_pin vrefin 3 metal2 [expr {$x_vrefin_pin - 0.15}] [expr {$y_vrefin - 0.15}] [expr {$x_vrefin_pin + 0.15}] $height
for {set bit 0} {$bit <= 4} {incr bit} {
    set x [expr {$tree_x + [bit_x $bit]}]
    label_pin t$bit [expr {4 + $bit}] metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
}
label_pin vc 9 metal2 [expr {$x_vc - 0.13}] [expr {$height - 0.5}] [expr {$x_vc + 0.13}] $height
label_pin vref 10 metal2 [expr {$tree_x + $x_vref - 0.13}] [expr {$height - 0.5}] [expr {$tree_x + $x_vref + 0.13}] $height
finish_cell dac

# SAVE
catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
