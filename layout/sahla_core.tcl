proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# n-tap ring drawn on its centre lines by the kit's own ring procedure, with metal1 over it
proc well_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::guard_ring_draw nsc nsd
    metal_ring $x1 $y1 $x2 $y2
}

proc metal_ring {x1 y1 x2 y2} {
    metal_line $x1 $y1 $x2 $y1
    metal_line $x1 $y2 $x2 $y2
    metal_line $x1 $y1 $x1 $y2
    metal_line $x2 $y1 $x2 $y2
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

proc metal3_column {x width y1 y2} {
    rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via2_at {x width y1 y2} {
    rect via2 [expr {$x - $width / 2 + 0.05}] $y1 [expr {$x + $width / 2 - 0.05}] $y2
}

# One row of a pair is one 18-finger kit device, wired by hand as two end dummies and 8 units
# of two fingers with a shared drain (unit u: fingers 2u+1 and 2u+2, drain strip 2u+2).
# Metal2 over the row, top to bottom: gate line of A, drain strap of A, common source, drain
# strap of B, gate line of B.
proc pair_row {cell x y half pattern} {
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
    rect m2 [expr {$x - 11.8}] [expr {$y + $middle + $gap}] [expr {$x + 11.8}] [expr {$top - 0.15}]
    rect m2 [expr {$x - 11.8}] [expr {$y - $middle}] [expr {$x + 11.8}] [expr {$y + $middle}]
    rect m2 [expr {$x - 11.8}] [expr {$bottom + 0.15}] [expr {$x + 11.8}] [expr {$y - $middle - $gap}]
    rect m2 [expr {$x - 11.8}] [expr {$top + 0.15}] [expr {$x + 11.8}] [expr {$top + 0.55}]
    rect m2 [expr {$x - 11.8}] [expr {$bottom - 0.55}] [expr {$x + 11.8}] [expr {$bottom - 0.15}]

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

    # dummy gates to the substrate ring
    foreach j {0 17} {
        set gate [expr {$gate0 + $j * $pitch}]
        rect li [expr {$gate - 0.2}] [expr {$top + 0.19}] [expr {$gate + 0.2}] [expr {$top + 0.75}]
        rect li [expr {$gate - 0.2}] [expr {$bottom - 0.75}] [expr {$gate + 0.2}] [expr {$bottom - 0.19}]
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

# One mirror device in its own n-well: 10 fingers of the kit device, drains on the even strips
# (outer ones included), a poly-only dummy at each end tied to the well, and an n-tap ring.
proc mirror_device {cell x y half on_nw} {
    place $cell $x $y

    set pitch 0.99
    set strip0 [expr {$x - 4.95}]
    set gate0 [expr {$x - 4.455}]

    rect nwell [expr {$x - 6.52}] [expr {$y - 4.015}] [expr {$x + 6.52}] [expr {$y + 4.015}]
    well_ring [expr {$x - 6.255}] [expr {$y - 3.75}] [expr {$x + 6.255}] [expr {$y + 3.75}]

    # poly dummies
    foreach side {-1 1} {
        set centre [expr {$x + $side * 5.55}]
        rect poly [expr {$centre - 0.35}] [expr {$y - $half - 0.485}] [expr {$centre + 0.35}] [expr {$y + $half + 0.485}]
        rect pc [expr {$centre - 0.085}] [expr {$y + $half + 0.235}] [expr {$centre + 0.085}] [expr {$y + $half + 0.405}]
        rect pc [expr {$centre - 0.085}] [expr {$y - $half - 0.405}] [expr {$centre + 0.085}] [expr {$y - $half - 0.235}]
        rect li [expr {$centre - 0.165}] [expr {$y + $half + 0.155}] [expr {$centre + 0.165}] [expr {$y + $half + 0.485}]
        rect li [expr {$centre - 0.165}] [expr {$y - $half - 0.485}] [expr {$centre + 0.165}] [expr {$y - $half - 0.155}]
        rect li [expr {$centre - 0.085}] [expr {$y + $half + 0.235}] [expr {$centre + 0.085}] [expr {$y + 3.75}]
        rect li [expr {$centre - 0.085}] [expr {$y - 3.75}] [expr {$centre + 0.085}] [expr {$y - $half - 0.235}]
    }

    # gate bars
    rect m1 [expr {$x - 4.785}] [expr {$y + $half + 0.205}] [expr {$x + 4.785}] [expr {$y + $half + 0.435}]
    rect m1 [expr {$x - 4.785}] [expr {$y - $half - 0.435}] [expr {$x + 4.785}] [expr {$y - $half - 0.205}]
    for {set j 0} {$j < 10} {incr j} {
        set gate [expr {$gate0 + $j * $pitch}]
        via1 x [expr {$gate - 0.13}] [expr {$y + $half + 0.19}] [expr {$gate + 0.13}] [expr {$y + $half + 0.45}]
        via1 x [expr {$gate - 0.13}] [expr {$y - $half - 0.45}] [expr {$gate + 0.13}] [expr {$y - $half - 0.19}]
    }

    # drain strap above, source strap below
    rect m2 [expr {$x - 5.1}] [expr {$y + 0.25}] [expr {$x + 5.1}] [expr {$y + 2.55}]
    for {set k 0} {$k <= 10} {incr k} {
        set strip [expr {$strip0 + $k * $pitch}]
        if {$k % 2 == 0} {
            via1 y [expr {$strip - 0.13}] [expr {$y + 0.35}] [expr {$strip + 0.13}] [expr {$y + 2.45}]
        } else {
            via1 y [expr {$strip - 0.13}] [expr {$y - 2.45}] [expr {$strip + 0.13}] [expr {$y - 0.35}]
        }
    }

    # well ring to the nw line
    if {$on_nw} {
        foreach offset {-4.0 0.0 4.0} {
            via1 x [expr {$x + $offset - 0.3}] [expr {$y + 3.62}] [expr {$x + $offset + 0.3}] [expr {$y + 3.88}]
        }
    }
}

proc draw {} {
    load sahla_core_parts -force

    set ota [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 6 l 1 nf 18 guard 1]
    set error [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 1 nf 18 guard 1]
    set load [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5.5 l 0.7 nf 10 guard 0]
    set diode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5.6 l 0.7 nf 10 guard 0]
    load sahla_core_parts

    # floorplan: ota pair left and error pair right, sharing one side of their substrate rings,
    # with the four mirror wells above them
    set otax -12.18
    set otay 0.0
    set errorx 12.18
    set errory 2.0
    set mirrory 12.6
    set channel_bottom [expr {$otay + 7.6}]
    set channel_top [expr {$otay + 8.2}]

    # ota pair, ABBA over BAAB, inp and stage1p on A
    pair_row $ota $otax [expr {$otay + 3.785}] 3.0 ABBAABBA
    pair_row $ota $otax [expr {$otay - 3.785}] 3.0 BAABBAAB
    metal_ring [expr {$otax - 12.18}] [expr {$otay - 7.57}] [expr {$otax + 12.18}] [expr {$otay + 7.57}]
    metal_line [expr {$otax - 12.18}] $otay [expr {$otax + 12.18}] $otay
    pair_columns $otax $otay 7.57 3.0 [list \
        gateA -10.0 0.4 [expr {$otay - 0.7}] [expr {$otay + 7.4}] \
        gateB 10.0 0.4 [expr {$otay - 7.4}] [expr {$otay + 0.7}] \
        drainA -6.5 0.6 [expr {$otay - 2.8}] [expr {$mirrory + 2.55}] \
        drainB 6.5 0.6 [expr {$otay - 6.65}] $channel_top \
        common -1.3 1.0 [expr {$otay - 4.6}] [expr {$otay + 4.6}] \
        common 1.3 1.0 [expr {$otay - 4.6}] [expr {$otay + 4.6}]]

    # error pair, same pattern, cms and ndp on A
    pair_row $error $errorx [expr {$errory + 2.785}] 2.0 ABBAABBA
    pair_row $error $errorx [expr {$errory - 2.785}] 2.0 BAABBAAB
    metal_ring [expr {$errorx - 12.18}] [expr {$errory - 5.57}] [expr {$errorx + 12.18}] [expr {$errory + 5.57}]
    metal_line [expr {$errorx - 12.18}] $errory [expr {$errorx + 12.18}] $errory
    pair_columns $errorx $errory 5.57 2.0 [list \
        gateA 10.0 0.4 [expr {$errory - 0.7}] [expr {$errory + 5.4}] \
        gateB -10.0 0.4 [expr {$errory - 5.4}] [expr {$errory + 0.7}] \
        drainA 6.5 0.6 [expr {$errory - 4.6}] [expr {$errory + 4.6}] \
        drainB -6.5 0.6 [expr {$errory - 4.6}] [expr {$mirrory + 2.55}] \
        common -1.3 1.0 [expr {$errory - 3.3}] [expr {$errory + 3.3}] \
        common 1.3 1.0 [expr {$errory - 3.3}] [expr {$errory + 3.3}]]

    # vss bars under both rings
    rect m1 [expr {$otax - 12.295}] [expr {$otay - 8.4}] [expr {$otax + 12.295}] [expr {$otay - 7.455}]
    rect m1 [expr {$errorx - 12.295}] [expr {$errory - 6.4}] [expr {$errorx + 12.295}] [expr {$errory - 5.455}]

    # mirror, M3 M7 M8 M4
    mirror_device $load -21.6 $mirrory 2.75 1
    mirror_device $diode -7.2 $mirrory 2.8 1
    mirror_device $diode 7.2 $mirrory 2.8 0
    mirror_device $load 21.6 $mirrory 2.75 1

    # mirror lines: nw over the rings, vbg over the gate bars, vdd over the sources
    rect m2 -28.0 [expr {$mirrory + 3.55}] 28.0 [expr {$mirrory + 3.95}]
    rect m2 -28.0 [expr {$mirrory + 2.85}] 28.0 [expr {$mirrory + 3.4}]
    rect m2 -28.0 [expr {$mirrory - 3.4}] 28.0 [expr {$mirrory - 2.85}]
    rect m2 -26.7 [expr {$mirrory - 2.55}] 26.7 [expr {$mirrory - 0.25}]

    # stage1p straight up from the ota pair into M3
    via2_at [expr {$otax - 6.5}] 0.6 [expr {$mirrory + 0.35}] [expr {$mirrory + 2.45}]

    # stage1n through the channel to M4
    rect m2 [expr {$otax + 6.1}] $channel_bottom 20.3 $channel_top
    via2_at [expr {$otax + 6.5}] 0.6 $channel_bottom $channel_top
    metal3_column 20.0 0.6 $channel_bottom [expr {$mirrory + 2.55}]
    via2_at 20.0 0.6 $channel_bottom $channel_top
    via2_at 20.0 0.6 [expr {$mirrory + 0.35}] [expr {$mirrory + 2.45}]

    # ndummy up from the error pair into M8, its drain and its well ring
    set column [expr {$errorx - 6.5}]
    via2_at $column 0.6 [expr {$mirrory + 0.35}] [expr {$mirrory + 2.45}]
    via1 x [expr {$column - 0.25}] [expr {$mirrory - 3.88}] [expr {$column + 0.25}] [expr {$mirrory - 3.62}]
    rect m2 [expr {$column - 0.3}] [expr {$mirrory - 3.95}] [expr {$column + 0.3}] [expr {$mirrory - 3.55}]
    via2_at $column 0.6 [expr {$mirrory - 3.9}] [expr {$mirrory - 3.6}]

    # ports, in the schematic's order
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
        vdd m2 -26.7 [expr {$mirrory - 2.55}] 26.7 [expr {$mirrory - 0.25}] \
        vss m1 [expr {$otax - 12.295}] [expr {$otay - 8.4}] [expr {$otax + 12.295}] [expr {$otay - 7.455}] \
        inp m3 [expr {$otax - 10.2}] [expr {$otay - 0.7}] [expr {$otax - 9.8}] [expr {$otay + 7.4}] \
        inn m3 [expr {$otax + 9.8}] [expr {$otay - 7.4}] [expr {$otax + 10.2}] [expr {$otay + 0.7}] \
        stage1p m3 [expr {$otax - 6.8}] [expr {$otay + 7.6}] [expr {$otax - 6.2}] [expr {$otay + 8.2}] \
        stage1n m2 [expr {$otax + 6.8}] $channel_bottom 19.7 $channel_top \
        cms m3 [expr {$errorx + 9.8}] [expr {$errory - 0.7}] [expr {$errorx + 10.2}] [expr {$errory + 5.4}] \
        vcm m3 [expr {$errorx - 10.2}] [expr {$errory - 5.4}] [expr {$errorx - 9.8}] [expr {$errory + 0.7}] \
        vbg m2 -28.0 [expr {$mirrory + 2.85}] 28.0 [expr {$mirrory + 3.4}] \
        tail m3 [expr {$otax - 1.8}] [expr {$otay - 4.6}] [expr {$otax - 0.8}] [expr {$otay + 4.6}] \
        etail m3 [expr {$errorx - 1.8}] [expr {$errory - 3.3}] [expr {$errorx - 0.8}] [expr {$errory + 3.3}] \
        nd m2 -12.3 [expr {$mirrory + 0.25}] -2.1 [expr {$mirrory + 2.55}] \
        nw m2 -28.0 [expr {$mirrory + 3.55}] 28.0 [expr {$mirrory + 3.95}] \
        ndp m3 [expr {$errorx + 6.2}] [expr {$errory - 4.6}] [expr {$errorx + 6.8}] [expr {$errory + 4.6}]] {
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
