cellname rename (UNNAMED) comparator
units microns
snap internal

# HELPERS

source ../../layout/lib/draw.tcl
source ../../layout/lib/route.tcl

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
# Metal2 that is no more than a stacked via's pad needs 0.144 um2.
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Place a generated device with the lower left corner of its bounding box at (x, y).
proc place {name device x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
}

proc flip {name} {
    select cell $name
    sideways
    select clear
}

# Position of a device terminal label, such as xload/D0.
proc pin {path} {
    findlabel $path
    return [lrange [box values] 0 1]
}
proc pinx {path} { lindex [pin $path] 0 }
proc piny {path} { lindex [pin $path] 1 }

# Source and drain contact k of a multi-finger device: the generator puts D0 on the left and
# steps by the gate length plus 0.38 um.
proc column {name length k} {
    expr {[pinx $name/D0] + $k * ($length + 0.38)}
}

proc tap {contact implant x1 y1 x2 y2} {
    rect $implant [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}
proc ptap {x1 y1 x2 y2} { tap psc psd $x1 $y1 $x2 $y2 }
proc ntap {x1 y1 x2 y2} { tap nsc nsd $x1 $y1 $x2 $y2 }

proc port_label {name index layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# FLOORPLAN

set width 39.4
set vss_top 1.0
set vdd_bottom 9.2
set vdd_top 10.2
set well_bottom 7.5
set well_top 10.5
set nrow 1.12                                   ;# lower edge of the NMOS row
set prow 7.57                                   ;# lower edge of the PMOS row
set novia {viasrc 0 viadrn 0 viagate 0}

# DEVICES

# bias mirror: finger 0 is the reference diode (nb), fingers 1 to 11 the tail
place xnbias sg13_lv_nmos 0.6 $nrow w 1 l 2 nf 12 conn_gates 1 botc 0 {*}$novia
# stage 2 sink, gate on nb
place xsink sg13_lv_nmos 30.2 $nrow w 1 l 2 nf 2 conn_gates 1 botc 0 {*}$novia

# input pair: fingers 1 2 7 8 are XM1 (inm, d1), 3 to 6 XM2 (inp, o1), 0 and 9 dummies
place xpair sg13_lv_nmos 13.91 3.75 w 2 l 1 nf 10 {*}$novia

# PMOS bias: finger 0 is XMP1 (nb), fingers 1 and 2 the ib diode XMP0
place xpbias sg13_lv_pmos 0.29 $prow w 1 l 2 nf 3 conn_gates 1 topc 0 {*}$novia
# mirror load: fingers 1 2 7 8 are XM3 (d1), 3 to 6 XM4 (o1), 0 and 9 dummies
place xload sg13_lv_pmos 8.6 $prow w 1 l 2 nf 10 topc 0 {*}$novia

# stage 2, stage 3 and output inverter, flipped so that each drain is on the right
place xm5 sg13_lv_pmos 33.87 $prow w 0.5 l 0.4 topc 0 {*}$novia
place xmp2 sg13_lv_pmos 35.8 $prow w 0.6 l 0.3 topc 0 {*}$novia
place xm6 sg13_lv_nmos 36.11 $nrow w 0.3 l 0.3 botc 0 {*}$novia
place xm8 sg13_lv_pmos 37.6 $prow w 0.6 l 0.13 topc 0 {*}$novia
place xm7 sg13_lv_nmos 37.91 $nrow w 0.3 l 0.13 botc 0 {*}$novia
foreach name {xm5 xmp2 xm6 xm8 xm7} { flip $name }

# RAILS AND TIES

rect m1 0 0 $width $vss_top
ptap 0.3 0.35 [expr {$width - 0.3}] 0.65
rect m1 0 $vdd_bottom $width $vdd_top
rect nwell 0 $well_bottom $width $well_top
ntap 0.4 9.55 [expr {$width - 0.4}] 9.85

# Sources and stripes that run to a rail: contact centre x, diffusion centre y, device width.
proc to_vss {x y w} { vwire m1 $x $::vss_top [expr {$y - $w / 2.0 + 0.1}] 0.26 }
proc to_vdd {x y w} { vwire m1 $x [expr {$y + $w / 2.0 - 0.1}] $::vdd_bottom 0.26 }

# BIAS

set ny [piny xnbias/D0]
for {set k 1} {$k <= 11} {incr k 2} { to_vss [column xnbias 2 $k] $ny 1 }
to_vss [column xsink 2 1] $ny 1

# nb: the reference diode ties to its gate bar, and the gate bar runs on to the stage 2 sink
set nb_x [column xnbias 2 0]
set nbar [piny xnbias/G]
vwire m1 $nb_x $ny [expr {$nbar + 0.08}] 0.26
via1 $nb_x $ny
rect m1 [column xnbias 2 12] [expr {$nbar - 0.08}] [column xsink 2 0] [expr {$nbar + 0.08}]

set py [piny xpbias/D0]
set pbar [piny xpbias/G]
for {set k 1} {$k <= 3} {incr k 2} { to_vdd [column xpbias 2 $k] $py 1 }
vwire m1 [column xpbias 2 2] [expr {$pbar - 0.08}] $py 0.26
via1 [column xpbias 2 0] $py
vwire m2 $nb_x $ny $py

# tail strap
for {set k 2} {$k <= 12} {incr k 2} { via1 [column xnbias 2 $k] $ny }
hwire m2 $ny [column xnbias 2 2] [column xnbias 2 12]

# INPUT PAIR

# The buses keep 0.5 um from the nb and d1 gate bars to limit the coupling of the inputs into them.
set tail_y 4.5
set drain_y 5.75
set inp_y 3.25
set inm_y 6.99
set pair_center [column xpair 1 5]

foreach k {0 1 3 5 7 9 10} { via1 [column xpair 1 $k] $tail_y }
hwire m2 $tail_y [column xpair 1 0] [column xpair 1 10]
vwire m2 $pair_center $ny $tail_y
foreach k {2 4 6 8} { via1 [column xpair 1 $k] $drain_y }
hwire m2 $drain_y [column xpair 1 4] [column xpair 1 6]

# gate pads: G<k> is the top pad of finger k, the bottom pad sits mirrored about the diffusion
set top_pad [piny xpair/G0]
set bottom_pad [expr {2 * [piny xpair/D0] - $top_pad}]
hwire m1 $inp_y 0 [expr {[pinx xpair/G6] + 0.3}]
hwire m1 $inm_y 0 [expr {[pinx xpair/G8] + 0.3}]
foreach k {3 4 5 6} { vwire m1 [pinx xpair/G$k] $inp_y $bottom_pad }
foreach k {1 2 7 8} { vwire m1 [pinx xpair/G$k] $top_pad $inm_y }

# dummies: gate, drain and source all on tail
foreach {finger k} {0 0 9 10} {
    set x [column xpair 1 $k]
    rect m1 [expr {min($x, [pinx xpair/G$finger]) - 0.13}] [expr {$top_pad - 0.08}] \
        [expr {max($x, [pinx xpair/G$finger]) + 0.13}] [expr {$top_pad + 0.08}]
    vwire m1 $x [piny xpair/D0] $top_pad 0.26
}

# substrate ties beside the pair, down to the vss rail on Metal3
foreach x {13.2 28.7} {
    ptap [expr {$x - 0.15}] 4.3 [expr {$x + 0.15}] 5.95
    via12 $x 5.12
    vwire m3 $x 0.5 5.12
    via12 $x 0.5
}

# LOAD

set ly [piny xload/D0]
set lbar [piny xload/G0]
foreach k {0 1 3 5 7 9 10} { to_vdd [column xload 2 $k] $ly 1 }
foreach k {2 8} { vwire m1 [column xload 2 $k] [expr {$lbar - 0.08}] $ly 0.26 }
foreach k {4 6} { via1 [column xload 2 $k] $ly }

# gate bar over fingers 1 to 8; the dummies' gates go to vdd, or LVS keeps them as devices on d1
rect m1 [pinx xload/G1] [expr {$lbar - 0.08}] [pinx xload/G8] [expr {$lbar + 0.08}]
foreach {finger k} {0 0 9 10} {
    set x [column xload 2 $k]
    rect m1 [expr {min($x, [pinx xload/G$finger]) - 0.13}] [expr {$lbar - 0.08}] \
        [expr {max($x, [pinx xload/G$finger]) + 0.13}] [expr {$lbar + 0.08}]
    vwire m1 $x $lbar $ly 0.26
}

# drain risers: one from each XM1 half to the d1 gate bar, one from the middle of XM2 to o1
foreach k {2 8} {
    vwire m2 [column xpair 1 $k] $drain_y $lbar
    via1 [column xpair 1 $k] $lbar
}
vwire m2 $pair_center $drain_y $ly

# STAGE 2

set o1_turn 33.4
hwire m2 $ly [column xload 2 4] [expr {$o1_turn + 0.1}] 0.2
vwire m2 $o1_turn $lbar [expr {$ly + 0.1}] 0.2
via1 $o1_turn $lbar
hwire m1 $lbar $o1_turn [pinx xm5/G] 0.16
to_vdd [pinx xm5/S] [piny xm5/S] 0.5

set o2_x [pinx xm5/D]
via1 $o2_x [piny xm5/D]
via1 [column xsink 2 0] $ny
via1 [column xsink 2 2] $ny
hwire m2 $ny [column xsink 2 0] [column xsink 2 2]
vwire m2 $o2_x $ny [piny xm5/D]

# O1 CAPACITOR
# XC_o1 sits in the empty band right of the pair, its bottom plate on vss so that o1's top plate
# is shielded from the wiring below. Its TopMetal1 reaches o1 at the turn into XM5's gate, away
# from d1 and trip. Via4 keeps 0.81 um from the MIM.

set o1_cap_side 2.0
set o1_cap_x 31.6                               ;# MIM centre
set o1_cap_top 6.5                              ;# MIM top edge
set o1_cap_y [expr {$o1_cap_top - $o1_cap_side / 2.0}]
place xco1 cap_cmim [expr {$o1_cap_x - $o1_cap_side / 2.0 - 0.6}] [expr {$o1_cap_y - $o1_cap_side / 2.0 - 0.6}] \
    w $o1_cap_side l $o1_cap_side
stack $o1_turn $ly 2 6
rect metal6 [expr {$o1_cap_x - 0.9}] [expr {$o1_cap_top - 0.4}] [expr {$o1_turn + 0.9}] [expr {$ly + 0.9}]

# bottom plate straight down to the vss rail
set plate_bottom [expr {$o1_cap_y - $o1_cap_side / 2.0 - 0.6}]
stack $o1_cap_x 0.5 1 5
rect metal5 [expr {$o1_cap_x - 0.5}] 0.5 [expr {$o1_cap_x + 0.5}] [expr {$plate_bottom + 0.5}]

# STAGE 3 AND OUTPUT INVERTER

foreach {pmos nmos w} {xmp2 xm6 0.6 xm8 xm7 0.6} {
    to_vdd [pinx $pmos/S] [piny $pmos/S] $w
    to_vss [pinx $nmos/S] [piny $nmos/S] 0.3
    vwire m1 [pinx $pmos/G] [piny $nmos/G] [piny $pmos/G] 0.26
}

# o2 to the stage 3 gates
set o2_y 4.5
hwire m1 $o2_y [expr {$o2_x - 0.15}] [pinx xmp2/G]
via1 $o2_x $o2_y

# o3: the small NMOS drain via sits low to clear the gate pad above it
set o3_x [pinx xmp2/D]
set low_via [expr {[piny xm6/D] - 0.05}]
via1 $o3_x [piny xmp2/D]
via1 $o3_x $low_via
vwire m2 $o3_x $low_via [piny xmp2/D]
set o3_y 5.0
hwire m2 $o3_y $o3_x [pinx xm8/G]
via1 [pinx xm8/G] $o3_y

# trip
set trip_x 38.9
via1 [pinx xm8/D] [piny xm8/D]
via1 [pinx xm7/D] $low_via
hwire m2 [piny xm8/D] [pinx xm8/D] $trip_x
hwire m2 $low_via [pinx xm7/D] $trip_x
vwire m2 $trip_x $low_via [piny xm8/D]

# PORTS

port_label vdd 1 m1 0 $vdd_bottom $width $vdd_top
port_label vss 2 m1 0 0 $width $vss_top
port_label ib 3 m1 [expr {[column xpbias 2 2] - 0.13}] [expr {$pbar - 0.08}] \
    [expr {[column xpbias 2 2] + 0.13}] $py
port_label inp 4 m1 0 [expr {$inp_y - 0.15}] 0.3 [expr {$inp_y + 0.15}]
port_label inm 5 m1 0 [expr {$inm_y - 0.15}] 0.3 [expr {$inm_y + 0.15}]
port_label trip 6 m2 [expr {$trip_x - 0.15}] 3.0 [expr {$trip_x + 0.15}] 3.3

select top cell
writeall force
quit -noprompt
