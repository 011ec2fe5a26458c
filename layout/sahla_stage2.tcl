source [file join [file dirname [info script]] primitives.tcl]

# drawn about the cell's centre line; the offset puts the origin at the lower-left corner
set ox 48.86
set oy 7.0

proc metal3_column {x width y1 y2} {
    rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via2_at {x width y1 y2} {
    rect via2 [expr {$x - $width / 2 + 0.05}] $y1 [expr {$x + $width / 2 - 0.05}] $y2
}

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

# One row of a pair is one kit device of 2 units + 2 fingers, wired by hand as two end dummies and
# units of two fingers with a shared drain (unit u: fingers 2u+1 and 2u+2, drain strip 2u+2).
# Metal2 over the row, top to bottom: gate line of A, drain strap of A, common source, drain
# strap of B, gate line of B. The end dummies' gates go by li to the row's tap ring, and the
# common source runs on in metal2 to the ring's metal1 at both ends.
proc pair_row {cell x y half pitch pattern ring} {
    place $cell $x $y

    set units [string length $pattern]
    set strips [expr {2 * $units + 2}]
    set strip0 [expr {$x - $strips / 2.0 * $pitch}]
    set gate0 [expr {$strip0 + $pitch / 2.0}]
    set reach [expr {$strips / 2.0 * $pitch + 0.19}]
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half}]

    set gap [expr {$half > 2.5 ? 0.3 : 0.2}]
    set band [expr {($half * 2 - 0.3 - 2 * $gap) / 3.0}]
    set middle [expr {$band / 2}]
    rect m2 [expr {$x - $reach}] [expr {$y + $middle + $gap}] [expr {$x + $reach}] [expr {$top - 0.15}]
    rect m2 [expr {$x - $ring - 0.3}] [expr {$y - $middle}] [expr {$x + $ring + 0.3}] [expr {$y + $middle}]
    rect m2 [expr {$x - $reach}] [expr {$bottom + 0.15}] [expr {$x + $reach}] [expr {$y - $middle - $gap}]
    rect m2 [expr {$x - $reach}] [expr {$top + 0.15}] [expr {$x + $reach}] [expr {$top + 0.55}]
    rect m2 [expr {$x - $reach}] [expr {$bottom - 0.55}] [expr {$x + $reach}] [expr {$bottom - 0.15}]
    foreach side {-1 1} {
        set end [expr {$x + $side * $ring}]
        via1 y [expr {$end - 0.13}] [expr {$y - $middle + 0.1}] [expr {$end + 0.13}] [expr {$y + $middle - 0.1}]
    }

    # common source, both dummy outer strips included
    for {set k 1} {$k < $strips} {incr k 2} {
        set strip [expr {$strip0 + $k * $pitch}]
        via1 y [expr {$strip - 0.13}] [expr {$y - $middle + 0.1}] [expr {$strip + 0.13}] [expr {$y + $middle - 0.1}]
    }
    foreach k [list 0 $strips] {
        set strip [expr {$strip0 + $k * $pitch}]
        via1 y [expr {$strip - 0.13}] [expr {$y - $middle + 0.1}] [expr {$strip + 0.13}] [expr {$y + $middle - 0.1}]
    }

    for {set u 0} {$u < $units} {incr u} {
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

    foreach j [list 0 [expr {$strips - 1}]] {
        set gate [expr {$gate0 + $j * $pitch}]
        rect li [expr {$gate - 0.2}] [expr {$top + 0.19}] [expr {$gate + 0.2}] [expr {$top + 0.8}]
        rect li [expr {$gate - 0.2}] [expr {$bottom - 0.8}] [expr {$gate + 0.2}] [expr {$bottom - 0.19}]
    }
}

# via2 onto the bands of a pair row: gate lines, drain straps and common source
proc band_via {x y half role} {
    set gap [expr {$half > 2.5 ? 0.3 : 0.2}]
    set band [expr {($half * 2 - 0.3 - 2 * $gap) / 3.0}]
    set middle [expr {$band / 2}]
    switch $role {
        gateA {via2_at $x 0.6 [expr {$y + $half + 0.2}] [expr {$y + $half + 0.5}]}
        gateB {via2_at $x 0.6 [expr {$y - $half - 0.5}] [expr {$y - $half - 0.2}]}
        drainA {via2_at $x 0.6 [expr {$y + $middle + $gap + 0.1}] [expr {$y + $half - 0.25}]}
        drainB {via2_at $x 0.6 [expr {$y - $half + 0.25}] [expr {$y - $middle - $gap - 0.1}]}
    }
}

# a single-finger device's source strip joined by li to its own tap ring at the side
proc source_to_ring {strip ring y} {
    if {$strip < $ring} {
        rect li [expr {$strip - 0.085}] [expr {$y - 0.2}] [expr {$ring + 0.085}] [expr {$y + 0.2}]
    } else {
        rect li [expr {$ring - 0.085}] [expr {$y - 0.2}] [expr {$strip + 0.085}] [expr {$y + 0.2}]
    }
}

proc draw {} {
    load sahla_stage2_parts -force

    set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 26 guard 1]
    set source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5 l 1 nf 26 guard 1]
    set miller [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 44 l 44 wmax 44 lmax 44]
    set nulling [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 12 nx 2]
    set detector [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 1 nf 1 guard 1]
    set pullup [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 4 nf 1 guard 1]
    set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 1]
    load sahla_stage2_parts

    # sinks, two rows in common centroid on y = 0, outp on A:
    #   ABBAABBAABBA
    #   BAABBAABBAAB
    set ringx 30.34
    pair_row $sink 0.0 2.785 2.0 2.29 ABBAABBAABBA $ringx
    pair_row $sink 0.0 -2.785 2.0 2.29 BAABBAABBAAB $ringx
    metal_ring -$ringx -5.57 $ringx 5.57
    metal_line -$ringx 0.0 $ringx 0.0

    # common-source devices, one interdigitated row in an n-well, outp on A
    set rowp 11.0
    set ringp 17.34
    pair_row $source 0.0 $rowp 2.5 1.29 ABBAABBAABBA $ringp
    metal_ring -$ringp [expr {$rowp - 3.33}] $ringp [expr {$rowp + 3.33}]

    # nbias on all four gate lines, brought to the left edge between the rows
    metal3_column -27.5 0.6 -5.335 5.335
    foreach y {2.785 -2.785} {
        band_via -27.5 $y 2.0 gateA
        band_via -27.5 $y 2.0 gateB
    }
    rect m3 -48.86 -0.3 -27.2 0.3
    via3_at -47.86 0.0

    # outp and outn, mirror images: drains of both rows up to the nulling resistors and out to
    # the right edge in metal4 under the capacitors
    metal3_column -6.0 0.6 -2.2 16.3
    band_via -6.0 2.785 2.0 drainA
    band_via -6.0 -2.785 2.0 drainA
    band_via -6.0 $rowp 2.5 drainA
    via3_at -6.0 16.0
    rect m4 -6.3 15.7 48.86 16.3
    metal3_column 6.0 0.6 -4.7 18.1
    band_via 6.0 2.785 2.0 drainB
    band_via 6.0 -2.785 2.0 drainB
    band_via 6.0 $rowp 2.5 drainB
    via3_at 6.0 17.8
    rect m4 0.645 17.5 48.86 18.1

    # nulling resistors side by side on the centre line, in the gap between the capacitors
    set resy 29.73
    place $nulling 0.0 $resy
    foreach {x net} {-0.945 outp 0.945 outn} {
        set low [expr {$resy - 7.0}]
        stack2 $x $low
        via3_at $x $low
        set y1 [expr {$net eq "outp" ? 15.7 : 17.5}]
        rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $low
        stack2 $x [expr {$resy + 6.9}]
    }
    rect m3 -3.1 [expr {$resy + 6.6}] -0.645 [expr {$resy + 7.2}]
    rect m3 0.645 [expr {$resy + 6.6}] 3.1 [expr {$resy + 7.2}]

    # miller capacitors, side by side; their bottom plates meet the resistors in metal3, their
    # top plates come down in metal4 to the first-stage lines
    set capy 43.2
    place $miller -25.93 $capy
    place $miller 25.93 $capy
    rect m4 -30.7 16.7 -30.1 21.6
    via3_at -30.4 17.0
    rect m4 30.1 18.7 30.7 21.6
    via3_at 30.4 19.0

    # stage1p: gate line A above the row, capacitor and clamp; stage1n: gate line B below it
    metal3_column -15.0 0.6 [expr {$rowp + 2.6}] 17.3
    band_via -15.0 $rowp 2.5 gateA
    rect m3 -30.7 16.7 -14.7 17.3
    metal3_column -12.5 0.6 [expr {$rowp - 3.1}] 19.3
    band_via -12.5 $rowp 2.5 gateB
    rect m3 -48.86 18.7 30.7 19.3
    via3_at -47.86 19.0

    # start-up clamp left of the row: detector M5, pull-up M6, clamps M7 and M8 with their
    # sources on the outer strips, tap rings joined to the sinks' ring in li
    set clampy 9.0
    place $detector -27.0 $clampy
    place $clamp -24.0 $clampy
    place $clamp -20.5 $clampy
    set pully 11.47
    place $pullup -38.0 $pully
    source_to_ring -27.645 -28.215 $clampy
    source_to_ring -24.395 -24.965 $clampy
    source_to_ring -20.105 -19.535 $clampy
    source_to_ring -40.145 -40.715 $pully
    foreach {x y} [list -27.0 [expr {$clampy - 1.285}] -24.0 [expr {$clampy - 1.785}] -20.5 [expr {$clampy - 1.785}]] {
        rect li [expr {$x - 0.2}] 5.5 [expr {$x + 0.2}] [expr {$y + 0.05}]
    }

    # clamp line in metal2: drains of M5 and M6, gates of M7 and M8
    rect m2 -36.055 10.15 -20.3 10.55
    foreach x {-24.0 -20.5} {
        via1 x [expr {$x - 0.13}] [expr {$clampy + 1.15}] [expr {$x + 0.13}] [expr {$clampy + 1.41}]
    }
    via1 y -26.485 [expr {$clampy - 0.37}] -26.225 [expr {$clampy + 0.37}]
    rect m2 -26.555 [expr {$clampy - 0.4}] -26.155 10.55
    via1 y -35.985 [expr {$pully - 0.37}] -35.725 [expr {$pully + 0.37}]
    rect m2 -36.055 10.15 -35.655 [expr {$pully + 0.4}]

    # cms on the detector's lower gate contact, vbg on the pull-up's
    via1 x -27.13 [expr {$clampy - 0.91}] -26.87 [expr {$clampy - 0.65}]
    rect m2 -27.3 6.7 -26.7 [expr {$clampy - 0.62}]
    rect m3 -48.86 6.7 -26.7 7.3
    rect via2 -27.2 6.8 -26.8 7.2
    via3_at -47.86 7.0
    via1 x -38.13 [expr {$pully - 0.94}] -37.87 [expr {$pully - 0.68}]
    rect m2 -38.3 10.35 -37.7 [expr {$pully - 0.65}]
    rect m3 -48.86 10.35 -37.7 10.95
    rect via2 -38.2 10.45 -37.8 10.85
    via3_at -47.86 10.65

    # clamp drains: M7 up to stage1p in metal3, M8 across to the gate line B in metal2
    via1 y -23.735 [expr {$clampy - 0.8}] -23.475 [expr {$clampy + 0.8}]
    stack2 -23.605 [expr {$clampy + 0.5}]
    metal3_column -23.605 0.6 [expr {$clampy + 0.2}] 17.3
    via1 y -21.025 [expr {$clampy - 0.8}] -20.765 [expr {$clampy + 0.8}]
    rect m2 -21.095 7.95 -20.695 [expr {$clampy + 0.83}]
    rect m2 -21.095 7.95 -16.96 8.35

    # pull-up's n-tap ring to vdd over the row's ring
    metal_line -40.715 [expr {$pully + 1.33}] -35.285 [expr {$pully + 1.33}]
    rect m2 -38.3 12.6 -17.14 13.0
    via1 x -38.13 12.67 -37.87 12.93
    via1 y -17.47 12.67 -17.21 12.93

    # supplies to the bottom edge
    via1 y -30.47 -4.33 -30.21 -4.07
    rect m2 -30.54 -4.5 -30.14 -3.9
    rect via2 -30.54 -4.4 -30.14 -4.0
    via3_at -30.34 -4.2
    rect m4 -30.64 -7.0 -28.64 -4.0
    via1 y 17.21 8.87 17.47 9.13
    rect m2 17.14 8.7 17.54 9.3
    rect via2 17.14 8.8 17.54 9.2
    via3_at 17.34 9.0
    rect m4 16.34 -7.0 18.34 9.3

    # port stubs, metal4 pads on the edges
    rect m4 -48.86 -1.0 -46.86 1.0
    rect m4 -48.86 6.0 -46.86 8.0
    rect m4 -48.86 9.65 -46.86 11.65
    rect m4 -48.86 18.0 -46.86 20.0
    rect m4 -48.86 42.2 -46.86 44.2
    rect m4 46.86 14.0 48.86 16.3
    rect m4 46.86 17.5 48.86 19.8

    set index 1
    foreach {name layer x1 y1 x2 y2} {
        vdd m4 16.34 -7.0 18.34 -5.0
        vss m4 -30.64 -7.0 -28.64 -5.0
        stage1p m4 -48.86 42.2 -46.86 44.2
        stage1n m4 -48.86 18.0 -46.86 20.0
        outp m4 46.86 14.0 48.86 16.0
        outn m4 46.86 17.5 48.86 19.5
        nbias m4 -48.86 -1.0 -46.86 1.0
        cms m4 -48.86 6.0 -46.86 8.0
        vbg m4 -48.86 9.65 -46.86 11.65
    } {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    flatten sahla_stage2
    load sahla_stage2
    select top cell
    puts "sahla_stage2 bounding box: [box values]"
    drc catchup
    puts "sahla_stage2 magic drc: [drc list count total]"
    gds write sahla_stage2.gds
}

if {[catch draw message]} {
    puts stderr "sahla_stage2: $message"
    exit 1
}
quit -noprompt
