source [file join [file dirname [info script]] primitives.tcl]

# drawn about the centre line of the nmos rows; ox and oy put the cell's lower-left corner on
# the origin
set ox 38.8
set oy 5.0

proc area {x1 y1 x2 y2} {
    box values [um [expr {$x1 + $::ox}]] [um [expr {$y1 + $::oy}]] \
        [um [expr {$x2 + $::ox}]] [um [expr {$y2 + $::oy}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# via1 on a metal1 line of either direction, with its metal2 pad
proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal3 column from y1 to y2, with a via2 at each y in down
proc column {x y1 y2 {down {}}} {
    rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    foreach y $down {
        via2_at $x $y
    }
}

proc hline {layer x1 x2 y {width 0.4}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc pin {name x1 y1 x2 y2 index} {
    area $x1 $y1 $x2 $y2
    paint m4
    label $name c m4
    port make $index
}

# n-tap ring drawn on its centre lines by the kit's own ring procedure, with metal1 over it
proc well_ring {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::guard_ring_draw nsc nsd
    metal_ring $x1 $y1 $x2 $y2
}

# One row: a kit device of one finger size with its tap ring, wired by hand as units of two
# fingers with a shared drain. With dummies, the end fingers are dummies gated to the ring
# (unit u: fingers 2u+1 and 2u+2, drain strip 2u+2); without, unit u is fingers 2u and 2u+1 with
# drain strip 2u+1. Inside the row, metal2 bands from the top hold the nets in bands; the source
# band is named by source. Each letter of pattern is one unit, and devices gives the letter's
# drain net and gate side. Gate lines run in metal2 above and below the row; the band and line
# places go to the array bands(row,net).
proc row {name cell x y half pitch pattern bands source devices kind dummy} {
    place $cell $x $y
    set units [string length $pattern]
    set nf [expr {2 * $units + ($dummy ? 2 : 0)}]
    set strip0 [expr {$x - $nf * $pitch / 2.0}]
    set gate0 [expr {$strip0 + $pitch / 2.0}]
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half}]
    set ringy [expr {$half + ($kind eq "n" ? 0.785 : 0.83)}]
    set pad [expr {$kind eq "n" ? 0.15 : 0.19}]
    set left [expr {$strip0 - 0.57}]
    set right [expr {$strip0 + $nf * $pitch + 0.57}]
    set ::ring($name) [list $left [expr {$y - $ringy}] $right [expr {$y + $ringy}]]

    # bands
    set n [llength $bands]
    set height [expr {($half * 2 - 0.3 - ($n - 1) * 0.3) / $n}]
    set hi [expr {$top - 0.15}]
    foreach net $bands {
        set lo [expr {$hi - $height}]
        set ::bands($name,$net) [list $lo $hi]
        rect m2 [expr {$strip0 - 0.2}] $lo [expr {$strip0 + $nf * $pitch + 0.2}] $hi
        set hi [expr {$lo - 0.3}]
    }

    # sources
    for {set k 0} {$k <= $nf} {incr k} {
        if {$dummy} {
            set is [expr {$k == 0 || $k == $nf || $k % 2 == 1}]
        } else {
            set is [expr {$k % 2 == 0}]
        }
        if {$is} {
            set strip [expr {$strip0 + $k * $pitch}]
            lassign $::bands($name,$source) lo hi
            via1 y [expr {$strip - 0.13}] [expr {$lo + 0.1}] [expr {$strip + 0.13}] [expr {$hi - 0.1}]
        }
    }

    # units
    set sides {}
    for {set u 0} {$u < $units} {incr u} {
        lassign [dict get $devices [string index $pattern $u]] drain side
        lappend sides $side
        set d [expr {$dummy ? 2 * $u + 2 : 2 * $u + 1}]
        set strip [expr {$strip0 + $d * $pitch}]
        lassign $::bands($name,$drain) lo hi
        via1 y [expr {$strip - 0.13}] [expr {$lo + 0.1}] [expr {$strip + 0.13}] [expr {$hi - 0.1}]
        foreach j [list [expr {$d - 1}] $d] {
            set gate [expr {$gate0 + $j * $pitch}]
            if {$side eq "top"} {
                via1 x [expr {$gate - 0.3}] [expr {$top + $pad}] [expr {$gate + 0.3}] [expr {$top + $pad + 0.26}]
            } else {
                via1 x [expr {$gate - 0.3}] [expr {$bottom - $pad - 0.26}] [expr {$gate + 0.3}] [expr {$bottom - $pad}]
            }
        }
    }

    # gate lines, short of the dummies
    set first [expr {$gate0 + ($dummy ? 1 : 0) * $pitch - 0.4}]
    set last [expr {$gate0 + ($nf - 1 - ($dummy ? 1 : 0)) * $pitch + 0.4}]
    if {"top" in $sides} {
        rect m2 $first [expr {$top + 0.15}] $last [expr {$top + 0.55}]
        set ::bands($name,top) [list [expr {$top + 0.15}] [expr {$top + 0.55}]]
    }
    if {"bottom" in $sides} {
        rect m2 $first [expr {$bottom - 0.55}] $last [expr {$bottom - 0.15}]
        set ::bands($name,bottom) [list [expr {$bottom - 0.55}] [expr {$bottom - 0.15}]]
    }

    # dummy gates by li to the ring
    if {$dummy} {
        foreach j [list 0 [expr {$nf - 1}]] {
            set gate [expr {$gate0 + $j * $pitch}]
            rect li [expr {$gate - 0.2}] [expr {$top + 0.19}] [expr {$gate + 0.2}] [expr {$y + $ringy - 0.035}]
            rect li [expr {$gate - 0.2}] [expr {$y - $ringy + 0.035}] [expr {$gate + 0.2}] [expr {$bottom - 0.19}]
        }
    }

    metal_ring $left [expr {$y - $ringy}] $right [expr {$y + $ringy}]
}

# centre of a band or gate line
proc mid {name net} {
    lassign $::bands($name,$net) lo hi
    return [expr {($lo + $hi) / 2}]
}

# source band of a row on vss, joined to both sides of its ring
proc sources_to_ring {name net} {
    lassign $::ring($name) left bottom right top
    lassign $::bands($name,$net) lo hi
    rect m2 [expr {$left - 0.2}] $lo [expr {$right + 0.2}] $hi
    foreach x [list $left $right] {
        via1 x [expr {$x - 0.13}] [expr {$lo + 0.1}] [expr {$x + 0.13}] [expr {$hi - 0.1}]
    }
}

# extend a band or line sideways to x
proc extend {name net x} {
    lassign $::bands($name,$net) lo hi
    lassign $::ring($name) left bottom right top
    set centre [expr {($left + $right) / 2}]
    rect m2 [expr {min($x, $centre)}] $lo [expr {max($x, $centre)}] $hi
}

# One feed mirror device: a single 8/8 finger in its n-tap ring on vdd, source on the left
# strip bridged to the ring in metal1, drain strap in metal2 on the right strip, gate pad taken
# up below into the row's gate line.
proc feed_device {cell cx cy} {
    place $cell $cx $cy
    metal_ring [expr {$cx - 4.715}] [expr {$cy - 4.83}] [expr {$cx + 4.715}] [expr {$cy + 4.83}]
    rect m1 [expr {$cx - 4.715}] [expr {$cy - 0.3}] [expr {$cx - 4.145}] [expr {$cy + 0.3}]
    set d [expr {$cx + 4.145}]
    via1 y [expr {$d - 0.13}] [expr {$cy - 3.7}] [expr {$d + 0.13}] [expr {$cy + 3.7}]
    rect m2 [expr {$d - 0.2}] [expr {$cy - 3.8}] [expr {$d + 0.2}] [expr {$cy + 3.8}]
    foreach x [list [expr {$cx - 2.5}] $cx [expr {$cx + 2.5}]] {
        via1 x [expr {$x - 0.3}] [expr {$cy - 4.45}] [expr {$x + 0.3}] [expr {$cy - 4.19}]
    }
}

proc draw {} {
    load sahla_bias_parts -force

    set tail [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 5 l 1 nf 52 guard 1]
    set error [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 22 guard 1]
    set reference [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 18 guard 1]
    set replica [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 1 nf 8 guard 1]
    set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 6 l 1 nf 4 guard 1]
    set feed [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 8 nf 1 guard 1]
    set diode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5.5 l 0.7 nf 5 guard 1]
    set strings [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 11.5 nx 52 snake 0 guard 0]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
    load sahla_bias_parts

    # nmos rows, each in a substrate ring on vss that shares its sides with the next:
    # reference mirror, error tail with its replica unit, ota tail with its replica unit
    row ref $reference 0.0 0.0 2.0 2.29 ABCDDCBA {ibias vbg vss well feed} vss \
        {A {ibias top} B {vbg bottom} C {well bottom} D {feed bottom}} n 1
    row err $error 0.0 5.57 2.0 2.29 AABAAAABAA {etail vss ereplica} vss \
        {A {etail top} B {ereplica top}} n 1
    row ota $tail 0.0 11.64 2.5 1.29 AABAAAABAAAABAAAABAAAABAA {tail vss replica} vss \
        {A {tail top} B {replica top}} n 1
    foreach name {ref err ota} {
        sources_to_ring $name vss
    }

    # M1 is a diode: its gate line joins its drain band at the left end
    lassign $::bands(ref,ibias) lo hi
    rect m2 -17.575 $lo -17.175 [lindex $::bands(ref,top) 1]

    # error replica input M14 in a substrate ring, joined to the ota ring in metal1
    row m14 $replica -26.8 22.0 2.0 1.29 AAAA {etailgate ereplica} ereplica \
        {A {etailgate top}} n 0
    rect m1 -27.2 14.9 -26.8 19.3

    # ota replica inputs M11 (A, inp) and M12 (B, inn) on body: an isolated p-well on a deep
    # n-well, ringed by an n-well on vdd that overlaps the deep n-well by 1.03 inside and 0.4
    # outside (nwell.5a); other n-wells keep 4.5 um from the deep n-well (nwell.7)
    set px -15.0
    set py 22.5
    row pair $pair $px $py 3.0 1.29 AB {tailgate replica} replica \
        {A {tailgate top} B {tailgate bottom}} n 0
    rect dnwell [expr {$px - 4.445}] [expr {$py - 5.08}] [expr {$px + 4.445}] [expr {$py + 5.08}]
    rect nwell [expr {$px - 4.845}] [expr {$py - 5.48}] [expr {$px + 4.845}] [expr {$py - 4.05}]
    rect nwell [expr {$px - 4.845}] [expr {$py + 4.05}] [expr {$px + 4.845}] [expr {$py + 5.48}]
    rect nwell [expr {$px - 4.845}] [expr {$py - 4.05}] [expr {$px - 3.415}] [expr {$py + 4.05}]
    rect nwell [expr {$px + 3.415}] [expr {$py - 4.05}] [expr {$px + 4.845}] [expr {$py + 4.05}]
    well_ring [expr {$px - 4.13}] [expr {$py - 4.765}] [expr {$px + 4.13}] [expr {$py + 4.765}]

    # vbg replica M6 in its own n-well on well: five fingers, sources (even strips) on vdd in the
    # lower band, drains (odd strips) on vbg in the upper band, gates joined to the drains
    set mx -2.0
    set my 22.0
    place $diode $mx $my
    set strip0 [expr {$mx - 2.475}]
    rect m2 [expr {$strip0 - 0.2}] [expr {$my + 0.15}] [expr {$strip0 + 4.95 + 0.2}] [expr {$my + 2.6}]
    rect m2 [expr {$strip0 - 0.2}] [expr {$my - 2.6}] [expr {$strip0 + 4.95 + 0.2}] [expr {$my - 0.15}]
    for {set k 0} {$k <= 5} {incr k} {
        set strip [expr {$strip0 + $k * 0.99}]
        if {$k % 2 == 1} {
            via1 y [expr {$strip - 0.13}] [expr {$my + 0.25}] [expr {$strip + 0.13}] [expr {$my + 2.5}]
        } else {
            via1 y [expr {$strip - 0.13}] [expr {$my - 2.5}] [expr {$strip + 0.13}] [expr {$my - 0.25}]
        }
    }
    for {set j 0} {$j < 5} {incr j} {
        set gate [expr {$strip0 + 0.495 + $j * 0.99}]
        via1 x [expr {$gate - 0.2}] [expr {$my + 2.94}] [expr {$gate + 0.2}] [expr {$my + 3.2}]
    }
    rect m2 [expr {$strip0 + 0.1}] [expr {$my + 2.9}] [expr {$strip0 + 5.25}] [expr {$my + 3.3}]
    rect m2 [expr {$strip0 + 4.85}] [expr {$my + 0.15}] [expr {$strip0 + 5.25}] [expr {$my + 3.3}]
    metal_ring [expr {$mx - 3.045}] [expr {$my - 3.58}] [expr {$mx + 3.045}] [expr {$my + 3.58}]

    # pmos feed mirror, one 8/8 finger of each device a unit, in common centroid on vdd:
    #   M8  M9  M10
    #   M10 M9  M8
    set xs {8.0 17.43 26.86}
    set lower 21.83
    set upper 31.49
    foreach cx $xs {
        feed_device $feed $cx $lower
        feed_device $feed $cx $upper
    }
    rect nwell 3.02 16.735 31.84 36.585
    # gate lines on feed, each joined to the drain strap of that row's M8
    rect m2 4.0 [expr {$lower - 4.6}] 31.2 [expr {$lower - 4.1}]
    rect m2 4.0 [expr {$upper - 4.6}] 30.8 [expr {$upper - 4.1}]
    rect m2 30.805 [expr {$lower - 4.6}] 31.205 [expr {$lower - 3.8}]
    rect m2 11.945 [expr {$upper - 4.6}] 12.345 [expr {$upper - 3.8}]

    # resistor strings: 52 segments of 11.5 um in one row, joined in series by metal1 at
    # alternate ends; R1 segments 0-7, R2 8-11, R3 12-39, R4 40-51, every chain's ends below
    set rx -36.5
    set yb 37.0
    place $strings [expr {$rx + 25.5 * 0.83}] [expr {$yb + 7.83}]
    foreach {first count} {0 8 8 4 12 28 40 12} {
        for {set i 0} {$i < $count - 1} {incr i} {
            set k [expr {$first + $i}]
            set x1 [expr {$rx + $k * 0.83 - 0.125}]
            set x2 [expr {$rx + ($k + 1) * 0.83 + 0.125}]
            if {$i % 2 == 0} {
                rect m1 $x1 [expr {$yb + 15.2}] $x2 [expr {$yb + 15.63}]
            } else {
                rect m1 $x1 [expr {$yb + 1.6}] $x2 [expr {$yb + 2.03}]
            }
        }
    }
    # vdd between R2 and R3, body between R3 and R4
    foreach k {11 39} {
        rect m1 [expr {$rx + $k * 0.83 - 0.125}] [expr {$yb + 1.6}] [expr {$rx + ($k + 1) * 0.83 + 0.125}] [expr {$yb + 2.03}]
    }

    # capacitors above the strings: C1 on nbias, C12 on body (both over vss), C2 on vbg over vdd
    set cy [expr {$yb + 10.5}]
    place $cap -20.0 $cy
    place $cap -2.1 $cy
    place $cap 17.3 $cy
    # one bottom plate under C1 and C12, both on vss
    rect m3 -11.3 [expr {$cy - 8.2}] -10.8 [expr {$cy + 8.2}]

    # wiring, by net
    set vssx -37.8
    set ibiasx -36.5
    set nbiasx -35.2
    set wellx -33.18
    set pads 34.6

    # vss: a column on the left from its pad up to the strings' end and the caps, joined to the
    # ota ring by the ota source band
    extend ota vss [expr {$vssx - 0.3}]
    column $vssx -4.0 [expr {$yb - 0.4}] [list [mid ota vss]]
    via3_at $vssx -4.0
    via3_at $vssx [expr {$yb - 0.4}]
    set x [expr {$rx + 51 * 0.83}]
    via1 y [expr {$x - 0.13}] [expr {$yb + 0.17}] [expr {$x + 0.13}] [expr {$yb + 0.43}]
    via2_at $x [expr {$yb + 0.3}]
    via3_at $x [expr {$yb - 0.4}]
    hline m4 $vssx $x [expr {$yb - 0.4}]
    column $x [expr {$yb - 0.4}] [expr {$cy - 8.0}]

    # ibias: left pad, strings' first segment, M1's drain band
    extend ref ibias [expr {$ibiasx - 0.3}]
    column $ibiasx [mid ref ibias] [expr {$yb + 0.3}] [list [mid ref ibias] [expr {$yb + 0.3}]]
    via1 y [expr {$rx - 0.13}] [expr {$yb + 0.17}] [expr {$rx + 0.13}] [expr {$yb + 0.43}]
    via3_at $ibiasx 5.0

    # nbias: strings' segment 7, C1's top plate, the gates of M4, M5, M7, right pad
    extend ref bottom [expr {$nbiasx - 0.3}]
    extend ref bottom [expr {$pads + 0.25}]
    set x [expr {$rx + 7 * 0.83}]
    via1 y [expr {$x - 0.13}] [expr {$yb + 0.17}] [expr {$x + 0.13}] [expr {$yb + 0.43}]
    hline m2 [expr {$nbiasx - 0.25}] [expr {$x + 0.2}] [expr {$yb + 0.3}]
    column $nbiasx [mid ref bottom] [expr {$cy - 0.5}] [list [mid ref bottom] [expr {$yb + 0.3}]]
    via3_at $nbiasx [expr {$cy - 0.5}]
    hline m4 [expr {$nbiasx - 0.3}] -28.4 [expr {$cy - 0.5}] 0.6
    via2_at $pads [mid ref bottom]
    via3_at $pads [mid ref bottom]

    # well: strings' segment 8, M5's drain band, M6's ring
    extend ref well [expr {$wellx - 0.3}]
    set x [expr {$rx + 8 * 0.83}]
    via1 y [expr {$x - 0.13}] [expr {$yb + 0.97}] [expr {$x + 0.13}] [expr {$yb + 1.23}]
    hline m2 [expr {$wellx - 0.25}] [expr {$x + 0.2}] [expr {$yb + 1.1}]
    column $wellx [mid ref well] [expr {$yb + 1.1}] [list [mid ref well] [expr {$yb + 1.1}]]
    via3_at $wellx 29.5
    hline m4 $wellx [expr {$mx - 3.6}] 29.5
    via1_at [expr {$mx - 3.045}] $my
    rect m2 [expr {$mx - 3.85}] [expr {$my - 0.2}] [expr {$mx - 3.045}] [expr {$my + 0.2}]
    column [expr {$mx - 3.6}] $my 29.5 [list $my]
    via3_at [expr {$mx - 3.6}] 29.5

    # vdd: left pad and a metal4 line to the strings (between R2 and R3), M6's sources, the
    # isolated well's ring, the feed mirror's rings and C2's bottom plate
    hline m4 -38.8 20.0 34.5
    set x [expr {$rx + 12 * 0.83}]
    via1 y [expr {$x - 0.13}] [expr {$yb + 0.17}] [expr {$x + 0.13}] [expr {$yb + 0.43}]
    column $x 34.5 [expr {$yb + 0.3}] [list [expr {$yb + 0.3}]]
    via3_at $x 34.5
    column [expr {$mx - 1.0}] [expr {$my - 1.4}] 34.5 [list [expr {$my - 1.4}]]
    via3_at [expr {$mx - 1.0}] 34.5
    set x -11.5
    via1_at $x [expr {$py + 4.765}]
    column $x [expr {$py + 4.765}] 34.5 [list [expr {$py + 4.765}]]
    via3_at $x 34.5
    via1_at 4.0 36.32
    column 4.0 34.5 36.32 [list 36.32]
    via3_at 4.0 34.5
    column 20.0 34.5 [expr {$cy - 8.0}]
    via3_at 20.0 34.5

    # vbg: M4's drain band, M6's drains, C2's top plate, right pad
    extend ref vbg [expr {$pads + 0.25}]
    column $mx [mid ref vbg] [expr {$my + 1.4}] [list [mid ref vbg] [expr {$my + 1.4}]]
    column 33.0 [mid ref vbg] [expr {$cy + 9.0}] [list [mid ref vbg]]
    via3_at 33.0 [expr {$cy + 9.0}]
    rect m4 12.0 [expr {$cy + 7.7}] 13.0 [expr {$cy + 9.3}]
    hline m4 12.0 33.3 [expr {$cy + 9.0}] 0.6
    via2_at $pads [mid ref vbg]
    via3_at $pads [mid ref vbg]

    # feed: M7's drain band and the feed mirror's gate lines
    column 8.0 [mid ref feed] [expr {$upper - 4.4}] [list [mid ref feed] [expr {$lower - 4.4}] [expr {$upper - 4.4}]]

    # tailgate: M9's drains, the ota row's gate line, the replica inputs' drains
    column 21.575 [mid ota top] $upper [list [mid ota top] $lower $upper]
    column -17.0 [mid ota top] [mid pair tailgate] [list [mid ota top] [mid pair tailgate]]

    # etailgate: M10's drains, the error row's gate line, M14's drains
    column 12.145 [mid err top] $lower [list [mid err top] $lower]
    via3_at 12.145 16.3
    hline m4 12.145 31.005 16.3
    column 31.005 16.3 $upper [list $upper]
    via3_at 31.005 16.3
    column -21.8 [mid err top] [mid m14 etailgate] [list [mid err top] [mid m14 etailgate]]

    # replica and ereplica
    column -13.0 [mid ota replica] [mid pair replica] [list [mid ota replica] [mid pair replica]]
    column -24.0 [mid err ereplica] [mid m14 ereplica] [list [mid err ereplica] [mid m14 ereplica]]

    # tail and etail to their pads
    extend ota tail [expr {$pads + 0.25}]
    via2_at $pads [mid ota tail]
    via3_at $pads [mid ota tail]
    extend err etail [expr {$pads + 0.25}]
    via2_at $pads [mid err etail]
    via3_at $pads [mid err etail]

    # inputs to their pads in metal4
    column -29.0 [mid m14 top] 27.0 [list [mid m14 top]]
    via3_at -29.0 27.0
    hline m4 -29.0 $pads 27.0
    column -14.0 [mid pair top] 24.0 [list [mid pair top]]
    via3_at -14.0 24.0
    hline m4 -14.0 $pads 24.0
    column -14.0 [mid pair bottom] 21.0 [list [mid pair bottom]]
    via3_at -14.0 21.0
    hline m4 -14.0 $pads 21.0

    # body: the isolated well's p-tap ring, strings between R3 and R4, C12's top plate, right pad
    set x [expr {$px - 3.9}]
    via1_at [expr {$px - 3.15}] [expr {$py + 3.0}]
    rect m2 [expr {$x - 0.25}] [expr {$py + 2.8}] [expr {$px - 3.15}] [expr {$py + 3.2}]
    column $x 18.0 [expr {$py + 3.0}] [list [expr {$py + 3.0}]]
    via3_at $x 18.0
    hline m4 $x $pads 18.0
    set x [expr {$rx + 40 * 0.83}]
    via1 y [expr {$x - 0.13}] [expr {$yb + 0.17}] [expr {$x + 0.13}] [expr {$yb + 0.43}]
    hline m2 -7.75 [expr {$x + 0.2}] [expr {$yb + 0.3}]
    # metal3 keeps 1.2 um from the capacitors' bottom plates (capm.2b)
    column -7.5 18.0 [expr {$yb + 0.7}] [list [expr {$yb + 0.3}]]
    via3_at -7.5 18.0
    via3_at -7.5 [expr {$yb + 0.7}]
    rect m4 -7.8 [expr {$yb + 0.4}] -7.2 [expr {$cy - 7.0}]

    # ports, in the schematic's order
    set index 1
    foreach {name x1 y1 x2 y2} [list \
        vdd -38.8 33.0 -36.8 35.0 \
        vss -38.8 -5.0 -36.8 -3.0 \
        ibias -38.8 4.0 -36.2 6.0 \
        tail 34.3 12.3 37.0 14.3 \
        etail 34.3 [expr {[mid err etail] - 1.0}] 37.0 [expr {[mid err etail] + 1.0}] \
        nbias 34.3 [expr {[mid ref bottom] - 1.0}] 37.0 [expr {[mid ref bottom] + 1.0}] \
        vbg 34.3 [expr {[mid ref vbg] - 1.0}] 37.0 [expr {[mid ref vbg] + 1.0}] \
        inp 34.3 23.0 37.0 25.0 \
        inn 34.3 20.0 37.0 22.0 \
        reference 34.3 26.0 37.0 28.0 \
        body 34.3 17.0 37.0 19.0] {
        pin $name $x1 $y1 $x2 $y2 $index
        incr index
    }

    # contacts of abutting and overlapping rings are cut once, from the merged layers, to keep
    # their spacing
    flatten sahla_bias
    load sahla_bias
    select top cell
    puts "sahla_bias bounding box: [box values]"
    gds write sahla_bias.gds
}

if {[catch draw message]} {
    puts stderr "sahla_bias: $message"
    exit 1
}
quit -noprompt
