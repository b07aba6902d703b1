# ==============================================================================
# trim_dac.tcl   n and p trim DAC subcells of the error amplifier
# ==============================================================================

namespace eval trim_dac {
    variable defs [dict create]
}

proc trim_dac::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One gencell per parameter set, then placed by origin and orientation
proc trim_dac::device {name type w l orient x y {contact top}} {
    variable defs
    set key "$type $w $l $contact"
    if {![dict exists $defs $key]} {
        set topc [expr {$contact eq "top"}]
        set botc [expr {$contact eq "bottom"}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 trim_dac_tmp \
            w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc
        dict set defs $key [instance list celldef trim_dac_tmp]
        select cell trim_dac_tmp
        delete
    }
    select clear
    getcell [dict get $defs $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# m1 over a horizontal tap strip, tied down by a row of mcons
proc trim_dac::strap {x1 x2 y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
}

# ------------------------------------------------------------------------------
# Unit order along the row
# ------------------------------------------------------------------------------
# The left half repeats 4 3 4 2 4 3 4 1 ..., the right half mirrors it, so
# bits 1 to 4 share the row centre.  Bit 0 and the balance unit take the two
# middle places.
proc trim_dac::unit_order {} {
    set half {}
    for {set q 1} {$q < 16} {incr q} {
        set zeros 0
        while {($q >> $zeros) % 2 == 0} {incr zeros}
        lappend half [expr {4 - $zeros}]
    }
    set order [concat $half 0 d [lreverse $half]]
    set count [dict create 0 0 1 0 2 0 3 0 4 0]
    set units {}
    foreach bit $order {
        if {$bit eq "d"} {
            lappend units d
        } else {
            lappend units "$bit\_[dict get $count $bit]"
            dict incr count $bit
        }
    }
    return $units
}

# ------------------------------------------------------------------------------
# DAC cell
# ------------------------------------------------------------------------------
proc draw_trim_dac {side} {
    set cell liptrak_trim_dac_$side

    # Start from an empty cell even if an older copy was loaded from disk
    load $cell -force
    select top cell
    select area
    delete

    # Side parameters.  The offsets are those the kit generator draws for these
    # sizes, taken about the device origin before rotation: diff y range, gate
    # contact y range and half gate length of a unit, the same for a switch,
    # and for the inverter devices the gate contact centre and diff x range
    # once turned by 90 degrees.
    if {$side eq "n"} {
        set unit       {nfet 1.6 11}
        set unit_geom  {-0.955 0.645 0.805 1.035 5.5}
        set pitch      2.4
        set unit_gap   0.4
        set ring_tap   mvpsd
        set switch     pfet
        set sw_geom    {-0.68 0.32 0.525 0.755}
        set sw_offset  0.2
        set low        {pfet 1 0.64 -1.32 -0.32}
        set high       {nfet 0.5 0.37 -0.775 -0.275}
        set high_tap   mvpsd
        set side_a     SIDE2
        set side_b     SIDE1
        set gate_a     bitb
        set gate_b     bit
        set low_net    VIN
        set high_net   VSS
        set unit_x0    4.4
    } else {
        set unit       {pfet 3 7.1}
        set unit_geom  {-1.68 1.32 1.525 1.755 3.55}
        set pitch      3.9
        set unit_gap   0.3
        set ring_tap   mvnsd
        set switch     nfet
        set sw_geom    {-0.655 0.345 0.505 0.735}
        set sw_offset  -0.2
        set low        {nfet 0.5 0.37 -0.775 -0.275}
        set high       {pfet 1 0.64 -1.32 -0.32}
        set high_tap   mvnsd
        set side_a     SIDE1
        set side_b     SIDE2
        set gate_a     bit
        set gate_b     bitb
        set low_net    VSS
        set high_net   VIN
        set unit_x0    5.1
    }
    lassign $unit_geom unit_y0 unit_y1 unit_g0 unit_g1 unit_half
    lassign $sw_geom sw_y0 sw_y1 sw_g0 sw_g1
    set unit_end  [expr {$unit_half + 0.29}]
    set unit_gc   [expr {($unit_g0 + $unit_g1) / 2.0}]
    set x_ref   1.0
    set x_tail  3.0
    set x_sidea 5.0

    # ------------------------------------------------------------------------
    # Vertical plan, bottom up
    # ------------------------------------------------------------------------
    # The ring stack keeps the thick-oxide rules: 0.76 from an n-tap to a
    # p-tap, 0.13 from a p-tap to n-well, and a 1.6 wide n-well ring so that
    # it overlaps the deep n-well edge by 0.45 outside and 1.15 inside.
    set ring_gap [expr {$unit_end + $unit_gap}]
    if {$side eq "n"} {
        set unit_y [expr {0.42 + 1.6 + 0.13 + 0.29 + $ring_gap}]
        set ring_top [expr {$unit_y + $ring_gap + 0.29}]
        set well_inner_top [expr {$ring_top + 0.13}]
        set low_y0 [expr {$well_inner_top + 0.66}]
    } else {
        set unit_y [expr {0.29 + 0.76 + 0.29 + $ring_gap}]
        set ring_top [expr {$unit_y + $ring_gap + 0.29}]
        set low_y0 [expr {$ring_top + 0.76}]
    }
    set low_y1   [expr {$low_y0 + 0.29}]
    set low_yc   [expr {$low_y0 + 0.145}]
    set sa_y     [expr {$low_y1 + 0.4 - $sw_y0}]
    set track0   [expr {$sa_y + 1.15}]
    set sb_y     [expr {$track0 + 5.5 + 1.15}]
    set sideb_y  [expr {$sb_y + 1.2}]
    set inv_low  [expr {$low_y1 + 0.94}]
    set inv_high [expr {$sb_y - 0.25}]
    set outer_top [expr {$inv_high + 2.29}]
    set top      [expr {$outer_top + 2.3}]

    # ------------------------------------------------------------------------
    # Horizontal plan
    # ------------------------------------------------------------------------
    set units [trim_dac::unit_order]
    for {set j 0} {$j < 34} {incr j} {
        lappend unit_x [expr {$unit_x0 + $j * $pitch}]
    }
    set last_sw [expr {[lindex $unit_x 32] + $sw_offset}]
    set inv_x0  [expr {ceil(($last_sw + 2.6) / 0.5) * 0.5}]
    for {set c 0} {$c < 10} {incr c} {
        lappend inv_x [expr {$inv_x0 + 2.0 * $c}]
    }
    set inv_x9  [lindex $inv_x 9]
    set x_low   [expr {$inv_x9 + 3.0}]
    set width   [expr {$x_low + 1.55}]

    set ring_x0 [expr {$unit_x0 + $unit_y0 - $unit_gap - 0.29}]
    set ring_x1 [expr {[lindex $unit_x 33] + max($unit_y1 + $unit_gap, $unit_g1 + 0.25) + 0.29}]
    set ring_y0 [expr {$unit_y - $ring_gap - 0.29}]

    # ------------------------------------------------------------------------
    # Tracks between the switch rows
    # ------------------------------------------------------------------------
    set track_nets [list tie_a]
    foreach bit {0 1 2 3 4} {lappend track_nets $gate_a$bit}
    foreach bit {0 1 2 3 4} {lappend track_nets $gate_b$bit}
    lappend track_nets tie_b
    set track_y [dict create]
    set track_x1 [dict create]
    for {set k 0} {$k < 12} {incr k} {
        set net [lindex $track_nets $k]
        dict set track_y $net [expr {$track0 + 0.5 * $k}]
        dict set track_x1 $net 0
    }

    # ------------------------------------------------------------------------
    # Unit row
    # ------------------------------------------------------------------------
    # Units are turned by 90 degrees so that the long gate runs up the row
    lassign $unit unit_type unit_w unit_l
    for {set j 0} {$j < 34} {incr j} {
        set x [lindex $unit_x $j]
        if {$j == 0 || $j == 33} {
            set name MUdummy[expr {$j / 33}]
        } else {
            set name MUd[lindex $units [expr {$j - 1}]]
        }
        trim_dac::device $name $unit_type $unit_w $unit_l 90 $x $unit_y
    }

    # Dummies tied to TAIL at gate, drain and source.  They are extra to the
    # schematic, and with every terminal on one net LVS drops them as shorted
    # devices.
    foreach j {0 33} {
        set x [lindex $unit_x $j]
        rect m1 [expr {$x + $unit_y0}] [expr {$unit_y - $unit_half - 0.26}] \
            [expr {$x + $unit_g1}] [expr {$unit_y - $unit_half + 0.02}]
        rect m1 [expr {$x + $unit_y0}] [expr {$unit_y + $unit_half - 0.02}] \
            [expr {$x + $unit_g1}] [expr {$unit_y + $unit_half + 0.26}]
    }

    # REF gate bus
    rect m2 [expr {$x_ref - 0.2}] [expr {$unit_y - 0.2}] \
        [expr {[lindex $unit_x 32] + $unit_gc + 0.2}] [expr {$unit_y + 0.2}]
    rect m2 [expr {$x_ref - 0.2}] [expr {$unit_y - 0.2}] \
        [expr {$x_ref + 0.2}] [expr {$top - 2.0}]
    for {set j 1} {$j < 33} {incr j} {
        set x [expr {[lindex $unit_x $j] + $unit_gc}]
        trim_dac::via1 $x $unit_y
        rect m1 [expr {$x - 0.13}] [expr {$unit_y - 0.16}] \
            [expr {$x + 0.13}] [expr {$unit_y + 0.16}]
    }

    # Unit guard ring, its bottom side carrying the TAIL bus
    set ring_inner_y0 [expr {$ring_y0 + 0.29}]
    tap_ring $ring_tap $ring_x0 $ring_y0 $ring_x1 $ring_top
    trim_dac::strap [expr {$ring_x0 + 0.5}] [expr {$ring_x1 - 0.5}] $ring_y0 $ring_inner_y0
    rect m1 [expr {$x_tail - 0.2}] [expr {$ring_y0 - 0.06}] \
        [expr {$ring_x1 - 0.44}] [expr {$unit_y - $unit_half - 0.26}]
    rect m1 [expr {$x_tail - 0.2}] [expr {$ring_y0 - 0.06}] \
        [expr {$x_tail + 0.2}] [expr {$top - 2.14}]

    if {$side eq "n"} {
        # Isolated p-well: deep n-well under the array, n-well ring on VIN
        set well_x0 [expr {$ring_x0 - 0.13 - 1.6}]
        set well_x1 [expr {$ring_x1 + 0.13 + 1.6}]
        set well_y0 [expr {$ring_y0 - 0.13 - 1.6}]
        rect dnwell [expr {$well_x0 + 0.45}] [expr {$well_y0 + 0.45}] \
            [expr {$well_x1 - 0.45}] [expr {$well_inner_top + 1.15}]
        tap mvnsd [expr {$well_x0 + 0.65}] [expr {$well_y0 + 0.65}] \
            [expr {$well_x0 + 0.94}] $low_y1
        tap mvnsd [expr {$well_x1 - 0.94}] [expr {$well_y0 + 0.65}] \
            [expr {$well_x1 - 0.65}] $low_y1
        tap mvnsd [expr {$well_x0 + 0.65}] [expr {$well_y0 + 0.65}] \
            [expr {$well_x1 - 0.65}] [expr {$well_y0 + 0.94}]
        tap mvnsd [expr {$well_x0 + 0.65}] $low_y0 [expr {$x_low + 0.5}] $low_y1
    } else {
        # Unit n-well on TAIL, then the VSS strip that ties the switch rows
        rect nwell [expr {$ring_x0 - 0.33}] [expr {$ring_y0 - 0.33}] \
            [expr {$ring_x1 + 0.33}] [expr {$ring_top + 0.33}]
        tap mvpsd 0 $low_y0 $width $low_y1
    }

    # ------------------------------------------------------------------------
    # Switch pairs above the units
    # ------------------------------------------------------------------------
    set side_a_y $low_yc
    for {set j 1} {$j < 33} {incr j} {
        set unit_name [lindex $units [expr {$j - 1}]]
        if {$unit_name eq "d"} {
            set net_a tie_a
            set net_b tie_b
        } else {
            set bit [lindex [split $unit_name _] 0]
            set net_a $gate_a$bit
            set net_b $gate_b$bit
        }
        set x [expr {[lindex $unit_x $j] + $sw_offset}]
        trim_dac::device MSAd$unit_name $switch 1 0.5 0 $x $sa_y
        trim_dac::device MSBd$unit_name $switch 1 0.5 180 $x $sb_y

        # Drain trunk from the unit to both switches
        rect m1 [expr {$x - 0.66}] [expr {$unit_y + $unit_half + 0.03}] \
            [expr {$x - 0.43}] [expr {$sb_y - $sw_y0}]

        # Outputs down to the A bus and up to the B bus
        rect m1 [expr {$x + 0.265}] [expr {$side_a_y - 0.16}] \
            [expr {$x + 0.525}] [expr {$sa_y + $sw_y0}]
        trim_dac::via1 [expr {$x + 0.395}] $side_a_y
        rect m1 [expr {$x + 0.265}] [expr {$sb_y - $sw_y0}] \
            [expr {$x + 0.525}] [expr {$sideb_y + 0.16}]
        trim_dac::via1 [expr {$x + 0.395}] $sideb_y

        # Gates to their tracks
        set ya [dict get $track_y $net_a]
        rect m1 [expr {$x - 0.13}] [expr {$sa_y + $sw_g0}] \
            [expr {$x + 0.13}] [expr {$ya + 0.16}]
        trim_dac::via1 $x $ya
        set yb [dict get $track_y $net_b]
        rect m1 [expr {$x - 0.13}] [expr {$yb - 0.16}] \
            [expr {$x + 0.13}] [expr {$sb_y - $sw_g0}]
        trim_dac::via1 $x $yb
    }
    set first_sw [expr {[lindex $unit_x 1] + $sw_offset}]
    rect m2 [expr {$x_sidea - 0.2}] [expr {$side_a_y - 0.2}] \
        [expr {$last_sw + 0.6}] [expr {$side_a_y + 0.2}]
    trim_dac::via1 $x_sidea $side_a_y
    rect m1 [expr {$x_sidea - 0.2}] [expr {$side_a_y - 0.2}] \
        [expr {$x_sidea + 0.2}] [expr {$top - 2.14}]
    rect m2 [expr {$first_sw + 0.2}] [expr {$sideb_y - 0.2}] \
        [expr {$last_sw + 0.6}] [expr {$sideb_y + 0.2}]

    # ------------------------------------------------------------------------
    # Code inverters
    # ------------------------------------------------------------------------
    # Each column is one inverter: its low device sits at the A row, its high
    # device at the B row, and the gate and drain links cross every track.
    lassign $low  low_type  low_w  low_gc  low_d0  low_d1
    lassign $high high_type high_w high_gc high_d0 high_d1
    set prefix [dict create pfet MIP nfet MIN]
    for {set c 0} {$c < 10} {incr c} {
        set g [lindex $inv_x $c]
        set bit [expr {4 - $c / 2}]
        set stage [expr {$c % 2}]
        trim_dac::device [dict get $prefix $low_type]$bit$stage $low_type $low_w 0.5 90 \
            [expr {$g - $low_gc}] $inv_low
        trim_dac::device [dict get $prefix $high_type]$bit$stage $high_type $high_w 0.5 90 \
            [expr {$g - $high_gc}] $inv_high

        # Sources to the rails
        rect m1 [expr {$g + $low_d0}] [expr {$inv_low - 0.88}] \
            [expr {$g + $low_d1}] [expr {$inv_low - 0.28}]
        rect m1 [expr {$g + $high_d0}] [expr {$inv_high + 0.28}] \
            [expr {$g + $high_d1}] [expr {$inv_high + 0.88}]

        # Drain and gate links
        rect m1 [expr {$g - 0.76}] [expr {$inv_low + 0.28}] \
            [expr {$g - 0.5}] [expr {$inv_high - 0.28}]
        set gate_top [expr {$stage == 0 ? $inv_high + 0.58 : $inv_high + 0.23}]
        rect m1 [expr {$g - 0.13}] [expr {$inv_low - 0.23}] \
            [expr {$g + 0.13}] $gate_top

        if {$stage == 0} {
            set out bitb$bit
            trim_dac::via1 $g [expr {$inv_high + 0.42}]
            rect m2 [expr {$g - 0.13}] [expr {$inv_high + 0.26}] \
                [expr {$g + 0.13}] [expr {$top - 2.0}]
        } else {
            set out bit$bit
            trim_dac::via1 $g [dict get $track_y bitb$bit]
            dict set track_x1 bitb$bit [expr {$g + 0.2}]
        }
        trim_dac::via1 [expr {$g - 0.63}] [dict get $track_y $out]
        if {[dict get $track_x1 $out] < $g} {
            dict set track_x1 $out [expr {$g - 0.43}]
        }
    }

    # Rails: the low one runs on the A-side strip, the high one above the B row
    set high_y0 [expr {$inv_high + 0.94}]
    set high_y1 [expr {$inv_high + 1.23}]
    trim_dac::strap [expr {[lindex $inv_x 0] - 1.32}] [expr {$x_low + 0.5}] $low_y0 $low_y1
    if {$side eq "n"} {
        # Run on to the outer ring so that the ring is tied to VSS in li
        tap $high_tap [expr {$inv_x0 - 0.9}] $high_y0 $width $high_y1
    } else {
        tap $high_tap [expr {$inv_x0 - 0.9}] $high_y0 [expr {$inv_x9 + 1.3}] $high_y1
    }
    trim_dac::strap [expr {$inv_x0 - 0.9}] [expr {$inv_x9 + 1.3}] $high_y0 $high_y1

    # Balance unit gates: tie_a to the low rail, tie_b to the high rail
    dict set track_x1 tie_a [expr {$x_low + 0.5}]
    dict set track_x1 tie_b [expr {$inv_x9 + 1.16}]
    set tie_b_y [dict get $track_y tie_b]
    rect m1 [expr {$inv_x9 + 0.87}] [expr {$tie_b_y - 0.16}] \
        [expr {$inv_x9 + 1.13}] $high_y1
    trim_dac::via1 [expr {$inv_x9 + 1.0}] $tie_b_y
    rect m2 [expr {$x_low - 0.5}] [expr {$low_yc - 0.2}] \
        [expr {$x_low + 0.5}] [expr {$top - 2.0}]
    rect via1 [expr {$x_low - 0.45}] [expr {$low_yc - 0.13}] \
        [expr {$x_low + 0.45}] [expr {$low_yc + 0.13}]

    # Each track stops just past its last via
    foreach net $track_nets {
        set y [dict get $track_y $net]
        rect m2 [expr {$first_sw - 0.3}] [expr {$y - 0.13}] \
            [dict get $track_x1 $net] [expr {$y + 0.13}]
    }

    # ------------------------------------------------------------------------
    # Wells of the switch and inverter area
    # ------------------------------------------------------------------------
    set high_dev_y0 [expr {$inv_high - 0.54}]
    if {$side eq "n"} {
        set notch_x [expr {$inv_x0 + $high_d0 - 0.34}]
        rect nwell $well_x0 $well_y0 $well_x1 $well_inner_top
        rect nwell $well_x0 $well_inner_top [expr {$x_low + 0.83}] \
            [expr {$sb_y - $sw_y0 + 0.33}]
        erase_rect nwell [expr {$ring_x0 - 0.13}] [expr {$ring_y0 - 0.13}] \
            [expr {$ring_x1 + 0.13}] $well_inner_top
        erase_rect nwell $notch_x [expr {$high_dev_y0 - 0.34}] $width $top
    } else {
        rect nwell [expr {$inv_x0 + $high_d0 - 0.33}] [expr {$high_dev_y0 - 0.33}] \
            [expr {$inv_x9 + 1.63}] [expr {$high_y1 + 0.33}]
    }

    # Substrate ring on VSS around the whole cell
    tap_ring mvpsd 0 0 $width $outer_top

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    foreach x [list $x_tail $x_sidea] {
        trim_dac::via1 $x [expr {$top - 2.3}]
        rect m2 [expr {$x - 0.13}] [expr {$top - 2.46}] \
            [expr {$x + 0.13}] [expr {$top - 2.0}]
    }
    set x_sideb [expr {round(([lindex $unit_x 16] + [lindex $unit_x 17]) / 2.0 / 0.5) * 0.5}]
    rect m2 [expr {$x_sideb - 0.2}] $sideb_y [expr {$x_sideb + 0.2}] [expr {$top - 2.0}]

    set pins [list [list REF $x_ref 0.6] [list TAIL $x_tail 0.6] [list $side_a $x_sidea 0.6] \
        [list $side_b $x_sideb 0.6]]
    for {set c 0} {$c < 10} {incr c} {
        set g [lindex $inv_x $c]
        if {$c % 2 == 0} {
            lappend pins [list TRIM[expr {4 - $c / 2}] $g 0.6]
        } else {
            trim_dac::via1 $g [expr {($high_y0 + $high_y1) / 2.0}]
            rect m2 [expr {$g - 0.13}] [expr {$high_y0 - 0.1}] \
                [expr {$g + 0.13}] [expr {$top - 2.0}]
            lappend pins [list $high_net $g 0.6]
        }
    }
    lappend pins [list $low_net $x_low 2.0]
    foreach entry $pins {
        pin {*}$entry $top
    }

    select clear
    set ::liptrak_pins($cell) $pins
    set ::liptrak_size($cell) [list [format %.3f $width] [format %.3f $top]]
}
