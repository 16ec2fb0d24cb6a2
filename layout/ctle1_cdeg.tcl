# Capacitor degeneration array of the first CTLE stage (ctle1_cdeg), drawn from the kit's MIM and nfet generators

namespace eval ctle1_cdeg {
    # Slots of 15.2 by 13.8 um, each with one 12 um MIM unit over its own switch. The sa side
    # is left of the axis and sb is its mirror image, 5 um from the axis.
    variable pitch_x 15.2
    variable pitch_y 13.8
    variable half_gap 5.0
    variable columns 3
    variable rows 5

    # Bits of the slots (columns from the outer edge inward, rows from the bottom up). Each bit sits
    # symmetrically about the middle slot, so all bits share the side's centroid and linear gradients cancel.
    # No dummies: a 10 nm edge bias on the outer 12 um plates moves them by 0.17 %, far below a code step.
    variable bits {{3 3 2 3 3} {2 1 0 1 2} {3 3 2 3 3}}

    # m2 tracks of each column (left edge in the slot)
    variable tracks {
        {cb3 1.0 cb2 1.8 nc3 2.6 nc2 3.4}
        {cb2 1.0 cb1 1.8 cb0 2.6 nc2 3.4 nc1 4.2}
        {cb3 1.0 cb2 1.8 nc3 2.6 nc2 3.4}
    }

    # m1 buses of the channel below the array (bottom, top)
    variable buses {
        nc3 {-1.4 -1.0} nc2 {-2.2 -1.8}
        cb3 {-3.0 -2.6} cb2 {-3.8 -3.4} cb1 {-4.6 -4.2} cb0 {-5.4 -5.0}
        vss {-7.0 -6.0}
    }

    # sa m4 bus above the top row, base capacitor above it. The base's m3 is 21.16 um high and its
    # MIM ends 9.65 um right of its origin, 0.4 um short of the inner column's vss track.
    variable plate_bus {68.0 71.0}
    variable base_bottom 68.8
    variable base_half_height 10.58
    variable base_edge 9.65

    # Unit geometry in the slot, from the generator: the 12 um unit's m3 spans 13.86 by 12.4
    # with its origin at the centre, and the nfet's origin is the centre of its gate.
    variable unit_origin {6.93 6.2}
    variable switch_origin {12.45 6.2}
}

proc ctle1_cdeg::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ctle1_cdeg::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# paint on the sa side and its mirror image on the sb side
proc ctle1_cdeg::pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc ctle1_cdeg::place {cell name x y {transform ""}} {
    if {$transform eq ""} {
        set instance [getcell $cell child 0 0 parent [grid $x]um [grid $y]um]
    } else {
        set instance [getcell $cell child 0 0 parent [grid $x]um [grid $y]um $transform]
    }
    select cell $instance
    identify $name
    select clear
}

# sa instance at x, sb instance mirrored at -x
proc ctle1_cdeg::place_pair {cell name x y} {
    place $cell ${name}_a $x $y
    place $cell ${name}_b [expr {-$x}] $y h
}

# Run the generator once for each device and keep only its cell
proc ctle1_cdeg::generate {name device args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

proc ctle1_cdeg::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc ctle1_cdeg::draw {} {
    variable pitch_x
    variable pitch_y
    variable half_gap
    variable columns
    variable rows
    variable bits
    variable tracks
    variable buses
    variable plate_bus
    variable base_bottom
    variable base_half_height
    variable base_edge
    variable unit_origin
    variable switch_origin

    load ctle1_cdeg -force
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0

    set unit [generate ctle1_cdeg_unit sky130::sky130_fd_pr__cap_mim_m3_1 w 12 l 12]
    set base [generate ctle1_cdeg_base sky130::sky130_fd_pr__cap_mim_m3_1 w 20.76 l 20.76]
    set switch [generate ctle1_cdeg_switch sky130::sky130_fd_pr__nfet_01v8 \
        w 11.43 l 0.15 nf 1]

    set left_edge [expr {-$half_gap - $columns * $pitch_x}]
    lassign $unit_origin unit_x unit_y
    lassign $switch_origin switch_x switch_y
    set count [dict create]
    set reach [dict create]

    # units, switches and their local wiring
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$left_edge + $column * $pitch_x}]
        set column_tracks [lindex $tracks $column]
        set low [dict create]
        set high [dict create]

        for {set row 0} {$row < $rows} {incr row} {
            set y0 [expr {$row * $pitch_y}]
            set bit [lindex $bits $column $row]
            dict incr count $bit
            set index [expr {[dict get $count $bit] - 1}]

            place_pair $unit xc${bit}_${index} [expr {$x0 + $unit_x}] [expr {$y0 + $unit_y}]
            place_pair $switch xsc${bit}_${index} [expr {$x0 + $switch_x}] [expr {$y0 + $switch_y}]

            # gate from the top poly contact to its cb track
            set track [dict get $column_tracks cb$bit]
            pair metal1 [expr {$x0 + $track - 0.1}] [expr {$y0 + 12.075}] \
                [expr {$x0 + 12.595}] [expr {$y0 + 12.375}]
            pair via1 [expr {$x0 + $track}] [expr {$y0 + 12.075}] \
                [expr {$x0 + $track + 0.3}] [expr {$y0 + 12.375}]
            dict lappend low cb$bit [expr {$y0 + 12.075}]
            dict lappend high cb$bit [expr {$y0 + 12.375}]

            # The bottom poly contact stays unused, so its m1 is grown to the minimum area.
            pair metal1 [expr {$x0 + 12.305}] [expr {$y0 - 0.2}] [expr {$x0 + 12.595}] [expr {$y0 + 0.325}]

            # drain to its track and up to the unit's bottom plate, right of the MIM where via2 may go
            if {[dict exists $column_tracks nc$bit]} {
                set track [dict get $column_tracks nc$bit]
                pair metal1 [expr {$x0 + $track - 0.1}] [expr {$y0 + 5.9}] \
                    [expr {$x0 + 12.345}] [expr {$y0 + 6.4}]
                pair via1 [expr {$x0 + $track}] [expr {$y0 + 6.0}] \
                    [expr {$x0 + $track + 0.3}] [expr {$y0 + 6.3}]
                dict lappend low nc$bit [expr {$y0 + 6.0}]
                dict lappend high nc$bit [expr {$y0 + 6.3}]
            }
            pair metal1 [expr {$x0 + 11.85}] [expr {$y0 + 4.8}] [expr {$x0 + 12.345}] [expr {$y0 + 7.6}]
            pair via1 [expr {$x0 + 11.95}] [expr {$y0 + 4.9}] [expr {$x0 + 12.25}] [expr {$y0 + 7.5}]
            pair metal2 [expr {$x0 + 11.9}] [expr {$y0 + 4.8}] [expr {$x0 + 12.8}] [expr {$y0 + 7.6}]
            pair via2 [expr {$x0 + 12.35}] [expr {$y0 + 4.85}] [expr {$x0 + 12.75}] [expr {$y0 + 7.55}]

            # source to the guard ring and the column's vss track
            pair metal1 [expr {$x0 + 12.555}] [expr {$y0 + 4.8}] [expr {$x0 + 13.91}] [expr {$y0 + 7.6}]
            pair mcon [expr {$x0 + 13.155}] [expr {$y0 + 4.9}] [expr {$x0 + 13.325}] [expr {$y0 + 7.5}]
            pair via1 [expr {$x0 + 13.55}] [expr {$y0 + 4.9}] [expr {$x0 + 13.85}] [expr {$y0 + 7.5}]
        }

        # vertical m2 tracks, down into the channel where a bus takes them
        foreach {net track} $column_tracks {
            set bottom [expr {[tcl::mathfunc::min {*}[dict get $low $net]] - 0.1}]
            set top [expr {[tcl::mathfunc::max {*}[dict get $high $net]] + 0.1}]
            if {[dict exists $buses $net]} {
                lassign [dict get $buses $net] bus_low bus_high
                set bottom [expr {$bus_low}]
                pair via1 [expr {$x0 + $track}] [expr {$bus_low + 0.05}] \
                    [expr {$x0 + $track + 0.3}] [expr {$bus_high - 0.05}]
                dict lappend reach $net [expr {$x0 + $track}]
            }
            pair metal2 [expr {$x0 + $track}] $bottom [expr {$x0 + $track + 0.3}] $top
        }

        # vss track, up to the base capacitor's bottom plate in the inner column
        lassign [dict get $buses vss] bus_low bus_high
        if {$column == $columns - 1} {
            set top [expr {$base_bottom + $base_half_height + 4.05}]
        } else {
            set top [expr {($rows - 1) * $pitch_y + 7.6}]
        }
        pair metal2 [expr {$x0 + 13.55}] [expr {$bus_low + 0.25}] [expr {$x0 + 13.85}] $top
        pair via1 [expr {$x0 + 13.55}] [expr {$bus_low + 0.35}] [expr {$x0 + 13.85}] [expr {$bus_high - 0.35}]

        # top plates joined on m4 up to the sa bus
        pair metal4 [expr {$x0 + 3.0}] 0.5 [expr {$x0 + 9.4}] [lindex $plate_bus 1]
    }

    # base capacitors: bottom plate to vss through via2 right of the MIM
    set inner [expr {-$half_gap - $pitch_x}]
    set base_x [expr {$inner + 13.3 - $base_edge}]
    set base_y [expr {$base_bottom + $base_half_height}]
    place_pair $base xcbase $base_x $base_y
    pair via2 [expr {$inner + 13.5}] [expr {$base_y - 4.0}] [expr {$inner + 13.9}] [expr {$base_y + 4.0}]
    pair metal2 [expr {$inner + 13.45}] [expr {$base_y - 4.05}] [expr {$inner + 13.95}] [expr {$base_y + 4.05}]

    # sa and sb buses on m4, joining the column straps and the base top plate
    lassign $plate_bus bus_low bus_high
    pair metal4 $left_edge $bus_low [expr {$inner + 9.4}] $bus_high

    # channel buses: switch nodes per side, gates across both sides
    foreach net {nc3 nc2} {
        lassign [dict get $buses $net] bus_low bus_high
        set xs [dict get $reach $net]
        pair metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $bus_low \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $bus_high
    }
    foreach bit {0 1 2 3} {
        lassign [dict get $buses cb$bit] bus_low bus_high
        set xs [dict get $reach cb$bit]
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        rect metal1 $start $bus_low [expr {-$start}] $bus_high
    }

    # vss bus with a substrate tap strip under it
    lassign [dict get $buses vss] bus_low bus_high
    set right_edge [expr {-$left_edge}]
    rect metal1 $left_edge $bus_low $right_edge $bus_high
    rect psubdiff [expr {$left_edge + 0.2}] [expr {$bus_low + 0.2}] \
        [expr {$right_edge - 0.2}] [expr {$bus_high - 0.2}]
    rect locali [expr {$left_edge + 0.2}] [expr {$bus_low + 0.3}] \
        [expr {$right_edge - 0.2}] [expr {$bus_high - 0.3}]
    rect psc [expr {$left_edge + 0.3}] [expr {$bus_low + 0.415}] \
        [expr {$right_edge - 0.3}] [expr {$bus_high - 0.415}]
    rect mcon [expr {$left_edge + 0.4}] [expr {$bus_low + 0.415}] \
        [expr {$right_edge - 0.4}] [expr {$bus_high - 0.415}]

    # pins: c0..c3 and cb0..cb3 on m2 at the bottom, near the axis
    set names {c0 c1 c2 c3 cb0 cb1 cb2 cb3}
    set pin_x {}
    for {set i 0} {$i < 8} {incr i} {
        lappend pin_x [expr {-5.4 + 1.4 * $i}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [lindex $pin_x [expr {4 + $bit}]]
        lassign [dict get $buses cb$bit] cb_low cb_high
        rect metal2 $x $bus_low [expr {$x + 1.0}] $cb_high
        rect via1 [expr {$x + 0.2}] [expr {$cb_low + 0.05}] [expr {$x + 0.8}] [expr {$cb_high - 0.05}]
    }
    lassign $plate_bus plate_low plate_high
    pin sa metal4 $left_edge $plate_low [expr {$left_edge + 1.0}] $plate_high
    pin sb metal4 [expr {$right_edge - 1.0}] $plate_low $right_edge $plate_high
    foreach name $names x $pin_x {
        pin $name metal2 $x $bus_low [expr {$x + 1.0}] [expr {$bus_low + 1.0}]
    }
    pin vss metal1 -9.0 $bus_low -8.0 $bus_high

    select clear
    save ctle1_cdeg
    gds write ctle1_cdeg.gds
}

ctle1_cdeg::draw
