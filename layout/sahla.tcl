source [file join [file dirname [info script]] primitives.tcl]

# wires on their centre lines; a path turns at each listed point, and each segment runs past
# its ends by half its width
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pairs {points} {
    set result {}
    foreach {x y} $points {
        lappend result [list $x $y]
    }
    return $result
}

proc m4 {points {width 0.6}} {
    path m4 $width $points
}

proc m5 {points {width 1.6}} {
    path m5 $width $points
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via4 drawn 1.2 um (a 0.8 um cut), on a metal4 landing and under 1.6 um of metal5
proc via4 {x y} {
    square m4 $x $y 1.2
    square via4 $x $y 1.2
    square m5 $x $y 1.6
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square via3 $x $y 0.4
    square m4 $x $y 0.6
}

# metal1 up to metal4 on a narrow metal1 line; axis is the line's direction
proc stack {axis x y} {
    if {$axis eq "x"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.26
    square m2 $x $y 0.4
    square via2 $x $y 0.28
    via3 $x $y
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc draw {} {
    gds readonly true
    gds flatten false
    foreach cell {sahla_feedback sahla_switch sahla_bias sahla_core sahla_stage2 sahla_cmsense
            sahla_reservoir} {
        gds read $cell.gds
        if {[lsearch [cellname list allcells] $cell] < 0} {
            error "$cell.gds holds no cell $cell"
        }
    }
    load sahla -force

    # floorplan: the strings span the bottom and the top with their pads facing the middle row
    # (switch, bias, core); stage2 sits in a column right of the strings with cmsense below it
    # and the reservoir above. The core is right of the string taps and the bias under them,
    # so both taps drop straight onto the bias's inp and inn lines; the bias height yb makes
    # the two drops equally long.
    set top 157.0
    set yb 84.22
    set left 151.555
    set xc 249.2
    set yc [expr {$yb + 32.6}]
    set column 284.0
    set ys [expr {$yc - 20.0}]
    set ycm 31.12
    set yr 174.22
    set xs 12.0
    set ysw 110.0

    place sahla_feedback 0 66.445 v
    place sahla_feedback 0 $top
    place sahla_switch $xs $ysw
    place sahla_bias $left $yb
    place sahla_core $xc $yc
    place sahla_stage2 $column $ys
    place sahla_cmsense $column $ycm
    place sahla_reservoir $column [expr {$yr + 44.665}] v

    set right [expr {$left + 75.8}]
    set tap 223.81

    # inp and inn: each tap straight onto the bias's input line, then on metal4 into the core
    via4 $tap 158.0
    m5 [list $tap 158.0 $tap 113.41]
    via4 $tap 113.41
    via4 $tap 65.44
    m5 [list $tap 65.44 $tap 109.83]
    via4 $tap 109.83
    # the landings meet the bias's pads over their full height
    rect m4 [expr {$tap - 0.6}] 112.22 [expr {$right - 2.2}] 114.22
    rect m4 [expr {$tap - 0.6}] 109.22 [expr {$right - 2.2}] 111.22
    m4 [list [expr {$right - 0.4}] 113.22 [expr {$xc - 10.0}] 113.22]
    via3 [expr {$xc - 10.0}] 113.22
    m4 [list [expr {$right - 0.4}] 110.22 [expr {$xc + 10.0}] 110.22]
    via3 [expr {$xc + 10.0}] 110.22

    # tail and body straight into the core's pair
    m4 [list [expr {$right - 0.4}] 102.52 [expr {$xc - 1.3}] 102.52 [expr {$xc - 1.3}] 107.4]
    via3 [expr {$xc - 1.3}] 107.4
    m4 [list [expr {$right - 0.4}] 107.22 [expr {$xc - 12.18}] 107.22]
    stack y [expr {$xc - 12.18}] 107.22

    # etail, reference and vbg rise on metal5 beside the core's left edge and turn into it
    via4 [expr {$right - 0.155}] 96.125
    m5 [list [expr {$right - 0.155}] 96.125 [expr {$right - 0.155}] 150.32 [expr {$xc - 1.3}] 150.32]
    via4 [expr {$xc - 1.3}] 150.32
    via3 [expr {$xc - 1.3}] 150.32
    m4 [list [expr {$right - 0.4}] 116.22 [expr {$xc - 18.6}] 116.22]
    via4 [expr {$xc - 18.6}] 116.22
    m5 [list [expr {$xc - 18.6}] 116.22 [expr {$xc - 18.6}] 145.22 272.5 145.22 272.5 62.22]
    via4 [expr {$xc - 10.0}] 145.22
    via3 [expr {$xc - 10.0}] 145.22
    m4 [list [expr {$right - 0.4}] 90.02 269.5 90.02 269.5 114.47 [expr {$column + 0.5}] 114.47]
    via4 [expr {$xc - 15.2}] 90.02
    m5 [list [expr {$xc - 15.2}] 90.02 [expr {$xc - 15.2}] 134.22 [expr {$xc - 9.4}] 134.22]
    via4 [expr {$xc - 9.4}] 134.22
    via3 [expr {$xc - 9.4}] 134.22

    # nbias under the core to stage2
    m4 [list [expr {$right - 0.4}] 86.87 271.0 86.87 271.0 103.82 [expr {$column + 0.5}] 103.82]

    # stage1p and stage1n from the core's drain columns to stage2
    via3 [expr {$xc - 6.5}] 124.82
    m4 [list [expr {$xc - 6.5}] 124.82 270.0 124.82 270.0 147.02 [expr {$column + 0.5}] 147.02]
    via3 [expr {$xc + 6.5}] 122.82
    m4 [list [expr {$xc + 6.5}] 122.82 [expr {$column + 0.5}] 122.82]

    # reference into cmsense, cms from cmsense to the core and stage2
    via4 272.5 62.22
    via3 272.5 62.22
    path m3 1.0 [list 272.5 62.22 [expr {$column + 1.0}] 62.22]
    m5 [list 275.7 65.22 275.7 152.82 [expr {$xc + 10.0}] 152.82]
    via4 [expr {$xc + 10.0}] 152.82
    via3 [expr {$xc + 10.0}] 152.82
    via4 275.7 65.22
    via3 275.7 65.22
    path m3 1.0 [list 275.7 65.22 [expr {$column + 1.0}] 65.22]
    via4 275.7 110.82
    m4 [list 275.7 110.82 [expr {$column + 0.5}] 110.82]

    # outputs: outp and outn leave stage2 on its right, cross it on metal5 and run down the
    # column's left edge to the strings, cmsense and the reservoir
    set outp 278.9
    set outn 282.1
    via4 380.72 118.97
    m5 [list 380.72 118.97 285.5 118.97]
    via4 285.5 118.97
    m4 [list 285.5 118.97 $outp 118.97]
    via4 $outp 118.97
    via4 380.72 122.47
    m5 [list 380.72 122.47 $outn 122.47]
    m5 [list $outp 176.46 $outp 22.5 292.6 22.5 292.6 32.12]
    via4 292.6 32.12
    via4 $outp 39.24
    m4 [list $outp 39.24 261.5 39.24]
    via4 $outp 176.46
    m4 [list $outp 176.46 [expr {$column + 1.0}] 176.46]
    m5 [list $outn 184.2 $outn 27.0]
    via4 $outn 27.0
    m4 [list $outn 27.0 287.0 27.0 287.0 31.6] 1.0
    via4 $outn 184.2
    m4 [list $outn 184.2 261.5 184.2]
    via4 $outn 180.61
    m4 [list $outn 180.61 [expr {$column + 1.0}] 180.61]

    # gate lines: one metal5 column a gate through the switch's pad, and metal4 along both
    # channels to the strings' pads, nearest the string the gate whose pad lies farthest left
    set lower 79.0
    set upper 147.5
    foreach {offset pad} {4.28 219.81 8.72 215.81 12.28 211.81 16.72 207.81 20.28 203.81 24.72 199.81} {
        set x [expr {$xs + $offset}]
        via4 $x [expr {$ysw + 7.6}]
        m5 [list $x $lower $x $upper]
        via4 $x $lower
        via4 $x $upper
        m4 [list $x $lower $pad $lower $pad 65.6]
        m4 [list $x $upper $pad $upper $pad 157.8]
        set lower [expr {$lower - 2.0}]
        set upper [expr {$upper + 1.5}]
    }

    # vss: straps along the bottom, the left and the top, a spine down from the strings' pads,
    # spurs from every cell
    set vss {}
    m5 {5.5 14.0 191.0 14.0} 3.0
    m5 {200.1 14.0 392.0 14.0} 3.0
    m5 {5.5 14.0 5.5 216.0 392.0 216.0 392.0 14.0} 3.0
    foreach y {65.44 158.0} {
        via4 189.81 $y
    }
    m5 {189.81 14.0 189.81 158.8} 2.0
    via4 [expr {$left + 1.0}] [expr {$yb + 1.0}]
    m5 [list [expr {$left + 1.0}] [expr {$yb + 1.0}] [expr {$left + 1.0}] 14.0]
    rect m1 [expr {$xc - 0.2}] 100.0 [expr {$xc + 0.2}] [expr {$yc - 14.78}]
    stack y $xc 100.3
    via4 $xc 100.3
    m5 [list $xc 100.3 $xc 14.0]
    via4 [expr {$column + 19.22}] 98.2
    m5 [list [expr {$column + 19.22}] 98.2 [expr {$column + 19.22}] 14.0]
    via4 [expr {$column + 12.1}] 40.0
    m5 [list [expr {$column + 12.1}] 40.0 [expr {$column + 12.1}] 14.0]
    via4 [expr {$column + 9.0}] 212.0
    m5 [list [expr {$column + 9.0}] 212.0 [expr {$column + 9.0}] 216.0]
    via4 [expr {$xs + 1.0}] [expr {$ysw + 1.0}]
    m5 [list [expr {$xs + 1.0}] [expr {$ysw + 1.0}] 5.5 [expr {$ysw + 1.0}]]

    # vdd: a spine from string to string over the bias's vdd line, a strap along the bottom to
    # a riser beside cmsense, which dips to metal4 under the vss strap and feeds stage2 from
    # below; the core takes the bias's vdd line on metal4 into its left vdd column
    foreach y {65.44 123.72 158.0} {
        via4 195.81 $y
    }
    m5 {195.81 6.0 195.81 158.8} 2.0
    m5 {195.81 6.0 386.0 6.0} 3.0
    rect m5 384.5 4.5 387.5 10.5
    via4 386.0 9.6
    m4 {386.0 9.6 386.0 18.3} 1.2
    via4 386.0 18.3
    rect m5 384.5 17.2 387.5 95.1
    via4 386.0 94.3
    m4 {386.0 94.3 350.2 94.3 350.2 97.5} 1.0
    m4 [list [expr {$left + 58.5}] 123.72 [expr {$xc - 18.645}] 123.72] 1.0
    via3 [expr {$xc - 18.645}] 123.72

    # pins, in the port order of sahla
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
        vdd m5 238.4 0.0 241.6 6.0 \
        vss m5 98.4 0.0 101.6 14.0 \
        vdig m4 0.0 [expr {$ysw + 6.1}] [expr {$xs + 1.0}] [expr {$ysw + 6.9}] \
        ibias m4 0.0 [expr {$yb + 9.6}] [expr {$left + 1.0}] [expr {$yb + 10.4}] \
        vcm m4 289.0 0.0 291.0 [expr {$ycm + 1.0}] \
        vinp m4 0.0 219.43 1.0 220.43 \
        vinn m4 0.0 3.01 1.0 4.01 \
        voutp m4 [expr {$column + 93.0}] 187.535 395.94 189.535 \
        voutn m4 [expr {$column + 93.0}] 184.035 395.94 186.035] {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    # the selects run down from the switch's pads and out to the left edge
    foreach {name offset y} {sel2 7.5 108.0 sel4 15.5 106.0 sel8 23.5 104.0} {
        set x [expr {$xs + $offset}]
        m4 [list $x [expr {$ysw + 0.5}] $x $y 0.4 $y] 0.8
        pin $name m4 0.0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}] $index
        incr index
    }

    select top cell
    puts "sahla bounding box: [box values]"
    gds write sahla.gds
    lef write -hide
}

if {[catch draw message]} {
    puts stderr "sahla: $message"
    exit 1
}
quit -noprompt
