# drawing helpers shared by the layout scripts, on the kit's 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the horizontal extent of a track's terminals, kept in a global array
proc widen {name key x} {
    upvar #0 $name span
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
