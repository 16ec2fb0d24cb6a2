# First CTLE stage: resistor degeneration array ctle1_rdeg, mirror axis at x = 0

namespace eval rdeg {
    variable pitch 3.33
    variable gate_x {-2.6 -1.3 1.3 2.6}
    variable nbase_x 0.0
    variable unit_x 6.92
    variable base_x 5.51
    variable span_x 10.54
    variable ring 0.6
    variable ring_gap 0.6
    variable implant 0.125
}

proc rdeg::um {value} {
    return "[format %.3f $value]um"
}

proc rdeg::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 and via2 with both metals at least 0.1 um past the cut tile
proc rdeg::via1 {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect m2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc rdeg::via2 {x y} {
    rect m2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc rdeg::place {cell x y} {
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
}

proc rdeg::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc rdeg::draw {} {
    variable pitch
    variable gate_x
    variable nbase_x
    variable unit_x
    variable base_x
    variable span_x
    variable ring
    variable ring_gap
    variable implant

    set saved_units [units]
    load ctle1_rdeg -force
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
        w 2.85 l 3.08 m 1 nx 1 guard 0]
    set base [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
        w 2.85 l 5.9 m 1 nx 1 guard 0]
    set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 0.15 nf 1 guard 0]
    load ctle1_rdeg
    box values 0 0 0 0

    # Rows from the bottom. Each bit sits in pairs mirrored about the middle, so a linear gradient
    # cancels, and bit 3 takes every other row in each half. Bit 0 and a base leg share the middle.
    set order {D 3 2 3 B 3 1 3 2 B 0 2 3 1 3 B 3 2 3 D}
    set rows [llength $order]
    set ybottom 0.0
    set yfirst [expr {$ybottom + $implant + $ring + $ring_gap + 1.425}]
    set ytop [expr {$yfirst + ($rows - 1) * $pitch + 1.425 + $ring_gap + $ring + $implant}]
    set xedge [expr {$span_x + $ring_gap + $ring + $implant}]

    set bits_top [dict create]
    set base_rows {}
    set leg_count [dict create 0 0 1 0 2 0 3 0]
    for {set row 0} {$row < $rows} {incr row} {
        set kind [lindex $order $row]
        set y [expr {$yfirst + $row * $pitch}]

        if {$kind eq "D"} {
            # Dummies on vss at both ends
            foreach side {-1 1} {
                place $unit [expr {$side * $unit_x}] $y
                if {$row == 0} {
                    set y1 $ybottom
                    set y2 [expr {$y + 1.405}]
                } else {
                    set y1 [expr {$y - 1.405}]
                    set y2 $ytop
                }
                rect m1 [expr {$side * $xedge}] $y1 [expr {$side * ($span_x - 2.105)}] $y2
                rect m1 [expr {$side * ($span_x - 5.135)}] $y1 [expr {$side * ($span_x - 7.185)}] $y2
            }
            continue
        }

        # Outer ends onto the sa and sb buses
        foreach side {-1 1} {
            set x1 [expr {$side * ($span_x - 0.155)}]
            set x2 [expr {$side * ($span_x - 2.005)}]
            rect via1 [expr {min($x1, $x2)}] [expr {$y - 1.305}] \
                [expr {max($x1, $x2)}] [expr {$y + 1.305}]
        }

        if {$kind eq "B"} {
            place $base [expr {-$base_x}] $y
            place $base $base_x $y
            rect m1 -2.0 [expr {$y - 0.6}] 2.0 [expr {$y + 0.6}]
            via1 $nbase_x $y
            via2 $nbase_x $y
            lappend base_rows $y
            continue
        }

        # Switched leg: sa half, switch on the axis, sb half
        set bit $kind
        place $unit [expr {-$unit_x}] $y
        place $unit $unit_x $y
        place $switch 0 $y

        rect m1 -2.0 [expr {$y + 0.105}] 2.0 [expr {$y + 0.9}]
        rect m1 [expr {-$span_x + 6.94}] [expr {$y + 0.45}] -2.0 [expr {$y + 1.2}]
        rect m1 -2.0 [expr {$y - 0.9}] 2.0 [expr {$y - 0.105}]
        rect m1 2.0 [expr {$y - 1.2}] [expr {$span_x - 6.94}] [expr {$y - 0.45}]

        # Gate contacts at both ends joined on metal2, then up to its cb line
        foreach side {-1 1} {
            rect m1 [expr {$side * 2.16}] [expr {$y - 0.23}] [expr {$side * 2.8}] [expr {$y + 0.23}]
            via1 [expr {$side * 2.57}] $y
        }
        rect m2 -3.0 [expr {$y - 0.25}] 3.0 [expr {$y + 0.25}]
        set xline [lindex $gate_x $bit]
        via2 $xline $y
        if {![dict exists $bits_top $bit] || [dict get $bits_top $bit] < $y} {
            dict set bits_top $bit $y
        }
        dict incr leg_count $bit
    }

    # cb lines down the axis to the bottom pins
    foreach bit {0 1 2 3} {
        set x [lindex $gate_x $bit]
        set ypin [expr {$ybottom + 0.5}]
        rect m3 [expr {$x - 0.25}] [expr {$ypin - 0.25}] [expr {$x + 0.25}] \
            [expr {[dict get $bits_top $bit] + 0.25}]
        via2 $x $ypin
        pin cb$bit m2 [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$ybottom + 1.0}]
    }

    # nbase joins the three base legs
    set base_rows [lsort -real $base_rows]
    rect m3 [expr {$nbase_x - 0.25}] [expr {[lindex $base_rows 0] - 0.25}] \
        [expr {$nbase_x + 0.25}] [expr {[lindex $base_rows end] + 0.25}]

    # vss tap ring. Metal1 runs out over the tap by the p+ implant's margin, so the drawn
    # cell and its GDS have the same bounding box.
    set outer [expr {$xedge - $implant}]
    set inner [expr {$outer - $ring}]
    set low [expr {$ybottom + $implant}]
    set high [expr {$ytop - $implant}]
    foreach {x1 y1 x2 y2} [list -$outer $low $outer [expr {$low + $ring}] \
                              -$outer [expr {$high - $ring}] $outer $high \
                              -$outer $low -$inner $high \
                              $inner $low $outer $high] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list -$xedge $ybottom $xedge [expr {$low + 1.2}] \
                              -$xedge [expr {$high - $ring}] $xedge $ytop \
                              -$xedge $ybottom -$inner $ytop \
                              $inner $ybottom $xedge $ytop] {
        rect m1 $x1 $y1 $x2 $y2
    }
    set xc [expr {$outer - $ring / 2.0}]
    set yc1 [expr {$low + $ring / 2.0}]
    set yc2 [expr {$high - $ring / 2.0}]
    foreach layer {psc mcon} {
        rect $layer [expr {-$xc - 0.085}] [expr {$yc1 - 0.085}] [expr {$xc + 0.085}] [expr {$yc1 + 0.085}]
        rect $layer [expr {-$xc - 0.085}] [expr {$yc2 - 0.085}] [expr {$xc + 0.085}] [expr {$yc2 + 0.085}]
        rect $layer [expr {-$xc - 0.085}] [expr {$yc1 - 0.085}] [expr {-$xc + 0.085}] [expr {$yc2 + 0.085}]
        rect $layer [expr {$xc - 0.085}] [expr {$yc1 - 0.085}] [expr {$xc + 0.085}] [expr {$yc2 + 0.085}]
    }

    # sa and sb buses on the outer pads
    set ybus1 [expr {$yfirst + $pitch - 1.405}]
    set ybus2 [expr {$yfirst + ($rows - 2) * $pitch + 1.405}]
    pin sa m2 -$xedge $ybus1 [expr {-$span_x + 2.055}] $ybus2
    pin sb m2 [expr {$span_x - 2.055}] $ybus1 $xedge $ybus2

    # Unused code inputs as stubs, vss pin on the ring
    foreach name {c3 c2 c1 c0} x {-7.8 -6.5 -5.2 -3.9} {
        pin $name m2 [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$ybottom + 1.0}]
    }
    pin vss m1 4.0 $ybottom 6.0 [expr {$low + 1.2}]

    foreach cell [list $unit $base $switch] {
        load $cell
        save $cell
    }
    load ctle1_rdeg
    puts "ctle1_rdeg legs per bit: $leg_count"
    save ctle1_rdeg
    gds write ctle1_rdeg.gds
    units {*}$saved_units
}

rdeg::draw
