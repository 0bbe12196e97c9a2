# Port and net labels of a cell written in the working folder, in um of its origin:
# name -> {layer x1 y1 x2 y2}
proc mag_labels {def} {
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set labels [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        dict set labels $name [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    return $labels
}

# Generate a device once and return its cell and its label positions (um, cell origin).
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set labels [dict create]
    dict for {name label} [mag_labels $def] {
        dict set labels $name [lrange $label 1 2]
    }
    return [list $def $labels]
}
