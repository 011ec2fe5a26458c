source [file join [file dirname [info script]] primitives.tcl]

proc via1_at {x y} {
    via1 y [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make $index
}

# metal1 and its contacts along a horizontal tap stripe
proc tap_line {ctype dtype x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $ctype [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $dtype $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# a supply stripe taken up to its metal4 pad on the left edge
proc supply_stack {x y} {
    via1_at $x $y
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 1.0}]
    via2_at $x [expr {$y + 0.6}]
    rect m3 [expr {$x - 0.4}] [expr {$y + 0.3}] [expr {$x + 0.4}] [expr {$y + 1.4}]
    via3_at $x [expr {$y + 1.1}]
}

# One driver: the inverter in the middle, the true output device on its left and the
# complement on its right, mirror images about the inverter so that g and gb leave alike.
# NMOS tops on yn, PMOS bottoms on yp; gates join between the rows in metal1, drains in metal2.
proc driver {c parts yn yp top} {
    foreach {name x} [list t [expr {$c - 2.0}] i $c c [expr {$c + 2.0}]] {
        set wn [dict get $parts ${name}nw]
        set wp [dict get $parts ${name}pw]
        # with one gate contact the kit centres the device between diffusion and pad
        place [dict get $parts ${name}n] $x [expr {$yn - $wn / 2 + 0.155}]
        place [dict get $parts ${name}p] $x [expr {$yp + $wp / 2 - 0.18}]
        # the gate of each pair of devices, from the NMOS pad to the PMOS pad
        rect m1 [expr {$x - 0.145}] [expr {$yn + 0.16}] [expr {$x + 0.145}] [expr {$yp - 0.205}]
        # drain on the side away from the inverter (the inverter's on the right), source opposite
        set side [expr {$name eq "t" ? -1 : 1}]
        set drain [expr {$x + $side * 0.22}]
        set source [expr {$x - $side * 0.22}]
        rect m1 [expr {$source - 0.115}] 0.6 [expr {$source + 0.115}] [expr {$yn - $wn + 0.1}]
        rect m1 [expr {$source - 0.115}] [expr {$yp + $wp - 0.1}] [expr {$source + 0.115}] [expr {$top}]
        set low [expr {$yn - $wn / 2}]
        set high [expr {$yp + $wp / 2}]
        via1_at $drain $low
        via1_at $drain $high
        rect m2 [expr {$drain - 0.2}] $low [expr {$drain + 0.2}] $high
    }

    # sel on the inverter's and the complement's gates, from its pad below
    rect m1 [expr {$c - 0.145}] [expr {$yn + 0.16}] [expr {$c + 2.145}] [expr {$yn + 0.39}]
    set x [expr {$c + 1.0}]
    via1 x [expr {$x - 0.13}] [expr {$yn + 0.145}] [expr {$x + 0.13}] [expr {$yn + 0.405}]
    rect m2 [expr {$x - 0.2}] [expr {$yn - 0.7}] [expr {$x + 0.2}] [expr {$yn + 0.45}]
    via2_at $x [expr {$yn - 0.4}]
    rect m3 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] [expr {$yn - 0.1}]
    via3_at $x 1.0

    # selb from the inverter's drain to the true device's gate
    set y [expr {($yn + $yp) / 2 - 0.05}]
    set t [expr {$c - 2.0}]
    rect m1 [expr {$t - 0.145}] [expr {$y - 0.15}] [expr {$t + 0.79}] [expr {$y + 0.15}]
    via1 x [expr {$t + 0.5}] [expr {$y - 0.13}] [expr {$t + 0.76}] [expr {$y + 0.13}]
    rect m2 [expr {$t + 0.4}] [expr {$y - 0.2}] [expr {$c + 0.42}] [expr {$y + 0.2}]

    # g and gb up to their pads in metal3, the same length
    foreach x [list [expr {$c - 2.22}] [expr {$c + 2.22}]] {
        via2_at $x $y
        rect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$top + 0.6}]
        via3_at $x [expr {$top + 0.6}]
    }
}

proc draw {} {
    load sahla_switch_parts -force

    # sizes from the schematic: inverter, true and complement devices
    set parts [dict create inw 0.84 ipw 1.68 tnw 1.0 tpw 2.0 cnw 0.54 cpw 1.6]
    foreach name {i t c} {
        dict set parts ${name}n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w [dict get $parts ${name}nw] l 0.15 nf 1 guard 0 topc 1 botc 0]
        dict set parts ${name}p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
            w [dict get $parts ${name}pw] l 0.15 nf 1 guard 0 topc 0 botc 1]
    }
    load sahla_switch_parts

    # rows: vss tap stripe, NMOS, gates, PMOS in the vdig well, vdig tap stripe
    set yn 2.6
    set yp 4.0
    set rail 7.0
    set width 26.0
    set height 8.6
    set centres {6.5 14.5 22.5}

    tap_line psc psd 0.5 [expr {$width - 0.5}] 0.6
    rect nwell 0.3 3.3 [expr {$width - 0.3}] 7.45
    tap_line nsc nsd 0.5 [expr {$width - 0.5}] $rail

    foreach c $centres {
        driver $c $parts $yn $yp $rail
    }

    supply_stack 1.0 0.6
    supply_stack 1.0 [expr {$rail - 1.2}]
    rect m1 0.885 [expr {$rail - 1.35}] 1.115 $rail

    # ports, in the schematic's order: supplies on the left edge, selects on the bottom edge,
    # gate lines on the top edge
    set index 1
    pin vdig m4 0.0 [expr {$rail - 1.5}] 2.0 [expr {$rail + 0.5}] $index
    incr index
    pin vss m4 0.0 0.0 2.0 2.0 $index
    incr index
    foreach c $centres name {sel2 sel4 sel8} {
        pin $name m4 $c 0.0 [expr {$c + 2.0}] 2.0 $index
        incr index
    }
    foreach c $centres k {2 4 8} {
        pin g$k m4 [expr {$c - 3.22}] [expr {$height - 2.0}] [expr {$c - 1.22}] $height $index
        incr index
        pin g${k}b m4 [expr {$c + 1.22}] [expr {$height - 2.0}] [expr {$c + 3.22}] $height $index
        incr index
    }

    flatten sahla_switch
    load sahla_switch
    select top cell
    puts "sahla_switch bounding box: [box values]"
    gds write sahla_switch.gds
}

if {[catch draw message]} {
    puts stderr "sahla_switch: $message"
    exit 1
}
quit -noprompt
