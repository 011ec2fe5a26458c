source [file join [file dirname [info script]] primitives.tcl]

# drawn with the resistor block's lower terminals near y = 0; the offset puts the origin at the
# lower-left corner
set ox 0.0
set oy 17.5

# metal2 up to metal4 on one spot
proc stack3 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc draw {} {
    load sahla_cmsense_parts -force

    # each resistor is 29 segments of 17.24 um in series (499.96 um); the kit device holds them
    # and a dummy strip at each end
    set strips 118
    set length 17.24
    set segment [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $length nx $strips]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
    load sahla_cmsense_parts

    set pitch 0.83
    set resx 61.38
    set half [expr {$length / 2}]
    place $segment $resx 0.0
    set ring [expr {($strips / 2.0 - 0.5) * $pitch + 0.74}]
    set ringy [expr {$half + 2.645}]
    metal_ring [expr {$resx - $ring}] -$ringy [expr {$resx + $ring}] $ringy

    # dummy strips, both ends to the ring in li
    foreach {k side} [list 0 -1 [expr {$strips - 1}] 1] {
        set x [expr {$resx + ($k - $strips / 2.0 + 0.5) * $pitch}]
        set edge [expr {$resx + $side * $ring}]
        foreach y [list [expr {$half + 1.0}] [expr {-$half - 1.0}]] {
            if {$side < 0} {
                rect li [expr {$edge - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.175}] [expr {$y + 0.2}]
            } else {
                rect li [expr {$x - 0.175}] [expr {$y - 0.2}] [expr {$edge + 0.085}] [expr {$y + 0.2}]
            }
        }
    }

    # interdigitated ABCDDCBA, R1 on A, R2 on B, R3 on C, R4 on D; each resistor runs up its
    # first segment and alternates, so it starts at the bottom left and ends at the top right.
    # Links are nested metal2 arcs, the shortest on the track nearest the strips.
    set pattern ABCDDCBA
    set active [expr {$strips - 2}]
    foreach name {A B C D} {
        set positions($name) {}
    }
    for {set p 0} {$p < $active} {incr p} {
        lappend positions([string index $pattern [expr {$p % 8}]]) $p
    }
    foreach name {A B C D} {
        set list $positions($name)
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            set p1 [lindex $list $i]
            set p2 [lindex $list [expr {$i + 1}]]
            set x1 [expr {$resx + ($p1 + 1 - $strips / 2.0 + 0.5) * $pitch}]
            set x2 [expr {$resx + ($p2 + 1 - $strips / 2.0 + 0.5) * $pitch}]
            set track [expr {($p2 - $p1 + 1) / 2}]
            set sign [expr {$i % 2 == 0 ? 1 : -1}]
            set pad [expr {$sign * ($half + 1.0)}]
            set level [expr {$sign * (10.9 + ($track - 1) * 0.6)}]
            set outer [expr {$level + $sign * 0.26}]
            foreach x [list $x1 $x2] {
                via1 y [expr {$x - 0.13}] [expr {$pad - 0.13}] [expr {$x + 0.13}] [expr {$pad + 0.13}]
                if {$sign > 0} {
                    rect m2 [expr {$x - 0.13}] [expr {$pad - 0.16}] [expr {$x + 0.13}] $outer
                } else {
                    rect m2 [expr {$x - 0.13}] $outer [expr {$x + 0.13}] [expr {$pad + 0.16}]
                }
            }
            if {$sign > 0} {
                rect m2 [expr {$x1 - 0.13}] $level [expr {$x2 + 0.13}] $outer
            } else {
                rect m2 [expr {$x1 - 0.13}] $outer [expr {$x2 + 0.13}] $level
            }
        }
    }

    # lower terminals: outp, outn and vcm (R3, R4) fan out left in metal2 to their metal4 lines
    set low [expr {-$half - 1.0}]
    foreach {p y line} {0 -13.6 9.0 1 -14.4 3.0 2 -15.2 6.0 3 -15.2 6.0} {
        set x [expr {$resx + ($p + 1 - $strips / 2.0 + 0.5) * $pitch}]
        via1 y [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$low + 0.13}]
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$low + 0.16}]
        rect m2 [expr {$line - 0.3}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
    }
    stack3 9.0 -13.47
    stack3 3.0 -14.27
    stack3 6.0 -15.07

    # upper terminals: cms (R1, R2) and reference (R3, R4)
    set high [expr {$half + 1.0}]
    foreach {p1 p2 net} [list [expr {$active - 4}] [expr {$active - 3}] cms [expr {$active - 2}] [expr {$active - 1}] reference] {
        set x1 [expr {$resx + ($p1 + 1 - $strips / 2.0 + 0.5) * $pitch}]
        set x2 [expr {$resx + ($p2 + 1 - $strips / 2.0 + 0.5) * $pitch}]
        foreach x [list $x1 $x2] {
            via1 y [expr {$x - 0.13}] [expr {$high - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
            rect m2 [expr {$x - 0.13}] [expr {$high - 0.16}] [expr {$x + 0.13}] 11.76
        }
        rect m2 [expr {$x1 - 0.13}] 11.5 [expr {$x2 + 0.13}] 11.76
        set mid [expr {($x1 + $x2) / 2}]
        rect m2 [expr {$mid - 0.3}] 11.5 [expr {$mid + 0.3}] 12.5
        if {$net eq "cms"} {
            stack3 $mid 12.2
            rect m4 [expr {$mid - 0.3}] 12.2 [expr {$mid + 0.3}] 16.2
            set cmsx $mid
        } else {
            rect via2 [expr {$mid - 0.2}] 12.0 [expr {$mid + 0.2}] 12.4
            rect m3 [expr {$mid - 0.3}] 11.9 [expr {$mid + 0.3}] 14.6
            set referencex $mid
        }
    }

    # sense and reference capacitors in a row, C1 C4 C5 C2: the sense pair at the ends and the
    # reference pair inside, both centred on the row. C4 and C2 are flipped, so that C4 and C5
    # face each other with their top plates and every bottom-plate strip faces a neighbour's.
    set capy 29.2
    set step 25.36
    set x0 23.93
    place $cap $x0 $capy
    place $cap [expr {$x0 + $step}] $capy h
    place $cap [expr {$x0 + 2 * $step}] $capy
    place $cap [expr {$x0 + 3 * $step}] $capy h

    # reference: bottom plates of C4 and C5 joined across their gap, down to the channel line
    set gap1 [expr {$x0 + 1.5 * $step - 0.75}]
    set gap2 [expr {$x0 + 1.5 * $step + 0.75}]
    rect m3 $gap1 18.0 $gap2 40.4
    rect m3 $gap1 14.0 $gap2 18.0
    rect m3 0.0 14.0 [expr {$referencex + 0.3}] 14.6

    # cms: bottom-plate strips of C1 and C2 down to the channel line in metal4, which meets the
    # resistors' upper terminals; in metal3 from C1 to the left edge
    set strip1 [expr {$x0 + 11.67}]
    set strip2 [expr {$x0 + 3 * $step - 11.67}]
    rect m4 [expr {$strip1 - 0.24}] 15.6 [expr {$strip1 + 0.24}] 18.5
    rect m4 [expr {$strip2 - 0.24}] 15.6 [expr {$strip2 + 0.24}] 18.5
    rect m4 [expr {$strip1 - 0.3}] 15.6 [expr {$cmsx + 0.3}] 16.2
    rect m3 0.0 15.6 [expr {$strip1 + 0.3}] 16.2
    rect via3 [expr {$strip1 - 0.2}] 15.7 [expr {$strip1 + 0.2}] 16.1

    # vcm: top plates of C4 and C5 joined across their gap, up over the row and down the left side
    set top1 [expr {$x0 + $step + 11.535}]
    set top2 [expr {$x0 + 2 * $step - 11.535}]
    rect m4 [expr {$top1 - 0.5}] 21.0 [expr {$top2 + 0.5}] 40.005
    rect m4 [expr {$gap1}] 40.0 [expr {$gap2}] 42.0
    rect m4 5.7 41.4 $gap2 42.0
    rect m4 5.7 -17.5 6.3 42.0

    # outn: top plate of C2 up over the row and down the left side
    set outnx [expr {$x0 + 3 * $step}]
    rect m4 [expr {$outnx - 0.3}] 39.5 [expr {$outnx + 0.3}] 43.2
    rect m4 2.7 42.6 [expr {$outnx + 0.3}] 43.2
    rect m4 2.7 -17.5 3.3 43.2

    # outp: top plate of C1 straight to the left side
    rect m4 8.7 28.9 12.6 29.5
    rect m4 8.7 -17.5 9.3 29.5

    # vss from the ring's left side to the bottom edge
    set ringleft [expr {$resx - $ring}]
    via1 y [expr {$ringleft - 0.13}] -0.4 [expr {$ringleft + 0.13}] 0.4
    stack3 $ringleft 0.0
    rect m4 11.1 -17.5 13.1 0.3
    rect m4 [expr {$ringleft - 0.3}] -0.3 11.1 0.3

    # port stubs
    rect m4 2.0 -17.5 4.0 -15.5
    rect m4 5.0 -17.5 7.0 -15.5
    rect m4 8.0 -17.5 10.0 -15.5
    rect m3 0.0 15.6 2.0 17.6
    rect m3 0.0 12.6 2.0 14.6

    set index 1
    foreach {name layer x1 y1 x2 y2} {
        outp m4 8.0 -17.5 10.0 -15.5
        outn m4 2.0 -17.5 4.0 -15.5
        cms m3 0.0 15.6 2.0 17.6
        vcm m4 5.0 -17.5 7.0 -15.5
        reference m3 0.0 12.6 2.0 14.6
        vss m4 11.1 -17.5 13.1 -15.5
    } {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    flatten sahla_cmsense
    load sahla_cmsense
    select top cell
    puts "sahla_cmsense bounding box: [box values]"
    gds write sahla_cmsense.gds
}

if {[catch draw message]} {
    puts stderr "sahla_cmsense: $message"
    exit 1
}
quit -noprompt
