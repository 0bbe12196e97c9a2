units microns
snap internal

# HELPERS

source ../../layout/lib/draw.tcl
source ../../layout/lib/route.tcl
source ../../layout/lib/extblock.tcl

# Place a kit device and move it so that its first contact (D or D0) lands on x and its gate
# contact row on y_gate. Returns the contacts' x from left to right, the gates' x, the
# diffusion's centre line and the gate contact row.
proc device {name type x y_gate length fingers args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name l $length nf $fingers viasrc 0 viadrn 0 viagate 0 {*}$args
    set suffix [expr {$fingers > 1 ? 0 : ""}]
    findlabel $name/D$suffix
    lassign [box values] x0 y0
    findlabel $name/G$suffix
    set y1 [lindex [box values] 1]
    shift $name [expr {$x - $x0}] [expr {$y_gate - $y1}]
    set pitch [expr {$length + 0.38}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + $k * $pitch}]
        if {$k < $fingers} { lappend gates [expr {$x + 0.19 + $length / 2.0 + $k * $pitch}] }
    }
    return [dict create strips $strips gates $gates y [expr {$y0 + $y_gate - $y1}] gate_y $y_gate]
}

# Width of a device from its first to its last contact
proc span {length fingers} { expr {$fingers * ($length + 0.38)} }

# Gate contact of finger k, which spans the gate less 0.06 um at each end
proc gate_pad {geometry k length} {
    set x [lindex [dict get $geometry gates] $k]
    set y [dict get $geometry gate_y]
    set half [expr {$length / 2.0 - 0.06}]
    list [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
}

# Contact strip to a horizontal line on Metal1, 0.3 um wide
proc strip_to {geometry k y} {
    vwire metal1 [lindex [dict get $geometry strips] $k] [dict get $geometry y] $y
}

# Contact strip through via1 to a Metal2 line at y
proc strip_down {geometry k y} {
    set x [lindex [dict get $geometry strips] $k]
    stack $x [dict get $geometry y] 1 2
    vwire metal2 $x [dict get $geometry y] $y
}

proc label_net {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

# Move an instance by dx dy (um)
proc shift {name dx dy} {
    select cell $name
    lassign [box values] x y
    move to [snap [expr {$x + $dx}]]um [snap [expr {$y + $dy}]]um
    select clear
}

# CELL
# Start from an empty cell, never from the bias.mag of an earlier run

file delete -force bias.mag
box values 0 0 0 0
load bias
catch {cellname delete "(UNNAMED)"}

# DEVICE SIZES (as in spice/bias.spice)
# w is the whole device's, split evenly over its fingers
set multiplier_length 4         ;# XMN1, XMN2 and the output copies
set multiplier_finger 1         ;# XMN1 two fingers, XMN2 eight
set mirror {w 4 l 2 nf 4}       ;# XMP1, XMP2 each
set copy_ota {w 2 nf 2}         ;# XMO1
set copy_cmp {w 2 nf 2}         ;# XMO2
set sense {w 0.5 l 2}           ;# XMS3
set inject {w 0.5 l 2}          ;# XMS1
set pullup {w 0.3 l 20}         ;# XMS2, thick oxide
set bar_length 43               ;# XR1 to XR4 and the dummy bars
set bar_width 0.5

# FLOORPLAN
# Bottom to top: the vss rail, the 1:4 row, the copies and the start-up NMOS, a vss strap with
# substrate ties, the resistor bars, the PMOS mirror and the pull-up under the vdd rail.

set height 40.0
set x_left 0.8                  ;# left end of the 1:4 row's diffusion
set island_gap 0.4
set y_ns 2.3                    ;# Metal2 bus under the 1:4 row
set y_row 3.4                   ;# 1:4 row, diffusion centre
set y_vbp 4.8                   ;# Metal2 bus over the 1:4 row
set y_xs 5.9                    ;# Metal2, sense drain to inject gate
set y_copy_gate 6.6             ;# gate contacts of the copies and the start-up NMOS
set y_strap 9.0                 ;# vss strap
set y_bar 11.0                  ;# lowest bar
set bar_pitch 0.98
set y_vbp_top 32.6              ;# Metal2 from the mirror's gate line
set y_vbn_top 33.4              ;# Metal2 from XMP1's drains
set y_pmos_gate 34.6
set x_ns 4.0                    ;# Metal3 risers
set x_vbn 6.0
set x_xs 49.0                   ;# sense drain under the pull-up's drain
set x_copy 8.0                  ;# first output copy
set x_bars 6.5                  ;# left end of the bars

# 1:4 ROW
# Dummy, B B, A, B B B B, A, B B, dummy (A = XMN1, B = XMN2), every finger 1 um. A and B share
# no net on a contact, so the row is five diffusions; each island's contacts are listed with
# their nets. The dummies' gates sit on ns with both their contacts.
set islands {
    {{dummy b b} {ns ns vbp ns}}
    {{a} {vss vbn}}
    {{b b b b} {ns vbp ns vbp ns}}
    {{a} {vbn vss}}
    {{b b dummy} {ns vbp ns ns}}
}
set row {}
set x $x_left
set index 0
foreach island $islands {
    lassign $island roles nets
    set fingers [llength $roles]
    # the first contact sits 0.15 um inside the diffusion
    set geometry [device xmn$index sg13_lv_nmos [expr {$x + 0.15}] [expr {$y_row + 0.72}] \
        $multiplier_length $fingers w $multiplier_finger topc 1 botc 0]
    lappend row [list $geometry $roles $nets]
    # a diffusion is 0.3 um wider than its contacts' span
    set x [expr {$x + [span $multiplier_length $fingers] + 0.3 + $island_gap}]
    incr index
}
set width [expr {$x - $island_gap + $x_left}]
set y_gate_row [expr {$y_row + 0.72}]

set vbp_strips {}
set ns_strips {}
set first_gate {}
set last_gate {}
foreach item $row {
    lassign $item geometry roles nets
    set strips [dict get $geometry strips]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set x [lindex $strips $k]
        switch [lindex $nets $k] {
            ns {
                strip_down $geometry $k $y_ns
                lappend ns_strips $x
            }
            vbp {
                strip_down $geometry $k $y_vbp
                lappend vbp_strips $x
            }
            vss { strip_to $geometry $k 1.0 }
            vbn { vwire metal1 $x $y_row $y_gate_row }
        }
    }
    for {set k 0} {$k < [llength $roles]} {incr k} {
        if {[lindex $roles $k] eq "dummy"} {
            # gate to the outer contact
            lassign [gate_pad $geometry $k $multiplier_length] x1 y1 x2 y2
            set outer [lindex $strips [expr {$k == 0 ? 0 : $k + 1}]]
            rect metal1 [expr {min($x1, $outer - 0.15)}] $y1 [expr {max($x2, $outer + 0.15)}] $y2
            vwire metal1 $outer $y_row $y_gate_row
        } else {
            set pad [gate_pad $geometry $k $multiplier_length]
            if {$first_gate eq ""} { set first_gate [lindex $pad 0] }
            set last_gate [lindex $pad 2]
        }
    }
}
hwire metal1 $y_gate_row $first_gate $last_gate 0.21
label_net vbn metal1 [expr {($first_gate + $last_gate) / 2.0}] $y_gate_row
hwire metal2 $y_ns [lindex $ns_strips 0] [lindex $ns_strips end]
label_net ns metal2 [lindex $ns_strips 1] $y_ns

# OUTPUT COPIES AND START-UP NMOS
# The copies' gate contacts face down to one vbn line. Each copy's drains meet on Metal2 and
# rise on Metal3 from the copy's centre to its pin.
set x $x_copy
set risers {}
foreach {name size} [list xmo1 $copy_ota xmo2 $copy_cmp] {
    set fingers [dict get $size nf]
    set finger [expr {double([dict get $size w]) / $fingers}]
    set geometry [device $name sg13_lv_nmos [expr {$x + 0.15}] $y_copy_gate \
        $multiplier_length $fingers w $finger topc 0 botc 1]
    set strips [dict get $geometry strips]
    set drains {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {
            strip_to $geometry $k $y_strap
        } else {
            stack [lindex $strips $k] [dict get $geometry y] 1 2
            lappend drains [lindex $strips $k]
        }
    }
    set centre [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
    set y [dict get $geometry y]
    hwire metal2 $y [expr {min([lindex $drains 0], $centre)}] \
        [expr {max([lindex $drains end], $centre)}]
    stack $centre $y 2 3
    lappend risers $centre $y
    set x [expr {[lindex $strips end] + 0.15 + 1.5}]
}

# XMS3 (xs, vss) and XMS1 (vss, vbp), on the copies' gate row
set sense_device [device xms3 sg13_lv_nmos $x_xs $y_copy_gate [dict get $sense l] 1 \
    w [dict get $sense w] topc 0 botc 1]
set x_inject [expr {[lindex [dict get $sense_device strips] end] + 2.0}]
set inject_device [device xms1 sg13_lv_nmos $x_inject $y_copy_gate [dict get $inject l] 1 \
    w [dict get $inject w] topc 0 botc 1]
strip_to $sense_device 1 $y_strap
strip_to $inject_device 0 $y_strap
set x_vbp [lindex [dict get $inject_device strips] 1]
stack $x_vbp [dict get $inject_device y] 1 3

# vbn line under the copies and the sense device, joined to the 1:4 row's gate line
set sense_pad [gate_pad $sense_device 0 [dict get $sense l]]
hwire metal1 $y_copy_gate $x_vbn [lindex $sense_pad 2] 0.21
vwire metal1 $x_vbn $y_gate_row $y_copy_gate
stack $x_vbn $y_copy_gate 1 3

# xs: sense drain down to y_xs and across to the inject gate
set x_sense_drain [lindex [dict get $sense_device strips] 0]
set y_sense [dict get $sense_device y]
stack $x_sense_drain $y_sense 1 3
vwire metal2 $x_sense_drain $y_sense $y_xs
set x_inject_gate [lindex [dict get $inject_device gates] 0]
hwire metal2 $y_xs $x_sense_drain $x_inject_gate
vwire metal2 $x_inject_gate $y_xs $y_copy_gate
stack $x_inject_gate $y_copy_gate 1 2
label_net xs metal2 [expr {($x_sense_drain + $x_inject_gate) / 2.0}] $y_xs

# vbp bus over the 1:4 row, out to the inject drain's riser
hwire metal2 $y_vbp [lindex $vbp_strips 0] [expr {max([lindex $vbp_strips end], $x_vbp)}]
stack $x_vbp $y_vbp 2 3
vwire metal3 $x_vbp $y_vbp $y_vbp_top
label_net vbp metal2 [lindex $vbp_strips 1] $y_vbp

# ns from its bus to XR1
stack $x_ns $y_ns 2 3

# RAILS, STRAP AND TIES

rect metal1 0 0 $width 2.0
rect psd 0.5 0.5 [expr {$width - 0.5}] 1.5
rect psc 0.7 0.7 [expr {$width - 0.7}] 1.3
rect metal1 0 [expr {$y_strap - 0.3}] $width [expr {$y_strap + 0.3}]
rect psd 0.5 [expr {$y_strap - 0.25}] [expr {$width - 0.5}] [expr {$y_strap + 0.25}]
rect psc 0.7 [expr {$y_strap - 0.1}] [expr {$width - 0.7}] [expr {$y_strap + 0.1}]
foreach x [list 0.25 [expr {$width - 0.25}]] {
    vwire metal1 $x 1.0 $y_strap 0.5
}
rect metal1 0 [expr {$height - 2.0}] $width $height
rect nwell 0 [expr {$y_pmos_gate - 1.4}] $width $height
rect nsd 0.5 [expr {$height - 1.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]
rect nsc 0.7 [expr {$height - 1.3}] [expr {$width - 0.7}] [expr {$height - 0.7}]

# RESISTOR
# Six horizontal bars, bottom to top: dummy, XR1 to XR4, dummy. ns enters XR1 at the left, the
# chain turns at alternate ends and leaves XR4 at the left on vss; the dummies' heads go to vss.
set heads {}
for {set k 0} {$k < 6} {incr k} {
    set name [expr {$k == 0 || $k == 5 ? "xrd$k" : "xr$k"}]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $bar_width l $bar_length bar 0 guard 0 vias 0
    select cell $name
    clockwise 90
    select clear
    findlabel $name/R1
    lassign [box values] xa ya
    findlabel $name/R2
    lassign [box values] xb yb
    set y [expr {$y_bar + $k * $bar_pitch}]
    shift $name [expr {$x_bars + 0.15 - min($xa, $xb)}] [expr {$y - $ya}]
    set length [expr {abs($xa - $xb)}]
    lappend heads [list [expr {$x_bars + 0.15}] [expr {$x_bars + 0.15 + $length}] $y]
}

# Metal1 over the heads from y1 to y2 at x
proc head_link {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.23}] [expr {$x + 0.145}] [expr {$y2 + 0.23}]
}

lassign [lindex $heads 0] x_head_left x_head_right
set y_head [lmap head $heads { lindex $head 2 }]
# dummy at the bottom, both heads down to the strap
foreach x [list $x_head_left $x_head_right] {
    head_link $x $y_strap [lindex $y_head 0]
}

# chain
head_link $x_head_right [lindex $y_head 1] [lindex $y_head 2]
head_link $x_head_left [lindex $y_head 2] [lindex $y_head 3]
head_link $x_head_right [lindex $y_head 3] [lindex $y_head 4]
head_link $x_head_left [lindex $y_head 4] [lindex $y_head 5]
head_link $x_head_right [lindex $y_head 5] [lindex $y_head 5]

# vss from XR4 and the top dummy down to the strap on Metal2, over the links
foreach x [list $x_head_left $x_head_right] {
    stack $x [lindex $y_head 5] 1 2
    vwire metal2 $x $y_strap [lindex $y_head 5]
    stack $x $y_strap 1 2
}

# ns in at XR1's left head
vwire metal3 $x_ns $y_ns [lindex $y_head 1]
stack $x_ns [lindex $y_head 1] 1 3
hwire metal1 [lindex $y_head 1] $x_ns $x_head_left 0.29
label_net r1 metal1 $x_head_right [expr {([lindex $y_head 1] + [lindex $y_head 2]) / 2.0}]
label_net r2 metal1 $x_head_left [expr {([lindex $y_head 2] + [lindex $y_head 3]) / 2.0}]
label_net r3 metal1 $x_head_right [expr {([lindex $y_head 3] + [lindex $y_head 4]) / 2.0}]

# EXTBlock over the bars, their poly grown by 0.18 um
set bar_half [expr {$bar_width / 2.0 + 0.18}]
set bar_rect [list [expr {$x_head_left - 0.33}] [expr {[lindex $y_head 0] - $bar_half}] \
    [expr {$x_head_right + 0.33}] [expr {[lindex $y_head end] + $bar_half}]]

# PMOS MIRROR
# Dummy, A A, B B B B, A A, dummy (A = XMP1 on vbn, B = XMP2 on vbp); the drains are shared
# by finger pairs and every source contact goes up to the rail. Gate contacts face down.
set mirror_length [dict get $mirror l]
set mirror_finger [expr {double([dict get $mirror w]) / [dict get $mirror nf]}]
set pmos [device xmp sg13_lv_pmos [expr {$x_left + 0.15}] $y_pmos_gate $mirror_length 10 \
    w $mirror_finger topc 0 botc 1]
set pmos_nets {vdd vdd vbn vdd vbp vdd vbp vdd vbn vdd vdd}
set strips [dict get $pmos strips]
set y_pmos [dict get $pmos y]
for {set k 0} {$k <= 10} {incr k} {
    set x [lindex $strips $k]
    switch [lindex $pmos_nets $k] {
        vdd { strip_to $pmos $k [expr {$height - 1.0}] }
        vbp { vwire metal1 $x $y_pmos $y_pmos_gate }
        vbn { strip_down $pmos $k $y_vbn_top }
    }
}
# dummies' gates to their outer contacts
foreach {k outer} {0 0 9 10} {
    lassign [gate_pad $pmos $k $mirror_length] x1 y1 x2 y2
    set x [lindex $strips $outer]
    rect metal1 [expr {min($x1, $x - 0.15)}] $y1 [expr {max($x2, $x + 0.15)}] $y2
    vwire metal1 $x $y_pmos_gate $y_pmos
}
set first [gate_pad $pmos 1 $mirror_length]
set last [gate_pad $pmos 8 $mirror_length]
hwire metal1 $y_pmos_gate [lindex $first 0] [lindex $last 2] 0.21

# vbp: from the gate line down between the B fingers, across to the inject drain's riser
set x_vbp_drop [lindex $strips 5]
vwire metal1 $x_vbp_drop $y_pmos_gate $y_vbp_top
stack $x_vbp_drop $y_vbp_top 1 2
hwire metal2 $y_vbp_top $x_vbp_drop $x_vbp
stack $x_vbp $y_vbp_top 2 3

# PULL-UP
# XMS2's right contact is its drain (xs), straight above the sense drain
set pullup_length [dict get $pullup l]
set pullup_device [device xms2 sg13_hv_pmos [expr {$x_xs - [span $pullup_length 1]}] $y_pmos_gate \
    $pullup_length 1 w [dict get $pullup w] topc 0 botc 1]
set y_pullup [dict get $pullup_device y]
strip_to $pullup_device 0 [expr {$height - 1.0}]
# the via sits above the contact, clear of the gate contact row under it
set y_xs_top [expr {$y_pullup + 0.5}]
vwire metal1 $x_xs $y_pullup $y_xs_top
stack $x_xs $y_xs_top 1 3
vwire metal3 $x_xs $y_sense $y_xs_top
set x_pullup_gate [expr {[lindex [dict get $pullup_device strips] 0] + 2.0}]
stack $x_pullup_gate $y_pmos_gate 1 2

# vbn: XMP1's drains and the pull-up's gate, down to the copies' gate line
hwire metal2 $y_vbn_top $x_vbn $x_pullup_gate
vwire metal2 $x_pullup_gate $y_vbn_top $y_pmos_gate
stack $x_vbn $y_vbn_top 2 3
vwire metal3 $x_vbn $y_copy_gate $y_vbn_top

# OUTPUTS
# Metal3 from each copy to its Metal2 pin at the top edge
set pins {}
foreach {x y} $risers {
    vwire metal3 $x $y [expr {$height - 0.5}]
    stack $x [expr {$height - 0.5}] 2 3
    rect metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
    lappend pins $x
}

# PORTS

label_port vdd 1 metal1 0 [expr {$height - 2.0}] $width $height
label_port vss 2 metal1 0 0 $width 2.0
set index 3
foreach name {ib_ota ib_cmp} x $pins {
    label_port $name $index metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] \
        [expr {$x + 0.2}] $height
    incr index
}

# EXTBLOCK
extblock bias_extblock bias [list $bar_rect]

# SAVE
select top cell
puts "bias bbox [box values]"
writeall force
quit -noprompt
