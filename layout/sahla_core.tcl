source [file join [file dirname [info script]] primitives.tcl]

# n-tap ring drawn on its centre lines by the kit's own ring procedure, with metal1 over it
proc well_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::guard_ring_draw nsc nsd
    metal_ring $x1 $y1 $x2 $y2
}

proc metal3_column {x width y1 y2} {
    rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via2_at {x width y1 y2} {
    rect via2 [expr {$x - $width / 2 + 0.05}] $y1 [expr {$x + $width / 2 - 0.05}] $y2
}

# One row of a pair is one 18-finger kit device, wired by hand as two end dummies and 8 units
# of two fingers with a shared drain (unit u: fingers 2u+1 and 2u+2, drain strip 2u+2).
# Metal2 over the row, top to bottom: gate line of A, drain strap of A, common source, drain
# strap of B, gate line of B. The end dummies' gates go by li to the row's tap ring; where that
# ring is not on vss, they go up by via1 on the side that dummy names, and the caller draws the
# metal2 onward.
proc pair_row {cell x y half pattern {dummy ring}} {
    place $cell $x $y

    set pitch 1.29
    set strip0 [expr {$x - 11.61}]
    set gate0 [expr {$x - 10.965}]
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half}]

    # straps and gate lines
    set gap [expr {$half > 2.5 ? 0.3 : 0.2}]
    set band [expr {($half * 2 - 0.3 - 2 * $gap) / 3.0}]
    set middle [expr {$band / 2}]
    # gate lines stop short of the dummies' via1
    set reach [expr {$dummy eq "ring" ? 11.8 : 10.3}]
    rect m2 [expr {$x - 11.8}] [expr {$y + $middle + $gap}] [expr {$x + 11.8}] [expr {$top - 0.15}]
    rect m2 [expr {$x - 11.8}] [expr {$y - $middle}] [expr {$x + 11.8}] [expr {$y + $middle}]
    rect m2 [expr {$x - 11.8}] [expr {$bottom + 0.15}] [expr {$x + 11.8}] [expr {$y - $middle - $gap}]
    rect m2 [expr {$x - $reach}] [expr {$top + 0.15}] [expr {$x + $reach}] [expr {$top + 0.55}]
    rect m2 [expr {$x - $reach}] [expr {$bottom - 0.55}] [expr {$x + $reach}] [expr {$bottom - 0.15}]

    # common source, both dummy outer strips included
    for {set k 1} {$k <= 17} {incr k 2} {
        set strip [expr {$strip0 + $k * $pitch}]
        via1 y [expr {$strip - 0.13}] [expr {$y - $middle + 0.1}] [expr {$strip + 0.13}] [expr {$y + $middle - 0.1}]
    }
    foreach k {0 18} {
        set strip [expr {$strip0 + $k * $pitch}]
        via1 y [expr {$strip - 0.13}] [expr {$y - $middle + 0.1}] [expr {$strip + 0.13}] [expr {$y + $middle - 0.1}]
    }

    # units
    for {set u 0} {$u < 8} {incr u} {
        set side [string index $pattern $u]
        set strip [expr {$strip0 + (2 * $u + 2) * $pitch}]
        if {$side eq "A"} {
            via1 y [expr {$strip - 0.13}] [expr {$y + $middle + $gap + 0.1}] [expr {$strip + 0.13}] [expr {$top - 0.25}]
        } else {
            via1 y [expr {$strip - 0.13}] [expr {$bottom + 0.25}] [expr {$strip + 0.13}] [expr {$y - $middle - $gap - 0.1}]
        }
        foreach j [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set gate [expr {$gate0 + $j * $pitch}]
            if {$side eq "A"} {
                via1 x [expr {$gate - 0.3}] [expr {$top + 0.15}] [expr {$gate + 0.3}] [expr {$top + 0.41}]
            } else {
                via1 x [expr {$gate - 0.3}] [expr {$bottom - 0.41}] [expr {$gate + 0.3}] [expr {$bottom - 0.15}]
            }
        }
    }

    # dummy gates
    foreach j {0 17} {
        set gate [expr {$gate0 + $j * $pitch}]
        switch $dummy {
            ring {
                rect li [expr {$gate - 0.2}] [expr {$top + 0.19}] [expr {$gate + 0.2}] [expr {$top + 0.75}]
                rect li [expr {$gate - 0.2}] [expr {$bottom - 0.75}] [expr {$gate + 0.2}] [expr {$bottom - 0.19}]
            }
            top {
                via1 x [expr {$gate - 0.3}] [expr {$top + 0.15}] [expr {$gate + 0.3}] [expr {$top + 0.41}]
            }
            bottom {
                via1 x [expr {$gate - 0.3}] [expr {$bottom - 0.41}] [expr {$gate + 0.3}] [expr {$bottom - 0.15}]
            }
        }
    }
}

# metal3 columns joining the two rows of a pair
proc pair_columns {x y pitch half columns} {
    set gap [expr {$half > 2.5 ? 0.3 : 0.2}]
    set band [expr {($half * 2 - 0.3 - 2 * $gap) / 3.0}]
    set middle [expr {$band / 2}]
    set upper [expr {$y + $pitch / 2}]
    set lower [expr {$y - $pitch / 2}]
    foreach {role offset width y1 y2} $columns {
        set column [expr {$x + $offset}]
        metal3_column $column $width $y1 $y2
        foreach row [list $upper $lower] {
            switch $role {
                gateA {
                    via2_at $column $width [expr {$row + $half + 0.2}] [expr {$row + $half + 0.5}]
                }
                gateB {
                    via2_at $column $width [expr {$row - $half - 0.5}] [expr {$row - $half - 0.2}]
                }
                drainA {
                    via2_at $column $width [expr {$row + $middle + $gap + 0.1}] [expr {$row + $half - 0.25}]
                }
                drainB {
                    via2_at $column $width [expr {$row - $half + 0.25}] [expr {$row - $middle - $gap - 0.1}]
                }
                common {
                    via2_at $column $width [expr {$row - $middle + 0.1}] [expr {$row + $middle - 0.1}]
                }
            }
        }
    }
}

# tap stripe on a horizontal centre line, drawn as one side of the kit's ring, with metal1 over it
proc tap_line {ctype dtype x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $ctype [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $dtype $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    metal_line $x1 $y $x2 $y
}

# One mirror unit in its own n-well: 5 fingers of 5.5/0.7, drains on the odd strips, a poly-only
# dummy at each end, gates joined above and the well tapped by one n-tap stripe below. The drain
# strap and the well line below the stripe are metal2; the unit's part of the row's vdd and vbg
# lines are drawn by the row.
proc mirror_unit {cell x y} {
    place $cell $x $y

    set pitch 0.99
    set strip0 [expr {$x - 2.475}]
    set gate0 [expr {$x - 1.98}]

    rect nwell [expr {$x - 4.045}] [expr {$y - 4.015}] [expr {$x + 4.045}] [expr {$y + 4.015}]
    tap_line nsc nsd [expr {$x - 3.7}] [expr {$x + 3.7}] [expr {$y - 3.75}]
    foreach offset {-3.0 0.0 3.0} {
        via1 x [expr {$x + $offset - 0.3}] [expr {$y - 3.88}] [expr {$x + $offset + 0.3}] [expr {$y - 3.62}]
    }

    # poly dummies, tied to the well
    foreach side {-1 1} {
        set centre [expr {$x + $side * 3.075}]
        rect poly [expr {$centre - 0.35}] [expr {$y - 3.235}] [expr {$centre + 0.35}] [expr {$y + 3.235}]
        foreach sign {-1 1} {
            set pad [expr {$y + $sign * 3.07}]
            rect pc [expr {$centre - 0.085}] [expr {$pad - 0.085}] [expr {$centre + 0.085}] [expr {$pad + 0.085}]
            rect li [expr {$centre - 0.165}] [expr {$pad - 0.165}] [expr {$centre + 0.165}] [expr {$pad + 0.165}]
        }
        rect li [expr {$centre - 0.085}] [expr {$y - 3.75}] [expr {$centre + 0.085}] [expr {$y - 2.985}]
    }

    # gate bar
    rect m1 [expr {$x - 2.31}] [expr {$y + 2.955}] [expr {$x + 2.31}] [expr {$y + 3.185}]
    for {set j 0} {$j < 5} {incr j} {
        set gate [expr {$gate0 + $j * $pitch}]
        via1 x [expr {$gate - 0.13}] [expr {$y + 2.94}] [expr {$gate + 0.13}] [expr {$y + 3.2}]
    }

    # drain strap above, sources down to the row's vdd line
    rect m2 [expr {$x - 2.9}] [expr {$y + 0.25}] [expr {$x + 2.9}] [expr {$y + 2.55}]
    for {set k 0} {$k <= 5} {incr k} {
        set strip [expr {$strip0 + $k * $pitch}]
        if {$k % 2 == 1} {
            via1 y [expr {$strip - 0.13}] [expr {$y + 0.35}] [expr {$strip + 0.13}] [expr {$y + 2.45}]
        } else {
            via1 y [expr {$strip - 0.13}] [expr {$y - 2.45}] [expr {$strip + 0.13}] [expr {$y - 0.35}]
        }
    }
}

# Rows of the mirror, from the top: vbg over the gate bars, the drain straps, vdd over the sources,
# and the well line, which is split between nd and ndummy.
proc mirror_row {cell y devices wells} {
    set x -14.1
    foreach device $devices {
        mirror_unit $cell $x $y
        set x [expr {$x + 9.4}]
    }
    rect m2 -18.0 [expr {$y + 2.85}] 18.0 [expr {$y + 3.4}]
    rect m2 -18.945 [expr {$y - 2.55}] 18.945 [expr {$y - 0.25}]
    foreach {x1 x2} $wells {
        rect m2 $x1 [expr {$y - 3.95}] $x2 [expr {$y - 3.55}]
    }
}

proc metal4_line {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc draw {} {
    load sahla_core_parts -force

    set ota [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 6 l 1 nf 18 guard 1]
    set error [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 1 nf 18 guard 1]
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5.5 l 0.7 nf 5 guard 0]
    load sahla_core_parts

    # floorplan, one column on x = 0: ota pair in an isolated p-well, mirror, error pair, each in
    # a substrate ring that shares a side with the next; otay keeps the pair's deep n-well 4.5 um
    # below the mirror's wells (nwell.7)
    set otay -5.3
    set bottom 12.085
    set top 22.715
    set channel 17.4
    set errory 32.8
    set lower [expr {$errory - 2.785}]

    # ota pair, ABBA over BAAB, inp and stage1p on A; its tap rings carry body
    pair_row $ota 0.0 [expr {$otay + 3.785}] 3.0 ABBAABBA top
    pair_row $ota 0.0 [expr {$otay - 3.785}] 3.0 BAABBAAB bottom
    metal_ring -12.18 [expr {$otay - 7.57}] 12.18 [expr {$otay + 7.57}]
    metal_line -12.18 $otay 12.18 $otay
    pair_columns 0.0 $otay 7.57 3.0 [list \
        gateA -10.0 0.4 [expr {$otay - 0.7}] [expr {$otay + 7.4}] \
        gateB 10.0 0.4 [expr {$otay - 7.4}] [expr {$otay + 0.7}] \
        drainA -6.5 0.6 [expr {$otay - 6.65}] [expr {$channel + 1.15}] \
        drainB 6.5 0.6 [expr {$otay - 6.65}] [expr {$channel - 0.55}] \
        common -1.3 1.0 [expr {$otay - 4.6}] [expr {$otay + 4.6}] \
        common 1.3 1.0 [expr {$otay - 4.6}] [expr {$otay + 4.6}]]

    # isolated p-well: deep n-well under the pair, ringed by an n-well that abuts the devices'
    # p-well and overlaps the deep n-well by 1.03 inside and 0.4 outside (nwell.5a), its taps
    # joined by metal2 to the vdd columns at both ends
    rect dnwell -13.475 [expr {$otay - 8.865}] 13.475 [expr {$otay + 8.865}]
    rect nwell -13.875 [expr {$otay - 9.265}] 13.875 [expr {$otay - 7.835}]
    rect nwell -13.875 [expr {$otay + 7.835}] 13.875 [expr {$otay + 9.265}]
    rect nwell -13.875 [expr {$otay - 7.835}] -12.445 [expr {$otay + 7.835}]
    rect nwell 12.445 [expr {$otay - 7.835}] 13.875 [expr {$otay + 7.835}]
    well_ring -13.16 [expr {$otay - 8.55}] 13.16 [expr {$otay + 8.55}]
    foreach {x1 x2 x} {-18.945 -12.975 -13.16 12.975 18.945 13.16} {
        rect m2 $x1 [expr {$otay - 0.3}] $x2 [expr {$otay + 0.3}]
        via1 y [expr {$x - 0.13}] [expr {$otay - 0.25}] [expr {$x + 0.13}] [expr {$otay + 0.25}]
    }

    # substrate ring around it, sharing its top side with the mirror's
    box values [um -18.645] [um [expr {$otay - 9.48}]] [um 18.645] [um [expr {$bottom - 4.515}]]
    sky130::guard_ring_draw psc psd
    metal_ring -18.645 [expr {$otay - 9.48}] 18.645 [expr {$bottom - 4.515}]

    # dummy gates out to the substrate ring in metal2
    foreach {y1 y2} [list [expr {$otay + 6.935}] [expr {$otay + 7.335}] \
            [expr {$otay - 7.335}] [expr {$otay - 6.935}]] {
        rect m2 -18.945 $y1 -10.635 $y2
        rect m2 10.635 $y1 18.945 $y2
        foreach x {-18.645 18.645} {
            via1 y [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
    }

    # error pair, same pattern, cms and nd on A
    pair_row $error 0.0 [expr {$errory + 2.785}] 2.0 ABBAABBA
    pair_row $error 0.0 $lower 2.0 BAABBAAB
    metal_ring -12.18 [expr {$errory - 5.57}] 12.18 [expr {$errory + 5.57}]
    metal_line -12.18 $errory 12.18 $errory
    pair_columns 0.0 $errory 5.57 2.0 [list \
        gateA 10.0 0.4 [expr {$errory - 0.7}] [expr {$errory + 5.4}] \
        gateB -10.0 0.4 [expr {$errory - 5.4}] [expr {$errory + 0.7}] \
        drainA 6.5 0.6 [expr {$errory - 4.6}] [expr {$errory + 4.6}] \
        drainB -6.5 0.6 [expr {$errory - 4.6}] [expr {$errory + 4.6}] \
        common -1.3 1.0 [expr {$errory - 3.3}] [expr {$errory + 3.3}] \
        common 1.3 1.0 [expr {$errory - 3.3}] [expr {$errory + 3.3}]]

    # mirror, two units a device in wells of their own, common centroid on (0, channel):
    #   M7 M4 M3 M8
    #   M8 M3 M4 M7
    box values [um -18.645] [um [expr {$bottom - 4.515}]] [um 18.645] [um [expr {$top + 4.515}]]
    sky130::guard_ring_draw psc psd
    metal_ring -18.645 [expr {$bottom - 4.515}] 18.645 [expr {$top + 4.515}]
    tap_line psc psd -18.645 18.645 $channel
    mirror_row $unit $top {M7 M4 M3 M8} {-17.8 8.4 10.4 17.8}
    mirror_row $unit $bottom {M8 M3 M4 M7} {-17.8 -10.4 -8.4 17.8}

    # vss between the rows, under the metal4 shield of the stage1 lines
    rect m2 -18.345 [expr {$channel - 0.3}] 18.345 [expr {$channel + 0.3}]
    foreach x {-16.0 -12.0 -4.5 4.5 12.0 16.0} {
        via1 x [expr {$x - 1.0}] [expr {$channel - 0.13}] [expr {$x + 1.0}] [expr {$channel + 0.13}]
    }
    metal4_line -7.9 [expr {$channel - 0.2}] 7.9 [expr {$channel + 0.2}]
    foreach x {-7.6 7.6} {
        rect m3 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$x + 0.3}] [expr {$channel + 0.3}]
        rect via2 [expr {$x - 0.2}] [expr {$channel - 0.2}] [expr {$x + 0.2}] [expr {$channel + 0.2}]
        via3_at $x $channel
    }

    # vdd at both ends, down to the pair's ring n-well; vbg through the well gaps beside the
    # inner units
    foreach x {-18.645 18.645} {
        metal3_column $x 0.6 [expr {$otay - 0.3}] [expr {$top - 0.25}]
        via2_at $x 0.6 [expr {$otay - 0.25}] [expr {$otay + 0.25}]
        via2_at $x 0.6 [expr {$bottom - 2.45}] [expr {$bottom - 0.35}]
        via2_at $x 0.6 [expr {$top - 2.45}] [expr {$top - 0.35}]
    }
    foreach x {-9.4 9.4} {
        metal3_column $x 0.6 [expr {$bottom + 2.85}] [expr {$top + 3.4}]
        via2_at $x 0.6 [expr {$bottom + 2.95}] [expr {$bottom + 3.3}]
        via2_at $x 0.6 [expr {$top + 2.95}] [expr {$top + 3.3}]
    }

    # stage1p and stage1n, mirror images: up from the ota drains into the bottom units, across
    # the channel in metal4 on either side of the shield, and up into the top units
    via2_at -6.5 0.6 [expr {$bottom + 0.35}] [expr {$bottom + 2.45}]
    via2_at 6.5 0.6 [expr {$bottom + 0.35}] [expr {$bottom + 2.45}]
    metal4_line -6.8 [expr {$channel + 0.55}] 3.2 [expr {$channel + 1.15}]
    metal4_line -3.2 [expr {$channel - 1.15}] 6.8 [expr {$channel - 0.55}]
    via3_at -6.5 [expr {$channel + 0.85}]
    via3_at 2.9 [expr {$channel + 0.85}]
    via3_at 6.5 [expr {$channel - 0.85}]
    via3_at -2.9 [expr {$channel - 0.85}]
    metal3_column 2.9 0.6 [expr {$channel + 0.55}] [expr {$top + 2.55}]
    metal3_column -2.9 0.6 [expr {$channel - 1.15}] [expr {$top + 2.55}]
    via2_at 2.9 0.6 [expr {$top + 0.35}] [expr {$top + 2.45}]
    via2_at -2.9 0.6 [expr {$top + 0.35}] [expr {$top + 2.45}]

    # nd: one column through the middle well gaps up to the drain of M5, joined over the vdd lines
    # by metal4 to the diodes M7; each line crosses both stage1 columns of its row
    metal3_column 0.0 0.6 [expr {$bottom - 3.95}] [expr {$lower + 1.85}]
    via2_at 0.0 0.6 [expr {$lower + 0.85}] [expr {$lower + 1.75}]
    foreach {x y x1 x2} [list -14.1 $top -14.4 3.5 14.1 $bottom -7.2 14.4] {
        metal4_line $x1 [expr {$y - 1.7}] $x2 [expr {$y - 1.1}]
        via3_at 0.0 [expr {$y - 1.4}]
        via3_at $x [expr {$y - 1.4}]
        metal3_column $x 0.6 [expr {$y - 1.7}] [expr {$y + 2.55}]
        via2_at $x 0.6 [expr {$y + 0.35}] [expr {$y + 2.45}]
    }

    # well lines of M3, M4 and M7 to nd
    foreach y [list $bottom $top] {
        via2_at 0.0 0.6 [expr {$y - 3.9}] [expr {$y - 3.6}]
    }

    # ndummy: from the drain of M6 down into both dummy diodes, their drains and well lines
    foreach {x y} [list 11.6 $top -11.6 $bottom] {
        metal3_column $x 0.6 [expr {$y - 3.95}] [expr {$lower - 0.75}]
        via2_at $x 0.6 [expr {$y - 3.9}] [expr {$y - 3.6}]
        via2_at $x 0.6 [expr {$y + 0.35}] [expr {$y + 2.45}]
        via2_at $x 0.6 [expr {$lower - 1.75}] [expr {$lower - 0.85}]
    }

    # ports, in the schematic's order
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
        vdd m3 -18.945 [expr {$channel - 1.0}] -18.345 [expr {$channel + 1.0}] \
        vss m1 -18.76 [expr {$otay - 9.595}] 18.76 [expr {$otay - 9.365}] \
        inp m3 -10.2 [expr {$otay - 0.7}] -9.8 [expr {$otay + 7.4}] \
        inn m3 9.8 [expr {$otay - 7.4}] 10.2 [expr {$otay + 0.7}] \
        stage1p m3 -6.8 [expr {$otay + 7.8}] -6.2 [expr {$otay + 8.0}] \
        stage1n m3 6.2 [expr {$otay + 7.8}] 6.8 [expr {$otay + 8.0}] \
        cms m3 9.8 [expr {$errory - 0.7}] 10.2 [expr {$errory + 5.4}] \
        vcm m3 -10.2 [expr {$errory - 5.4}] -9.8 [expr {$errory + 0.7}] \
        vbg m3 -9.7 [expr {$channel - 1.0}] -9.1 [expr {$channel + 1.0}] \
        tail m3 -1.8 [expr {$otay - 4.6}] -0.8 [expr {$otay + 4.6}] \
        etail m3 -1.8 [expr {$errory - 3.3}] -0.8 [expr {$errory + 3.3}] \
        nd m3 -0.3 [expr {$top + 4.6}] 0.3 [expr {$top + 4.8}] \
        body m1 -12.295 [expr {$otay - 7.685}] 12.295 [expr {$otay - 7.455}]] {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    # contacts of abutting and overlapping rings are cut once, from the merged layers, to keep
    # their spacing
    flatten sahla_core
    load sahla_core
    select top cell
    puts "sahla_core bounding box: [box values]"
    gds write sahla_core.gds
}

if {[catch draw message]} {
    puts stderr "sahla_core: $message"
    exit 1
}
quit -noprompt
