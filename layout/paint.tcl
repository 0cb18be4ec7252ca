# Magic paint helpers for the block scripts, coordinates in um

# Paint one layer over a box given by two opposite corners.
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint the metals from..to over a box, then the cuts. Magic paints cuts only, so the
# enclosures come from the metals. The cut box sits 0.1 um inside, 0.3 um for TopVia1, and
# TopVia2 keeps its own 0.5 um border, so a box through TopVia2 must be at least 2 um.
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        set inset [expr {$m == 5 ? 0.3 : ($m == 6 ? 0.0 : 0.1)}]
        rect via$m [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Put a device cell's origin at x y.
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Paint a port's metal and label it, numbering the ports in order.
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make [incr port_index]
}
