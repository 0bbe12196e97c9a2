# Magic writes no EXTBlock (111/0) for rppd. This writes a GDS cell holding only that layer over
# the given rectangles (um, top-cell coordinates) and places it in the parent cell, read with
# 'gds readonly true' so that its layer goes into the GDS as it is.
proc record {type datatype {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc extblock {name parent rects} {
    set date [binary format S12 {2000 1 1 0 0 0 2000 1 1 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $date] [record 0x02 0x06 [gds_string $name]]
    append data [record 0x03 0x05 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [record 0x05 0x02 $date] [record 0x06 0x06 [gds_string $name]]
    foreach rect $rects {
        lassign [lmap value $rect { expr {5 * round($value * 200)} }] x1 y1 x2 y2
        append data [record 0x08 0x00] [record 0x0D 0x02 [binary format S 111]] [record 0x0E 0x02 [binary format S 0]]
        append data [record 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [record 0x11 0x00]
    }
    append data [record 0x07 0x00] [record 0x04 0x00]
    set handle [open $name.gds wb]
    puts -nonewline $handle $data
    close $handle
    gds readonly true
    gds read [file join [pwd] $name.gds]
    gds readonly false
    load $parent
    getcell $name child 0 0 parent 0 0
}

# Rectangle over a column of bars: their poly grown by the kit's 0.18 um.
proc bar_block {bars width} {
    set xs [lmap bar $bars { lindex $bar 0 }]
    set bottom [tcl::mathfunc::min {*}[lmap bar $bars { lindex $bar 1 }]]
    set top [tcl::mathfunc::max {*}[lmap bar $bars { lindex $bar 2 }]]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $width / 2.0 - 0.18}] [expr {$bottom - 0.33}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $width / 2.0 + 0.18}] [expr {$top + 0.33}]]
}
