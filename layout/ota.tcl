# DEVICE SIZES (as in spice/ota.spice)
set cc_side 28.0                ;# XCc cap_cmim, w = l
set cl_side 20                  ;# XCL
set cf_side 30                  ;# XCb, the mirror gates' filter
set rf_length 100               ;# XRf1 to XRf4 rppd, each
set rz_length 56                ;# XRz rppd
set res_width 0.5
set tail_fingers 8              ;# XM7
set tail_width 16
set load_fingers 8              ;# XM6
set load_width 16
set stage2_fingers 1            ;# XM5
set stage2_width 3
set unit_length 2               ;# XM0, XM5, XM6, XM7
set bias_width 2                ;# XM0
set pair_width 60               ;# XM1, XM2
set pair_fingers 6               ;# a side, even
set pair_length 0.4
set mirror_width 2              ;# XM3, XM4
set mirror_length 4

# Resistors are drawn as straight bars in series, no longer than these.
set rf_bar 20
set rz_bar 16

# FLOORPLAN
set y_mirror 4.4                ;# NMOS row, diffusion centre
set y_pair 15.0
set y_pmos 26.5
set height 32.0
set pitch 1.6                   ;# pair finger pitch
set x_pair 6.0                  ;# left dummy of the pair
set res_pitch 0.98

# HELPERS
source ../../layout/lib/extblock.tcl
source ../../layout/lib/devices.tcl

proc coord {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal level low to level high (6 is TopMetal1), centred on x y.
proc stack {x y low high} {
    set pad {0 0.2 0.2 0.2 0.2 0.5 0.9}
    for {set level $low} {$level <= $high} {incr level} {
        via metal$level $x $y [lindex $pad $level]
    }
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y [expr {$level == 5 ? 0.4 : 0.1}]
    }
}

# The same, as a column of vias from y1 to y2.
proc ladder {x y1 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
    for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + 0.5}]} {
        for {set level $low} {$level < $high} {incr level} {
            via via$level $x $y
        }
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    label $name c $layer
    port make $index
}

# Place a device so that its diffusion centre (the first strip's label) sits at x y, mirrored
# left to right (flip h) or top to bottom (flip v) if asked.
proc place {name device x y {flip 0}} {
    lassign $device def labels
    set strips [lsort -real -index 1 [lmap key [dict keys $labels] {
        if {![regexp {^[DS]\d*$} $key]} continue
        list $key [lindex [dict get $labels $key] 0] [lindex [dict get $labels $key] 1]
    }]]
    set gates [lsort -real [lmap key [dict keys $labels] {
        if {![regexp {^G\d*$} $key]} continue
        lindex [dict get $labels $key] 0
    }]]
    # The generator labels no strip after the last gate: add it at the strip pitch.
    if {[llength $strips] == [llength $gates]} {
        lassign [lrange $strips end-1 end] previous last
        set kind [expr {[string index [lindex $last 0] 0] eq "D" ? "S" : "D"}]
        lappend strips [list $kind [expr {2 * [lindex $last 1] - [lindex $previous 1]}] [lindex $last 2]]
    }
    set first [lindex $strips 0]
    set sign [expr {$flip eq "h" ? -1 : 1}]
    set sign_y [expr {$flip eq "v" ? -1 : 1}]
    set y0 [expr {$y - $sign_y * [lindex $first 2]}]
    getcell $def [expr {$flip in {h v} ? $flip : "0"}] child 0 0 parent [format %.3f $x] [format %.3f $y0]
    identify $name
    set gate_y [expr {$y0 + $sign_y * [lindex [dict get $labels [lindex [lsearch -inline -regexp [dict keys $labels] {^G}] 0]] 1]}]
    set result [dict create gate_y $gate_y drain {} source {} gate {}]
    foreach strip $strips {
        set kind [expr {[string index [lindex $strip 0] 0] eq "D" ? "drain" : "source"}]
        dict lappend result $kind [expr {$x + $sign * [lindex $strip 1]}]
    }
    foreach gate $gates {
        dict lappend result gate [expr {$x + $sign * $gate}]
    }
    foreach kind {drain source gate} {
        dict set result $kind [lsort -real [dict get $result $kind]]
    }
    return $result
}

# Series resistor of bars of equal length (the last takes the rounding), drawn left to right
# from x with bottom heads at y_bottom; returns each bar's x and head heights.
proc resistor {prefix length bar_max width x y_bottom pitch {even 0}} {
    set count [expr {int(ceil($length / double($bar_max) - 1e-9))}]
    if {$even && $count % 2} { incr count }
    set bar [expr {floor(100.0 * $length / $count) / 100.0}]
    set last [expr {$length - ($count - 1) * $bar}]
    set bars {}
    set cells [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set l [format %.2f [expr {$index == $count - 1 ? $last : $bar}]]
        if {![dict exists $cells $l]} {
            dict set cells $l [device rppd w $width l $l bar 0 guard 0 vias 0]
        }
        lassign [dict get $cells $l] def labels
        set centre [expr {$y_bottom - [lindex [dict get $labels R2] 1]}]
        set bx [expr {$x + $index * $pitch}]
        getcell $def child 0 0 parent [format %.3f $bx] [format %.3f $centre]
        identify ${prefix}$index
        lappend bars [list $bx [expr {$centre + [lindex [dict get $labels R2] 1]}] \
            [expr {$centre + [lindex [dict get $labels R1] 1]}]]
    }
    return $bars
}

# Join bars head to head, alternating bottom and top; the chain enters bar 0 at entry_end.
proc chain {bars entry_end} {
    set end [expr {$entry_end eq "top" ? "bottom" : "top"}]
    for {set index 0} {$index < [llength $bars] - 1} {incr index} {
        lassign [lindex $bars $index] x1 bottom top
        set x2 [lindex [lindex $bars [expr {$index + 1}]] 0]
        set y [expr {$end eq "top" ? $top : $bottom}]
        rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.145}]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    return $end
}

# START
if {[file exists ota.mag]} { file delete ota.mag }
load ota
drc off
snap internal

set width_pair [expr {double($pair_width) / $pair_fingers}]
set pair_cell [device sg13_hv_pmos w $width_pair l $pair_length nf 1 botc 0 viasrc 0 viadrn 0]
set mirror_cell [device sg13_lv_nmos w $mirror_width l $mirror_length nf 1 botc 0]
set stage2_cell [device sg13_lv_nmos w [expr {double($stage2_width) / $stage2_fingers}] \
    l $unit_length nf $stage2_fingers botc 0]
set tail_cell [device sg13_lv_pmos w [expr {double($tail_width) / $tail_fingers}] \
    l $unit_length nf $tail_fingers topc 0]
set load_cell [device sg13_lv_pmos w [expr {double($load_width) / $load_fingers}] \
    l $unit_length nf $load_fingers topc 0]
set bias_cell [device sg13_lv_pmos w $bias_width l $unit_length nf 1 topc 0]

# INPUT PAIR
# Dummy, then ABBA repeated (A = XM1 on inp and x1, B = XM2 on inn and x2), then dummy. Every
# finger is one cell with its gate contact at one end: B fingers and dummies face up to inn, A
# fingers are mirrored to face down to inp. The strips carry no Metal2, which keeps the drains'
# coupling to the tail low; each strip meets its bus through its own via stack.
set pattern [concat dummy [lrepeat [expr {$pair_fingers / 2}] a b b a] dummy]
set half_pair [expr {$width_pair / 2.0}]
set gate_pad [expr {$half_pair + 0.22}]
set fingers {}
for {set index 0} {$index < [llength $pattern]} {incr index} {
    set x [expr {$x_pair + $index * $pitch}]
    set role [lindex $pattern $index]
    lappend fingers [list $role [place xp$index $pair_cell $x $y_pair [expr {$role eq "a" ? "v" : "0"}]]]
}
set x_tap_left [expr {$x_pair - $pitch}]
set x_tap_right [expr {$x_pair + [llength $pattern] * $pitch}]
set x_tail [expr {$x_tap_right + 1.7}]

# Own n-well, tied to the tail by taps at both ends
rect nwell [expr {$x_tap_left - 0.95}] [expr {$y_pair - $half_pair - 0.62}] \
    [expr {$x_tap_right + 0.95}] [expr {$y_pair + $half_pair + 0.62}]
foreach x [list $x_tap_left $x_tap_right] {
    rect hvnsd [expr {$x - 0.3}] [expr {$y_pair - $half_pair + 0.5}] [expr {$x + 0.3}] [expr {$y_pair + $half_pair - 0.5}]
    rect hvnsc [expr {$x - 0.15}] [expr {$y_pair - $half_pair + 0.65}] [expr {$x + 0.15}] [expr {$y_pair + $half_pair - 0.65}]
    rect metal1 [expr {$x - 0.2}] [expr {$y_pair - $half_pair + 0.6}] [expr {$x + 0.2}] [expr {$y_pair + $half_pair - 0.6}]
}
set left [lindex $fingers 0 1]
set right [lindex $fingers end 1]
rect metal1 [expr {$x_tap_left - 0.2}] [expr {$y_pair - 0.2}] [expr {[dict get $left drain] + 0.13}] [expr {$y_pair + 0.2}]
rect metal1 [expr {[dict get $right source] - 0.13}] [expr {$y_pair - 0.2}] [expr {$x_tap_right + 0.2}] [expr {$y_pair + 0.2}]

# Drain and tail buses on Metal3: x2 above the centre, x1 below, each leaving on its own side
set y_x2 [expr {$y_pair + 2.75}]
set y_x1 [expr {$y_pair - 2.75}]
set x_first_a {}
set x_last_b {}
set x_last_a {}
foreach finger $fingers {
    lassign $finger role geometry
    set drain [dict get $geometry drain]
    set source [dict get $geometry source]
    set gate [dict get $geometry gate]
    stack $source $y_pair 1 3
    switch $role {
        dummy {
            stack $drain $y_pair 1 3
            rect metal1 [expr {$drain - 0.13}] [expr {$y_pair + $half_pair - 0.5}] [expr {$source + 0.13}] [expr {$y_pair + $gate_pad + 0.105}]
            rect metal2 [expr {$gate - 0.13}] [expr {$y_pair + $gate_pad - 0.145}] [expr {$gate + 0.13}] [expr {$y_pair + $gate_pad + 0.445}]
        }
        a {
            stack $drain $y_x1 1 3
            if {$x_first_a eq ""} { set x_first_a $drain }
            set x_last_a $gate
            rect metal2 [expr {$gate - 0.13}] [expr {$y_pair - $half_pair - 1.2}] [expr {$gate + 0.13}] [expr {$y_pair - $gate_pad}]
        }
        b {
            stack $drain $y_x2 1 3
            set x_last_b $gate
            rect metal2 [expr {$gate - 0.13}] [expr {$y_pair + $gate_pad - 0.145}] [expr {$gate + 0.13}] [expr {$y_pair + $gate_pad + 0.445}]
            via via2 $gate [expr {$y_pair + $gate_pad}]
            rect metal3 [expr {$gate - 0.15}] [expr {$y_pair + $gate_pad - 0.15}] [expr {$gate + 0.15}] [expr {$y_pair + $half_pair + 0.84}]
        }
    }
}
rect metal3 [expr {[dict get $left drain] - 0.2}] [expr {$y_pair - 0.3}] [expr {$x_tail + 0.3}] [expr {$y_pair + 0.3}]
rect metal3 [expr {$x_tap_left - 0.2}] [expr {$y_x2 - 0.25}] [expr {[dict get [lindex $fingers end-2 1] drain] + 0.2}] [expr {$y_x2 + 0.25}]
rect metal3 [expr {$x_first_a - 0.2}] [expr {$y_x1 - 0.25}] [expr {$x_tap_right + 0.2}] [expr {$y_x1 + 0.25}]

# Gate buses: inn on Metal3 above the pair, inp on Metal2 below it. The pads' Metal2 is
# lengthened outwards to its minimum area.
set y_inn [expr {$y_pair + $half_pair + 0.6}]
set y_inp [expr {$y_pair - $half_pair - 1.2}]
rect metal3 0 $y_inn [expr {$x_last_b + 0.15}] [expr {$y_inn + 0.24}]
rect metal2 0 $y_inp [expr {$x_last_a + 0.13}] [expr {$y_inp + 0.24}]

# NMOS MIRROR
# Dummy, XM3 (diode, x2), XM4 (x1), dummy; XM4 and its dummy are mirrored so that each drain is outside.
set x_centre [expr {$x_pair + ([llength $pattern] - 1) * $pitch / 2.0}]
set mirror_pitch [expr {$mirror_length + 1.4}]
set dummy_left [place xmd0 $mirror_cell [expr {$x_centre - 1.5 * $mirror_pitch}] $y_mirror]
set diode [place xm3 $mirror_cell [expr {$x_centre - 0.5 * $mirror_pitch}] $y_mirror]
set copy [place xm4 $mirror_cell [expr {$x_centre + 0.5 * $mirror_pitch}] $y_mirror h]
set dummy_right [place xmd1 $mirror_cell [expr {$x_centre + 1.5 * $mirror_pitch}] $y_mirror h]
set half_mirror [expr {$mirror_width / 2.0}]
set mirror_gate [dict get $diode gate_y]
set half_gate [expr {$mirror_length / 2.0 - 0.06}]

foreach geometry [list $dummy_left $dummy_right] {
    foreach x [concat [dict get $geometry drain] [dict get $geometry source]] {
        rect metal1 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] $y_mirror
    }
    lassign [lsort -real [concat [dict get $geometry drain] [dict get $geometry source]]] low high
    rect metal2 [expr {$low - 0.1}] [expr {$y_mirror + $half_mirror - 0.4}] [expr {$high + 0.1}] [expr {$mirror_gate + 0.145}]
}
foreach geometry [list $diode $copy] {
    set x [dict get $geometry source]
    rect metal1 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] $y_mirror
}
rect metal1 [expr {[dict get $diode gate] - $half_gate}] [expr {$mirror_gate - 0.105}] \
    [expr {[dict get $copy gate] + $half_gate}] [expr {$mirror_gate + 0.105}]
set x_diode [dict get $diode drain]
rect metal1 [expr {$x_diode - 0.15}] [expr {$y_mirror + $half_mirror - 0.4}] \
    [expr {[dict get $diode gate] - $half_gate + 0.3}] [expr {$mirror_gate + 0.105}]

# x2 and x1 come down beside the pair and reach the outer drains
set x_copy [dict get $copy drain]
via via2 $x_diode $y_mirror
via via2 $x_copy $y_mirror
rect metal3 [expr {$x_tap_left - 0.2}] [expr {$y_mirror - 0.2}] [expr {$x_tap_left + 0.2}] [expr {$y_x2 + 0.25}]
rect metal3 [expr {$x_tap_left - 0.2}] [expr {$y_mirror - 0.2}] [expr {$x_diode + 0.15}] [expr {$y_mirror + 0.2}]
rect metal3 [expr {$x_tap_right - 0.2}] [expr {$y_mirror - 0.2}] [expr {$x_tap_right + 0.2}] [expr {$y_x1 + 0.25}]
rect metal3 [expr {$x_copy - 0.15}] [expr {$y_mirror - 0.2}] [expr {$x_tap_right + 0.2}] [expr {$y_mirror + 0.2}]

# SECOND STAGE
set x_stage2 [expr {$x_tap_right + 3.0 + $stage2_fingers * ($unit_length + 0.38) / 2.0}]
set stage2 [place xm5 $stage2_cell $x_stage2 $y_mirror]
set stage2_gate [dict get $stage2 gate_y]
set y_out 0.8
foreach x [dict get $stage2 source] {
    rect metal1 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] $y_mirror
}
foreach x [dict get $stage2 drain] {
    via via2 $x $y_mirror
    rect metal3 [expr {$x - 0.15}] [expr {$y_out - 0.2}] [expr {$x + 0.15}] [expr {$y_mirror + 0.2}]
}
set gates [dict get $stage2 gate]
set half_unit [expr {$unit_length / 2.0 - 0.06}]
rect metal1 [expr {[lindex $gates 0] - $half_unit}] [expr {$stage2_gate - 0.105}] \
    [expr {[lindex $gates end] + $half_unit}] [expr {$stage2_gate + 0.105}]
via via2 [lindex $gates 0] $stage2_gate

# Nulling resistor above the second stage: x1 enters at the bottom of its first bar
set x_rz [expr {max([lindex [dict get $stage2 drain] end], [lindex [dict get $stage2 source] end]) + 1.6}]
set rz_bars [resistor xrz $rz_length $rz_bar $res_width $x_rz 3.4 $res_pitch]
set rz_end [chain $rz_bars bottom]
lassign [lindex $rz_bars 0] x_first y_first_bottom
stack $x_first $y_first_bottom 1 3
rect metal3 [expr {$x_tap_right - 0.2}] [expr {$stage2_gate - 0.2}] [expr {$x_first + 0.15}] [expr {$stage2_gate + 0.2}]
rect metal3 [expr {$x_first - 0.15}] [expr {$y_first_bottom - 0.15}] [expr {$x_first + 0.15}] [expr {$stage2_gate + 0.2}]
lassign [lindex $rz_bars end] x_last y_last_bottom y_last_top
set y_cz [expr {$rz_end eq "top" ? $y_last_top : $y_last_bottom}]
set x_cz [expr {$x_last + 1.5}]
stack $x_last $y_cz 1 2
rect metal2 [expr {$x_last - 0.2}] [expr {$y_cz - 0.2}] [expr {$x_cz + 0.2}] [expr {$y_cz + 0.2}]
stack $x_cz $y_cz 2 6

# PMOS ROW
set x_tail_device [expr {$x_tail - $tail_fingers * ($unit_length + 0.38) / 2.0 + 0.2}]
set tail [place xm7 $tail_cell $x_tail_device $y_pmos]
set x_load [expr {$x_tail_device + ($tail_fingers + $load_fingers) * ($unit_length + 0.38) / 2.0 + 1.6}]
set load [place xm6 $load_cell $x_load $y_pmos]
foreach geometry [list $tail $load] {
    foreach x [dict get $geometry source] {
        rect metal1 [expr {$x - 0.15}] $y_pmos [expr {$x + 0.15}] [expr {$height - 1.0}]
    }
    foreach x [dict get $geometry drain] {
        via via2 $x $y_pmos
    }
}
set pmos_gate [dict get $tail gate_y]
rect metal1 [expr {[lindex [dict get $tail gate] 0] - $half_unit}] [expr {$pmos_gate - 0.105}] \
    [expr {[lindex [dict get $load gate] end] + $half_unit}] [expr {$pmos_gate + 0.105}]
rect metal3 [expr {[lindex [dict get $tail drain] 0] - 0.15}] [expr {$y_pmos - 0.2}] [expr {$x_tail + 0.3}] [expr {$y_pmos + 0.2}]
rect metal3 [expr {$x_tail - 0.3}] [expr {$y_pair - 0.3}] [expr {$x_tail + 0.3}] [expr {$y_pmos + 0.2}]

# Output trunk on Metal4 for the second stage and load drains, Cc and CL. It sits right of the
# load's last drain, so that one Metal3 bar reaches every drain.
set x_trunk [expr {max($x_cz + 1.4, [lindex [dict get $load drain] end] + 1.0)}]
rect metal4 [expr {$x_trunk - 0.25}] [expr {$y_out - 0.2}] [expr {$x_trunk + 0.25}] [expr {$y_pmos + 0.2}]
rect metal3 0 [expr {$y_out - 0.2}] [expr {$x_trunk + 0.25}] [expr {$y_out + 0.2}]
via via3 $x_trunk $y_out
rect metal3 [expr {[lindex [dict get $load drain] 0] - 0.15}] [expr {$y_pmos - 0.2}] [expr {$x_trunk + 0.25}] [expr {$y_pmos + 0.2}]
via via3 $x_trunk $y_pmos

# CAPACITORS
# Cc: top plate cz, bottom plate out. Via4 must stay 0.81 um from a MIM, so the bottom plates
# are reached through Metal5 tabs.
set y_caps [expr {$height / 2.0}]
set x_cc [expr {$x_trunk + 1.15 + $cc_side / 2.0}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xcc w $cc_side l $cc_side
select cell xcc
move to [coord [expr {$x_cc - $cc_side / 2.0 - 0.6}]] [coord [expr {$y_caps - $cc_side / 2.0 - 0.6}]]
rect metal5 [expr {$x_trunk - 0.25}] [expr {$y_caps - $cc_side / 2.0 - 0.6}] [expr {$x_cc - $cc_side / 2.0}] [expr {$y_caps + $cc_side / 2.0 + 0.6}]
for {set step -3} {$step <= 3} {incr step} {
    via via4 $x_trunk [expr {$y_caps + 2.0 * $step}]
}
rect metal6 [expr {$x_cz - 0.9}] [expr {$y_cz - 0.9}] [expr {$x_cc - $cc_side / 2.0 + 0.4}] [expr {$y_cz + 0.9}]

# CL: top plate out (down to the trunk on Metal4), bottom plate vss
set x_cl [expr {$x_cc + $cc_side / 2.0 + 0.6 + 1.0 + $cl_side / 2.0 + 0.6}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xcl w $cl_side l $cl_side
select cell xcl
move to [coord [expr {$x_cl - $cl_side / 2.0 - 0.6}]] [coord [expr {$y_caps - $cl_side / 2.0 - 0.6}]]
set y_cl_tab [expr {$y_caps - $cl_side / 2.0 - 0.6 - 1.6}]
stack $x_cl $y_cl_tab 4 6
rect metal6 [expr {$x_cl - 0.9}] [expr {$y_cl_tab - 0.9}] [expr {$x_cl + 0.9}] [expr {$y_caps - $cl_side / 2.0 + 0.4}]
rect metal4 [expr {$x_trunk - 0.25}] [expr {$y_cl_tab - 0.5}] [expr {$x_cl + 0.2}] [expr {$y_cl_tab + 0.5}]
set x_cl_vss [expr {$x_cl + 3.0}]
rect metal5 [expr {$x_cl_vss - 1.0}] 0.5 [expr {$x_cl_vss + 1.0}] [expr {$y_caps - $cl_side / 2.0}]
stack $x_cl_vss 1.0 1 5

# Cf: top plate nbf, bottom plate vdd; the nbf tab sits between CL and Cf
set x_nbf [expr {$x_cl + $cl_side / 2.0 - 0.2 + 1.75 + 0.9}]
set x_cf [expr {$x_nbf + 0.5 + 0.7 + $cf_side / 2.0 + 0.6}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xcf w $cf_side l $cf_side
select cell xcf
move to [coord [expr {$x_cf - $cf_side / 2.0 - 0.6}]] [coord [expr {$y_caps - $cf_side / 2.0 - 0.6}]]
set x_cf_vdd [expr {$x_cf + $cf_side / 2.0 + 1.0}]
set width [expr {$x_cf_vdd + 0.5}]
rect metal5 [expr {$x_cf + $cf_side / 2.0}] [expr {$y_caps - $cf_side / 2.0 - 0.6}] [expr {$x_cf_vdd + 0.5}] [expr {$y_caps + $cf_side / 2.0 + 0.6}]
ladder $x_cf_vdd [expr {$height - 1.6}] [expr {$height - 0.4}] 1 5
stack $x_nbf $pmos_gate 1 6
rect metal6 [expr {$x_nbf - 0.9}] [expr {$pmos_gate - 0.9}] [expr {$x_cf - $cf_side / 2.0 + 0.4}] [expr {$pmos_gate + 0.9}]

# BIAS
# XRf1 to XRf4 under Cf, from ib at the right to nbf at the left; XM0 beside them
set x_rf [expr {$x_cf - $cf_side / 2.0 + 3.0}]
# An even bar count brings nbf out at the top, next to the gate line.
set rf_all [resistor xrf [expr {4 * $rf_length}] $rf_bar $res_width $x_rf 3.4 $res_pitch 1]
set rf_all [lreverse $rf_all]
set rf_end [chain $rf_all top]
lassign [lindex $rf_all end] x_rf_last y_rf_bottom y_rf_top
rect metal1 [expr {$x_rf_last - 0.23}] $y_rf_top [expr {$x_rf_last + 0.23}] [expr {$pmos_gate + 0.105}]
rect metal1 [expr {[lindex [dict get $load gate] end] + $half_unit}] [expr {$pmos_gate - 0.105}] \
    [expr {$x_rf_last + 0.23}] [expr {$pmos_gate + 0.105}]

lassign [lindex $rf_all 0] x_rf_first - y_rf_first_top
set x_bias [expr {$x_rf_first + 2.8}]
set bias [place xm0 $bias_cell $x_bias $y_pmos]
set x_bias_drain [dict get $bias drain]
set bias_gate [dict get $bias gate_y]
rect metal1 [expr {[dict get $bias source] - 0.15}] $y_pmos [expr {[dict get $bias source] + 0.15}] [expr {$height - 1.0}]
rect metal1 [expr {$x_bias_drain - 0.15}] [expr {$bias_gate - 0.105}] [expr {$x_bias_drain + 0.15}] $y_pmos
rect metal1 [expr {$x_rf_first - 0.23}] $y_rf_first_top [expr {$x_rf_first + 0.23}] [expr {$bias_gate + 0.105}]
rect metal1 [expr {$x_rf_first - 0.23}] [expr {$bias_gate - 0.105}] $width [expr {$bias_gate + 0.105}]

# Substrate ties beside the resistor bars and beside the pair
foreach x [list [expr {$x_rf - 1.3}] [expr {$x_rf_first + 1.3}] 1.3] {
    rect psd [expr {$x - 0.3}] 1.5 [expr {$x + 0.3}] [expr {$x == 1.3 ? $y_inn - 0.5 : $y_rf_top - 0.6}]
    rect psc [expr {$x - 0.15}] 1.6 [expr {$x + 0.15}] [expr {$x == 1.3 ? $y_inn - 0.65 : $y_rf_top - 0.75}]
    rect metal1 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {$x == 1.3 ? $y_inn - 0.6 : $y_rf_top - 0.7}]
}

# N-wells of the PMOS row, joined to the well under the vdd rail
rect nwell [expr {[lindex [dict get $tail drain] 0] - 0.6}] [expr {$y_pmos - 1.31}] \
    [expr {[lindex [lsort -real [concat [dict get $load drain] [dict get $load source]]] end] + 0.6}] $height
rect nwell [expr {$x_bias_drain - 0.6}] [expr {$y_pmos - 1.31}] [expr {[dict get $bias source] + 0.6}] $height

# RAILS
# vss on a p-tap row, vdd on an n-tap row in its own n-well strip
rect psd 0.5 0.5 [expr {$width - 0.5}] 1.5
rect psc 0.7 0.7 [expr {$width - 0.7}] 1.3
rect nwell 0 [expr {$height - 2.5}] $width $height
rect nsd 0.5 [expr {$height - 1.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]
rect nsc 0.7 [expr {$height - 1.3}] [expr {$width - 0.7}] [expr {$height - 0.7}]

# PORTS
pin vdd metal1 0 [expr {$height - 2.0}] $width $height 1
pin vss metal1 0 0 $width 2.0 2
pin ib metal1 [expr {$width - 0.5}] [expr {$bias_gate - 0.105}] $width [expr {$bias_gate + 0.105}] 3
pin inp metal2 0 $y_inp 0.5 [expr {$y_inp + 0.24}] 4
pin inn metal3 0 $y_inn 0.5 [expr {$y_inn + 0.24}] 5
pin out metal3 0 [expr {$y_out - 0.2}] 0.5 [expr {$y_out + 0.2}] 6

# EXTBLOCK
extblock ota_extblock ota [list [bar_block $rz_bars $res_width] [bar_block $rf_all $res_width]]

# SAVE
drc on
select top cell
drc check
drc catchup
puts "ota bbox [box values]"
drc count total
cellname delete (UNNAMED)
writeall force
quit -noprompt
