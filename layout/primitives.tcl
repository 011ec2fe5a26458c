proc um {value} {
    return [format %.3fum $value]
}

# a cell drawn about another point than its lower-left corner sets ox and oy after this file
set ox 0.0
set oy 0.0

proc at {x1 y1 x2 y2} {
    box values [um [expr {$x1 + $::ox}]] [um [expr {$y1 + $::oy}]] [um [expr {$x2 + $::ox}]] [um [expr {$y2 + $::oy}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um [expr {$x + $::ox}]] [um [expr {$y + $::oy}]]
    } else {
        getcell $cell $orientation child 0 0 parent [um [expr {$x + $::ox}]] [um [expr {$y + $::oy}]]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# via1 on metal1 that overlaps it by 0.03 along one axis, as via.5a asks of narrow metal1
proc via1 {axis x1 y1 x2 y2} {
    if {$axis eq "x"} {
        rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# metal1 and its contacts along one side of a tap ring
proc metal_line {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    if {$y1 == $y2} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc metal_ring {x1 y1 x2 y2} {
    metal_line $x1 $y1 $x2 $y1
    metal_line $x1 $y2 $x2 $y2
    metal_line $x1 $y1 $x1 $y2
    metal_line $x2 $y1 $x2 $y2
}
