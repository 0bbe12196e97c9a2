proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal level low to level high (6 is TopMetal1), centred on x y. Pads on Metal2
# to Metal4 are 0.4 um square, so that a pad alone has its minimum area.
proc stack {x y low high} {
    set metal_half {0 0.15 0.2 0.2 0.2 0.5 0.9}
    set cut_half {0 0.1 0.1 0.1 0.1 0.4}
    for {set level $low} {$level <= $high} {incr level} {
        pad metal$level $x $y [lindex $metal_half $level]
    }
    for {set level $low} {$level < $high} {incr level} {
        pad via$level $x $y [lindex $cut_half $level]
    }
}
