source [file join [file dirname [info script]] primitives.tcl]

# drawn about the capacitors' centre; the offset puts the origin at the lower-left corner
set ox 47.0
set oy 13.85

proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal1 up to metal3 on one spot
proc stack2 {x y} {
    via1 y [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc draw {} {
    load sahla_reservoir_parts -force

    set series [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 85.63 nx 4]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27.3 l 27.3]
    load sahla_reservoir_parts

    # series resistors side by side along x, with a dummy strip on either side: from the bottom
    # dummy, R2 (outn), R1 (outp), dummy. The ends sit at x = +-(42.76 to 44.865).
    set resy 26.5
    place $series 0.0 $resy 90
    metal_ring -45.46 [expr {$resy - 4.105}] 45.46 [expr {$resy + 4.105}]
    foreach y [list [expr {$resy - 2.835}] [expr {$resy + 2.835}]] {
        rect li -45.545 [expr {$y - 0.2}] -44.5 [expr {$y + 0.2}]
        rect li 44.5 [expr {$y - 0.2}] 45.545 [expr {$y + 0.2}]
    }
    foreach x {-43.3 43.3} {
        foreach y [list [expr {$resy - 0.945}] [expr {$resy + 0.945}]] {
            stack2 $x $y
        }
    }

    # reservoir: two halves crossed, C1 with its top plate on voutp, C2 (flipped) on voutn
    place $cap -16.08 0.0
    place $cap 16.08 0.0 h

    # voutp on a metal4 line over the capacitors: C1's top plate, C2's bottom plate, R1's end
    rect m4 -20.3 13.0 -19.7 17.3
    rect m3 9.7 13.8 10.3 17.3
    via3_at 10.0 17.0
    rect m4 -20.3 16.7 47.0 17.3
    via3_at 43.3 [expr {$resy + 0.945}]
    rect m4 43.0 16.7 43.6 [expr {$resy + 1.245}]

    # voutn on a metal3 line above it: C1's bottom plate, C2's top plate, R2's end; the top
    # plate's via keeps 1.2 um from the bottom plate (capm.2b)
    rect m3 -10.3 13.8 -9.7 20.3
    rect m4 19.7 13.0 20.3 15.75
    via3_at 20.0 15.45
    rect m3 19.7 15.15 20.3 20.3
    rect m3 -10.3 19.7 47.0 20.3
    rect m3 43.0 19.7 43.6 [expr {$resy - 0.645}]
    via3_at 46.0 20.0

    # outp and outn from R1's and R2's other ends to the left edge
    via3_at -43.3 [expr {$resy + 0.945}]
    via3_at -43.3 [expr {$resy - 0.945}]
    rect m4 -47.0 [expr {$resy + 0.645}] -43.0 [expr {$resy + 3.5}]
    rect m4 -47.0 [expr {$resy - 3.5}] -43.0 [expr {$resy - 0.645}]

    # vss from the ring's lower side to the bottom edge
    set ringlow [expr {$resy - 4.105}]
    via1 x -38.13 [expr {$ringlow - 0.13}] -37.87 [expr {$ringlow + 0.13}]
    rect m2 -38.3 [expr {$ringlow - 0.3}] -37.7 [expr {$ringlow + 0.3}]
    rect via2 -38.2 [expr {$ringlow - 0.2}] -37.8 [expr {$ringlow + 0.2}]
    via3_at -38.0 $ringlow
    rect m4 -39.0 -13.85 -37.0 [expr {$ringlow + 0.3}]

    # port stubs
    rect m4 45.0 15.5 47.0 17.5
    rect m4 45.0 19.0 47.0 21.0

    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
        outp m4 -47.0 [expr {$resy + 1.5}] -45.0 [expr {$resy + 3.5}] \
        outn m4 -47.0 [expr {$resy - 3.5}] -45.0 [expr {$resy - 1.5}] \
        voutp m4 45.0 15.5 47.0 17.5 \
        voutn m4 45.0 19.0 47.0 21.0 \
        vss m4 -39.0 -13.85 -37.0 -11.85] {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    flatten sahla_reservoir
    load sahla_reservoir
    select top cell
    puts "sahla_reservoir bounding box: [box values]"
    gds write sahla_reservoir.gds
}

if {[catch draw message]} {
    puts stderr "sahla_reservoir: $message"
    exit 1
}
quit -noprompt
