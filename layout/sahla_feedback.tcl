source [file join [file dirname [info script]] primitives.tcl]

# tap stripe on a centre line, drawn as one side of the kit's ring, with metal1 over it
proc tap_line {ctype dtype x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect li $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
        rect $ctype [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect $dtype $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
    } else {
        rect li [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
        rect $ctype [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect $dtype [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
    }
    metal_line $x1 $y1 $x2 $y2
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a narrow metal1 strip or pad, metal1 and metal2 carried 0.085 past it along one axis
proc via1_pad {axis x y} {
    if {$axis eq "x"} {
        set dx 0.215
        set dy 0.13
    } else {
        set dx 0.13
        set dy 0.215
    }
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    via1_at $x $y
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc metal3_column {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# The string: 67 units of 5.73 x 20.07 um in two rows, each with a dummy at both ends; the lower
# row holds 34 units, the upper row 33, offset by half a pitch so both share a centre. Each
# segment's units are spread symmetrically about that centre (R2b in the lower row to within half
# a pitch). The string runs through the rows in eight runs, each in one row and monotonic in x:
# a unit entered at one head leaves at the other, and a run changes rows only between the upper
# row's bottom heads and the lower row's top heads, which share the middle channel.
set pitch 6.21
set x0 9.0
set slots(1,R1) {5 16 27}
set slots(1,R2A) {2 8 24 30}
set slots(1,R2B) {4 12 20 28}
set slots(2,R1) {3 11 22 30}
set slots(2,R2A) {8 25}
set slots(2,R2B) {6 14 16 19 27}
set runs {{1 R1 up} {2 R1 up} {2 R2A down} {1 R2A up} {1 R2B down} {2 R2B up} {2 R3 down} {1 R3 up}}

proc slot_x {row k} {
    global pitch x0
    if {$row == 1} {
        return [expr {$x0 + ($k + 1) * $pitch}]
    }
    return [expr {$x0 + ($k + 0.5) * $pitch}]
}

# the string's chain: one list entry a unit, {segment row slot}
proc chain {} {
    global slots runs
    foreach row {1 2} count {33 34} {
        set used [concat $slots($row,R1) $slots($row,R2A) $slots($row,R2B)]
        set slots($row,R3) {}
        for {set k 0} {$k < $count} {incr k} {
            if {[lsearch $used $k] < 0} {
                lappend slots($row,R3) $k
            }
        }
    }
    set units {}
    foreach run $runs {
        lassign $run row segment direction
        set order [lsort -integer $slots($row,$segment)]
        if {$direction eq "down"} {
            set order [lsort -integer -decreasing $order]
        }
        foreach k $order {
            lappend units [list $segment $row $k]
        }
    }
    return $units
}

# joints between successive units: {net channel low high stubs}, each stub {x row head}; the head
# is the side of the unit (top or bottom), the channel T above the upper row, M between, B below
proc joints {units xend} {
    set channel(1,top) T
    set channel(1,bottom) M
    set channel(2,top) M
    set channel(2,bottom) B
    set taps(R1,R2A) tapa
    set taps(R2A,R2B) tapc
    set taps(R2B,R3) tapb
    set list {}
    set enter top
    set previous {}
    set index 0
    foreach unit $units {
        lassign $unit segment row k
        if {$previous ne ""} {
            lassign $previous psegment prow pk pexit
            if {$prow == $row} {
                set enter $pexit
            } elseif {$row == 2} {
                set enter top
            } else {
                set enter bottom
            }
            if {$channel($prow,$pexit) ne $channel($row,$enter)} {
                error "unit $unit cannot be reached from $previous"
            }
            set net n$index
            set xa [slot_x $prow $pk]
            set xb [slot_x $row $k]
            set low [expr {min($xa, $xb)}]
            set high [expr {max($xa, $xb)}]
            if {[info exists taps($psegment,$segment)]} {
                set net $taps($psegment,$segment)
                set high $xend
            }
            lappend list [list $net $channel($row,$enter) $low $high \
                [list [list $xa $prow $pexit] [list $xb $row $enter]]]
        }
        set exit [expr {$enter eq "top" ? "bottom" : "top"}]
        set previous [list $segment $row $k $exit]
        incr index
    }
    # the last unit leaves into the middle channel towards vout; vin enters the first from the left
    lassign $previous segment row k exit
    set x [slot_x $row $k]
    lappend list [list vout $channel($row,$exit) $x $xend [list [list $x $row $exit]]]
    lassign [lindex $units 0] segment row k
    set x [slot_x $row $k]
    lappend list [list vin T 1.0 $x [list [list $x $row top]]]
    return $list
}

# tracks by channel, first free from the bottom of each channel, a joint's ends kept 1 um apart
proc tracks {list} {
    set result {}
    foreach name {T M B} {
        set used {}
        set entries {}
        foreach joint $list {
            if {[lindex $joint 1] eq $name} {
                lappend entries $joint
            }
        }
        set entries [lsort -real -index 2 $entries]
        foreach joint $entries {
            lassign $joint net channel low high
            set track 0
            while {$track < [llength $used] && [lindex $used $track] > $low - 1.0} {
                incr track
            }
            if {$track < [llength $used]} {
                lset used $track $high
            } else {
                lappend used $high
            }
            lappend result [concat $joint $track]
        }
        set count($name) [llength $used]
    }
    return [list $result $count(T) $count(M) $count(B)]
}

# metal1 from a unit's head down or up to its track, and the via onto it
proc stub {x yc head y} {
    if {$head eq "top"} {
        rect m1 [expr {$x - 0.25}] [expr {$yc + 11.5}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    } else {
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$yc - 11.5}]
    }
    via1_at $x $y
}

proc draw {} {
    global pitch x0
    load sahla_feedback_parts -force

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 20.07 guard 0]
    set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0]
    set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 guard 0]
    set lead3 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10.1 l 10.1]
    set lead9 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.1 l 7.1]
    load sahla_feedback_parts

    # floorplan: the string's rows at the left, a tap stripe, then the switches and the lead
    # capacitors; tap nets and vout leave the string along its channels to the right
    set xv [expr {$x0 + 34.5 * $pitch + 3.065 + 2.0}]
    set xs [expr {$xv + 1.5}]
    set width [expr {$xs + 32.1}]
    set xend [expr {$xs + 18.0}]

    set units [chain]
    lassign [tracks [joints $units $xend]] list countT countM countB

    # heights: tracks 0.8 um apart, rows centred at yc2 and yc1
    set yb0 2.0
    set yc2 17.5
    set ym0 30.6
    set yc1 [expr {$ym0 + 0.8 * ($countM - 1) + 0.2 + 0.6 + 12.315}]
    set yt0 [expr {$yc1 + 12.315 + 0.8}]
    set ytop [expr {$yt0 + 0.8 * ($countT - 1) + 1.4}]
    set base(T) $yt0
    set base(M) $ym0
    set base(B) $yb0
    set centre(1) $yc1
    set centre(2) $yc2

    # units and dummies, the dummies' heads on vss
    for {set k -1} {$k <= 33} {incr k} {
        place $unit [slot_x 1 $k] $yc1
    }
    for {set k -1} {$k <= 34} {incr k} {
        place $unit [slot_x 2 $k] $yc2
    }
    foreach {row k x} [list 1 -1 0.6 2 -1 0.6 1 33 $xv 2 34 $xv] {
        set xd [slot_x $row $k]
        foreach sign {1 -1} {
            set y1 [expr {$centre($row) + $sign * 10.5}]
            set y2 [expr {$centre($row) + $sign * 11.5}]
            rect m1 [expr {min($x, $xd)}] [expr {min($y1, $y2)}] [expr {max($x, $xd)}] [expr {max($y1, $y2)}]
        }
    }

    # joints along their tracks
    foreach joint $list {
        lassign $joint net name low high stubs track
        set y [expr {$base($name) + 0.8 * $track}]
        set level($net) $y
        rect m2 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
        foreach end $stubs {
            lassign $end x row head
            stub $x $centre($row) $head $y
        }
    }
    puts "tracks: T $countT, M $countM, B $countB"

    # substrate ring on vss around the cell, a stripe between the string and the switches, and
    # one below the switches
    box values [um 0.6] [um 0.6] [um [expr {$width - 0.6}]] [um $ytop]
    sky130::guard_ring_draw psc psd
    metal_ring 0.6 0.6 [expr {$width - 0.6}] $ytop
    tap_line psc psd $xv 0.6 $xv $ytop
    tap_line psc psd $xv 8.0 [expr {$width - 0.6}] 8.0

    # tap switches, one column of nfet over pfet a tap: tap side on the left strips, the tap node
    # on the right strips, gates from the lower pads; metal3 columns at the tap net (x - 1.2), the
    # nfet gate (x) and the pfet gate (x + 1.2)
    set yn 13.0
    set yp 23.0
    rect nwell [expr {$xs + 1.0}] 19.8 [expr {$xs + 12.4}] 28.3
    tap_line nsc nsd [expr {$xs + 1.4}] 27.8 [expr {$xs + 11.6}] 27.8
    foreach {offset gate gateb tapnet top} [list 2.0 g8 g8b tapa 0 6.0 g4 g4b tapc 38.5 10.0 g2 g2b tapb 52.0] {
        set x [expr {$xs + $offset}]
        place $nfet $x $yn
        place $pfet $x $yp
        set tapcolumn [expr {$x - 1.2}]
        # strip centres: 0.22 from the gate in the nfet, 0.32 in the pfet
        foreach y [list $yn $yp] strip {0.22 0.32} {
            via1_pad y [expr {$x - $strip}] [expr {$y + 1.2}]
            rect m2 [expr {$tapcolumn - 0.2}] [expr {$y + 1.05}] [expr {$x - $strip}] [expr {$y + 1.35}]
            via2_at $tapcolumn [expr {$y + 1.2}]
            via1_pad y [expr {$x + $strip}] [expr {$y - 1.2}]
        }
        set y1 [expr {min($yn + 1.2, $level($tapnet))}]
        set y2 [expr {max($yp + 1.2, $level($tapnet), $top)}]
        metal3_column $tapcolumn $y1 $y2
        via2_at $tapcolumn $level($tapnet)
        # gate pads: the lower ones carry the gates, the upper ones are filled out to the
        # least metal1 area
        set start($gate) [expr {$yn - 2.275}]
        set column($gate) $x
        via1_pad x $x $start($gate)
        via2_at $x $start($gate)
        rect m1 [expr {$x - 0.215}] [expr {$yn + 2.145}] [expr {$x + 0.215}] [expr {$yn + 2.405}]
        set start($gateb) [expr {$yp - 2.32}]
        set column($gateb) [expr {$x + 1.2}]
        via1_pad x $x $start($gateb)
        rect m2 [expr {$x - 0.215}] [expr {$start($gateb) - 0.15}] [expr {$x + 1.4}] [expr {$start($gateb) + 0.15}]
        via2_at [expr {$x + 1.2}] $start($gateb)
        rect m1 [expr {$x - 0.215}] [expr {$yp + 2.19}] [expr {$x + 0.215}] [expr {$yp + 2.45}]
    }

    # the tap node: a metal2 bar over the right strips of each row, joined at the right
    set column(tap) [expr {$xs + 12.6}]
    set start(tap) [expr {$yp - 1.2}]
    foreach y [list $yn $yp] {
        rect m2 [expr {$xs + 2.09}] [expr {$y - 1.4}] [expr {$column(tap) + 0.2}] [expr {$y - 1.0}]
        via2_at $column(tap) [expr {$y - 1.2}]
    }

    # vdd from the well's tap stripe
    set column(vdd) [expr {$xs + 13.8}]
    set start(vdd) 27.8
    rect m1 [expr {$xs + 11.5}] 27.65 [expr {$column(vdd) + 0.2}] 27.95
    via1_at $column(vdd) 27.8
    via2_at $column(vdd) 27.8

    # lead capacitors beside the switches, top plates on tapc and tapb; the bottom plates, on
    # vout, are reached through the kit's metal4 strips at their right (metal3 near the MIM edge
    # counts as unrelated)
    place $lead9 [expr {$xs + 23.5}] 38.5
    place $lead3 [expr {$xs + 24.0}] 52.0
    set vout [expr {$xs + 16.9}]
    metal3_column $vout 27.2 $level(vout)
    via2_at $vout $level(vout)
    via3_at $vout 27.2
    rect m4 [expr {$vout - 0.2}] 26.9 $width 27.5
    rect m4 [expr {$xs + 29.5}] 26.9 [expr {$xs + 30.2}] 47.5
    rect m4 [expr {$xs + 27.5}] 39.7 [expr {$xs + 29.95}] 40.3
    via3_at [expr {$xs + 4.8}] 38.5
    rect m4 [expr {$xs + 4.6}] 38.2 [expr {$xs + 20.0}] 38.8
    via3_at [expr {$xs + 8.8}] 52.0
    rect m4 [expr {$xs + 8.6}] 51.7 [expr {$xs + 19.0}] 52.3

    # ports: vin at the left edge, vout at the right edge, the rest along the bottom edge, each
    # on a metal4 pad of 2 x 2 um; the bottom edge's nets come down their metal3 columns to a level
    # of their own and run left in metal4, the leftmost pad on the highest level
    set y $level(vin)
    rect m3 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
    via2_at 1.4 $y
    via3_at 0.6 $y
    rect m4 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
    set pad(vin) [list 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]]

    rect m4 [expr {$width - 2.0}] 26.2 $width 28.2
    set pad(vout) [list [expr {$width - 2.0}] 26.2 $width 28.2]

    set index 0
    foreach net {vdd g8b g8 g4b g4 g2b g2 tap} {
        set x [expr {$xs - 34.0 + 4.0 * $index}]
        set y [expr {10.3 - 1.0 * $index}]
        metal3_column $column($net) $start($net) $y
        via3_at $column($net) $y
        rect m4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$column($net) + 0.2}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
        set pad($net) [list [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0]
        incr index
    }

    # vss straight up from the ring's bottom side
    set x [expr {$xs - 40.0}]
    rect m1 [expr {$x - 1.0}] 0.3 [expr {$x + 1.0}] 0.9
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - 0.8}] 0.35 [expr {$x + 0.8}] 0.85
    }
    rect m4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
    set pad(vss) [list [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0]

    set index 1
    foreach net {vin vout tap g2 g2b g4 g4b g8 g8b vdd vss} {
        pin $net m4 {*}$pad($net) $index
        incr index
    }

    flatten sahla_feedback
    load sahla_feedback
    select top cell
    puts "sahla_feedback bounding box: [box values]"
    gds write sahla_feedback.gds
}

if {[catch draw message]} {
    puts stderr "sahla_feedback: $message"
    exit 1
}
quit -noprompt
