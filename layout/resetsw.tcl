# HELPERS

source ../../layout/lib/draw.tcl

proc pad {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} { pad metal1 $x $y; pad metal2 $x $y; pad via1 $x $y 0.2 0.2 }
proc via2 {x y} { pad metal2 $x $y; pad metal3 $x $y 0.3 0.24; pad via2 $x $y 0.2 0.2 }

# Metal1 to Metal3 on a gate strap. The Metal2 island has the minimum area of 0.144 um2, upright
# (0.3 x 0.5) or flat (0.6 x 0.24) where two stacks share a column on neighbouring tracks.
proc stack {x y {island upright}} {
    pad metal1 $x $y 0.26 0.3
    if {$island eq "flat"} { pad metal2 $x $y 0.6 0.24 } else { pad metal2 $x $y 0.3 0.5 }
    pad metal3 $x $y 0.3 0.24
    pad via1 $x $y 0.2 0.2
    pad via2 $x $y 0.2 0.2
}

# Place a kit device with its channel centred at (x, y) and record where its left and right
# contacts and its gate contact lie.
proc device {type name x y args} {
    global pin
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name viasrc 0 viadrn 0 viagate 0 {*}$args
    set def [instance list celldef $name]

    load $def
    select top cell
    set bb [select bbox]
    select area nmos,pmos,hvpmos
    set ch [select bbox]
    select top cell
    select area ndiffc,pdiffc,hvpdiffc
    set sd [select bbox]
    select top cell
    select area polycont
    set pc [select bbox]
    load resetsw

    set cx [expr {([lindex $ch 0] + [lindex $ch 2]) / 2.0}]
    set cy [expr {([lindex $ch 1] + [lindex $ch 3]) / 2.0}]
    select cell $name
    move to [snap [expr {$x - $cx + [lindex $bb 0]}]]um [snap [expr {$y - $cy + [lindex $bb 1]}]]um
    select clear

    set half [expr {[lindex $sd 2] - 0.08 - $cx}]
    set gy [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0 - $cy}]
    set pin($name,L) [list [expr {$x - $half}] $y]
    set pin($name,R) [list [expr {$x + $half}] $y]
    set pin($name,G) [list $x [expr {$y + $gy}]]
}

proc px {name side} { global pin; return [lindex $pin($name,$side) 0] }
proc py {name side} { global pin; return [lindex $pin($name,$side) 1] }

# Contact straight to its row's rail
proc to_rail {name side} {
    global rail track
    set x [px $name $side]
    set y [py $name $side]
    if {$y < $track(A)} { vwire metal1 $x $y $rail(vss_top) 0.2 } else { vwire metal1 $x $y $rail(vdd_bot) 0.2 }
}

# Contact out sideways to a via1 at xv, then a Metal2 riser to y2
proc riser {name side xv y2} {
    set x [px $name $side]
    set y [py $name $side]
    hwire metal1 $y $x $xv 0.3
    via1 $xv $y
    vwire metal2 $xv $y $y2 0.2
}

# Contacts of two neighbours joined on Metal1
proc bridge {a sa b sb} {
    hwire metal1 [py $a $sa] [px $a $sa] [px $b $sb] 0.16
}

# Gate contact strap on Metal1 to a track y, with the stack to Metal3
proc gate_to {name y {island upright}} {
    vwire metal1 [px $name G] [py $name G] $y 0.26
    stack [px $name G] $y $island
}

# Latch NOR: parallel NMOS pair between columns col and col + 1, series PMOS pair; the output goes
# up to its Metal3 track from both rows, and the PMOS side's riser position is returned
proc nor_output {na nb pa pb col trk} {
    global c row_n track
    to_rail $na L
    to_rail $nb R
    bridge $na R $nb L
    set xn [expr {($c($col) + $c([expr {$col + 1}])) / 2.0}]
    via1 $xn $row_n
    vwire metal2 $xn $row_n $track($trk) 0.2
    via2 $xn $track($trk)
    to_rail $pa L
    bridge $pa R $pb L
    set xp [expr {[px $pb R] + 0.3}]
    riser $pb R $xp $track($trk)
    via2 $xp $track($trk)
    return $xp
}

# CELL
# Start from an empty cell, never from the resetsw.mag of an earlier run

file delete -force resetsw.mag
box values 0 0 0 0
load resetsw
catch {cellname delete "(UNNAMED)"}

# FLOORPLAN

set row_n 0.95                  ;# NMOS channel centres
set row_p 3.75                  ;# PMOS up to 0.3 um wide
set row_p6 3.9                  ;# 0.6 um PMOS, same diffusion bottom
set track(M) 1.1                ;# mid, below on and away from offn
set track(A) 1.6
set track(B) 2.1
set track(C) 2.6
set track(D) 3.1
set rail(vss_top) 0.6
set rail(vdd_bot) 4.45
set rail(vdd_top) 5.05

set t1 1.2                      ;# T-switch columns
set t2 [expr {$t1 + 1.7}]       ;# clears T1p's thick-oxide marker
set t3 [expr {$t2 + 1.8}]
set pitch 1.4
for {set k 1} {$k <= 9} {incr k} { set c($k) [expr {$t3 + 1.8 + ($k - 1) * $pitch}] }
set width [expr {$c(9) + 1.0}]

# T-SWITCH

set nsw {w 0.15 l 0.13 nf 1 topc 1 botc 0}
set psw {w 0.15 l 0.13 nf 1 topc 0 botc 1}
device sg13_lv_nmos XT1n $t1 $row_n {*}$nsw
device sg13_hv_pmos XT1p $t1 $row_p w 0.3 l 0.4 nf 1 topc 0 botc 1
device sg13_lv_nmos XT2n $t2 $row_n {*}$nsw
device sg13_lv_pmos XT2p $t2 $row_p {*}$psw
device sg13_lv_nmos XT3n $t3 $row_n {*}$nsw
device sg13_lv_pmos XT3p $t3 $row_p {*}$psw

# LATCH AND DRIVE

set nlog {w 0.3 l 0.13 nf 1 topc 1 botc 0}
set plog {w 0.6 l 0.13 nf 1 topc 0 botc 1}
set pnor1 {w 0.3 l 0.26 nf 1 topc 0 botc 1}

# column, NMOS, PMOS, gate track
set columns {
    1 XN6  XP6  C
    2 XN3b XP3b B
    3 XN3a XP3a D
    4 XN1a XP1a D
    5 XN1b XP1b A
    6 XN2a XP2a C
    7 XN2b XP2b B
    8 XN4  XP4  B
    9 XN5  XP5  A
}
foreach {k n p gate} $columns {
    device sg13_lv_nmos $n $c($k) $row_n {*}$nlog
    if {$k == 4 || $k == 5} {
        device sg13_lv_pmos $p $c($k) $row_p {*}$pnor1
    } else {
        device sg13_lv_pmos $p $c($k) $row_p6 {*}$plog
    }
}

# RAILS AND TIES

rect metal1 0 0 $width $rail(vss_top)
rect psd 0.1 0.13 [expr {$width - 0.1}] 0.47
rect psc 0.2 0.22 [expr {$width - 0.2}] 0.38
rect metal1 0 $rail(vdd_bot) $width $rail(vdd_top)
rect nsd 0.3 4.58 [expr {$width - 0.3}] 4.92
rect nsc 0.4 4.67 [expr {$width - 0.4}] 4.83
rect nwell 0 2.95 $width 5.3

# INN
# inn keeps to the left edge on Metal1, and every track ends at the XT1 straps to its right

set xinn [expr {$t1 - 0.7}]
hwire metal1 [py XT1n L] [px XT1n L] $xinn 0.16
hwire metal1 [py XT1p L] [px XT1p L] $xinn 0.16
vwire metal1 $xinn [expr {[py XT1n L] - 0.08}] [expr {[py XT1p L] + 0.08}] 0.2

# MID, OUT, VC

set xmid [expr {($t1 + $t2) / 2.0 + 0.05}]
bridge XT1n R XT2n L
bridge XT1p R XT2p L
via1 $xmid $row_n
via1 $xmid $row_p
vwire metal2 $xmid $row_n $row_p 0.2
via2 $xmid $track(M)

set xout [expr {[px XT2n R] + 0.3}]
riser XT2n R $xout $row_p
riser XT2p R $xout $row_p

set xvc [expr {[px XT3n L] - 0.365}]
riser XT3n L $xvc $row_p
riser XT3p L $xvc $row_p

set xmid3 [expr {[px XT3n R] + 0.365}]
riser XT3n R $xmid3 $row_p
riser XT3p R $xmid3 $row_p
via2 $xmid3 $track(M)
hwire metal3 $track(M) $xmid $xmid3 0.2

# SWITCH GATES
# on reaches XT3p on track D, above offn's track C, so XT3n's and XT3p's straps do not meet

gate_to XT1n $track(A)
gate_to XT2n $track(A)
gate_to XT1p $track(C)
gate_to XT2p $track(C)
gate_to XT3n $track(C) flat
gate_to XT3p $track(D) flat

# INV6: on = NOT offn

set xon [expr {[px XN6 L] - 0.3}]
riser XN6 L $xon $row_p6
riser XP6 L $xon $row_p6
to_rail XN6 R
to_rail XP6 R
via2 $xon $track(A)
via2 $xon $track(D)
hwire metal3 $track(A) $t1 $xon 0.2
hwire metal3 $track(D) $t3 $xon 0.2

# NOR3: offn = NOR(start, q)

to_rail XN3b L
to_rail XN3a R
bridge XN3b R XN3a L
set xoffn_n [expr {($c(2) + $c(3)) / 2.0}]
via1 $xoffn_n $row_n
vwire metal2 $xoffn_n $row_n $track(C) 0.2
via2 $xoffn_n $track(C)
set xoffn_p [expr {[px XP3b L] - 0.3}]
riser XP3b L $xoffn_p $track(C)
via2 $xoffn_p $track(C)
bridge XP3b R XP3a L
to_rail XP3a R
hwire metal3 $track(C) $t1 $xoffn_n 0.2

# NOR1: q = NOR(start, qb)

nor_output XN1a XN1b XP1a XP1b 4 B

# NOR2: qb = NOR(trip, q)

set xqb_p [nor_output XN2a XN2b XP2a XP2b 6 A]

# INV4 AND INV5: qn and hold

foreach {n p} {XN4 XP4 XN5 XP5} {
    to_rail $n L
    to_rail $p L
    set xo [expr {[px $n R] + 0.3}]
    riser $n R $xo $row_p6
    riser $p R $xo $row_p6
    set xdrain($n) $xo
}
via2 $xdrain(XN4) $track(A)

# LATCH GATES

foreach {k n p gate} $columns {
    vwire metal1 $c($k) [py $n G] [py $p G] 0.26
    stack $c($k) $track($gate)
}

# LATCH TRACKS

hwire metal3 $track(B) $c(2) $c(8) 0.2
hwire metal3 $track(A) $c(5) $xqb_p 0.2
hwire metal3 $track(A) $xdrain(XN4) $c(9) 0.2
hwire metal3 $track(D) $c(3) $width 0.2
hwire metal3 $track(C) $c(6) $width 0.2

# PORTS

label_port vdd 1 metal1 0 $rail(vdd_bot) $width $rail(vdd_top)
label_port vss 2 metal1 0 0 $width $rail(vss_top)
label_port start 3 metal3 [expr {$width - 0.3}] [expr {$track(D) - 0.1}] $width [expr {$track(D) + 0.1}]
label_port trip 4 metal3 [expr {$width - 0.3}] [expr {$track(C) - 0.1}] $width [expr {$track(C) + 0.1}]
label_port inn 5 metal1 [expr {$xinn - 0.1}] 1.5 [expr {$xinn + 0.1}] 3.0
label_port out 6 metal2 [expr {$xout - 0.1}] 1.5 [expr {$xout + 0.1}] 3.0
label_port vc 7 metal2 [expr {$xvc - 0.1}] 1.5 [expr {$xvc + 0.1}] 3.0
label_port hold 8 metal2 [expr {$xdrain(XN5) - 0.1}] 1.5 [expr {$xdrain(XN5) + 0.1}] 3.0

# SAVE

select top cell
drc check
drc catchup
puts "resetsw: [drc list count total] Magic DRC errors"
writeall force
quit -noprompt
