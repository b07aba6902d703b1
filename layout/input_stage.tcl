# ==============================================================================
# input_stage.tcl   input pairs, bias and summing cascode of the EA
# ==============================================================================

namespace eval input_stage {
    variable taps
    variable pins
    variable level

    # Ring centre line from the outer S/D column, from the diffusion edge at
    # the gate-contact end and from the plain end
    variable ring_side 0.945
    variable ring_gate 1.3
    variable ring_end  0.8
}

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------
proc input_stage::on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc input_stage::paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc input_stage::vwire {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_box m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc input_stage::hwire {y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint_box m2 [expr {$x1 - 0.16}] [expr {$y - $half}] [expr {$x2 + 0.16}] [expr {$y + $half}]
}

proc input_stage::via1_at {x y} {
    foreach layer {m1 m2} {
        paint_box $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc input_stage::mcon_at {x y} {
    paint_box li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    paint_box m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap ring on the centre line of the box
proc input_stage::ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        lassign {mvnsd mvnsc} diffusion contact
    } else {
        lassign {mvpsd mvpsc} diffusion contact
    }
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paint_box $diffusion [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
        paint_box li         [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        paint_box $contact   [expr {$ax + 0.4}]   [expr {$ay - 0.085}] [expr {$bx - 0.4}]   [expr {$by + 0.085}]
    }
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_box $diffusion [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
        paint_box li         [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        paint_box $contact   [expr {$ax - 0.085}] [expr {$ay + 0.4}]   [expr {$bx + 0.085}] [expr {$by - 0.4}]
    }
}

# n-tap ring and its n-well
proc input_stage::well_ring {x1 y1 x2 y2} {
    ring n $x1 $y1 $x2 $y2
    paint_box nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Kit device with its origin at (x, y)
proc input_stage::place {name device x y args} {
    set params [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set params [sky130::${device}_check $params]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    identify $name
    select clear
}

# Thick-oxide FET with its diffusion centred on (cx, cy). Gate contacts sit
# on one side only, which leaves the other side free for the S/D stripes.
# The kit moves the diffusion away from the contact row, hence the shift.
proc input_stage::fet {name type w l nf cx cy side} {
    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    set device sky130_fd_pr__${type}fet_g5v0d10v5
    if {$side eq "top"} {
        place $name $device $cx [expr {$cy + $shift}] \
            w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 0
    } else {
        place $name $device $cx [expr {$cy - $shift}] \
            w $w l $l nf $nf guard 0 viagate 0 topc 0 botc 1
    }
}

# Gate contact centre line, from the diffusion edge
proc input_stage::gate_offset {type} {
    return [expr {$type eq "p" ? 0.32 : 0.275}]
}

# li strap over the gate contacts of the fingers centred at x1 to x2
proc input_stage::gate_strap {x1 x2 l y} {
    set reach [expr {$l / 2.0 - 0.08}]
    paint_box li [expr {$x1 - $reach}] [expr {$y - 0.085}] [expr {$x2 + $reach}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Stripe end at (x, y) that runs straight to the track of its net
proc input_stage::tap {net half x y} {
    variable taps
    lappend taps($net,$half) [list $x $y]
}

proc input_stage::pin_riser {net x y top} {
    variable pins
    vwire $x $y [expr {$top - 2.16}]
    via1_at $x [expr {$top - 2.16}]
    lappend pins [list $net [expr {round($x * 2.0) / 2.0}] 0.6]
}

# NMOS stripes end on the lower levels and PMOS stripes on the upper ones, so
# the two rows never meet in the channel. A bridge joins the two halves of a net.
proc input_stage::draw_tracks {bridges} {
    variable taps
    variable level
    foreach key [array names taps] {
        lassign [split $key ,] net half
        set y $level($net,$half)
        set xs {}
        foreach point $taps($key) {
            lassign $point x y_start
            if {abs($y_start - $y) > 0.01} {
                vwire $x $y_start $y
            }
            via1_at $x $y
            lappend xs $x
        }
        if {[dict exists $bridges $net]} {
            lappend xs [dict get $bridges $net]
        }
        hwire $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    dict for {net x} $bridges {
        vwire $x $level($net,lower) $level($net,upper)
        via1_at $x $level($net,lower)
        via1_at $x $level($net,upper)
    }
}

# ------------------------------------------------------------------------------
# NMOS row: NM mirror MNX | MNM | MNT, 26 fingers of 7.5/2
# ------------------------------------------------------------------------------
proc input_stage::nm_mirror {x0 y_top} {
    variable vss_top
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 2.0
    set w 7.5
    set pitch    [expr {$l + 0.29}]
    set cy       [expr {$y_top - $w / 2.0}]
    set y_bottom [expr {$y_top - $w}]
    set y_gate   [expr {$y_top + [gate_offset n]}]

    fet mnx n $w $l 9 [expr {$x0 + 4.5 * $pitch}] $cy top
    fet mnm n $w $l 8 [expr {$x0 + 13 * $pitch}] $cy top
    fet mnt n $w $l 9 [expr {$x0 + 21.5 * $pitch}] $cy top
    gate_strap [expr {$x0 + 0.5 * $pitch}] [expr {$x0 + 25.5 * $pitch}] $l $y_gate

    for {set j 0} {$j <= 26} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        if {$j % 2} {
            vwire $x $vss_top $y_bottom 0.23
            mcon_at $x [expr {$y_bottom - $ring_end}]
        } elseif {$j < 9} {
            tap VTP lower $x $y_top
        } elseif {$j < 17} {
            tap NM lower $x $y_top
            mcon_at $x $y_gate
        } else {
            tap TN lower $x $y_top
        }
    }
    ring p [expr {$x0 - $ring_side}] [expr {$y_bottom - $ring_end}] \
        [expr {$x0 + 26 * $pitch + $ring_side}] [expr {$y_top + $ring_gate}]
}

# ------------------------------------------------------------------------------
# NMOS row: MN1/MN2 ABBAABBA with dummies, isolated p-well on TN
# ------------------------------------------------------------------------------
proc input_stage::pair_n {x0 y_top x_vin} {
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 2.0
    set w 10.0
    set pitch    [expr {$l + 0.29}]
    set reach    [expr {$l / 2.0 - 0.08}]
    set cy       [expr {$y_top - $w / 2.0}]
    set y_bottom [expr {$y_top - $w}]
    set y_gate   [expr {$y_top + [gate_offset n]}]
    set y_tail   [expr {$y_bottom - $ring_end}]

    # Units and dummies
    fet mn_dummy_left  n $w $l 1 [expr {$x0 + 0.5 * $pitch}] $cy top
    fet mn_dummy_right n $w $l 1 [expr {$x0 + 17.5 * $pitch}] $cy top
    set pattern {A B B A A B B A}
    for {set k 0} {$k < 8} {incr k} {
        set unit [lindex $pattern $k]
        set x_drain [expr {$x0 + (2 + 2 * $k) * $pitch}]
        fet mn_[string tolower $unit]$k n $w $l 2 $x_drain $cy top
        set left [expr {$x_drain - 0.5 * $pitch}]
        gate_strap $left [expr {$left + $pitch}] $l $y_gate
        set pad [expr {$k % 2 ? $left + $pitch : $left}]
        mcon_at $pad $y_gate
        tap [expr {$unit eq "A" ? "REF" : "FB"}] lower $pad $y_gate
        tap [expr {$unit eq "A" ? "A1" : "A2"}] lower $x_drain $y_top
    }

    # Dummy gates on TN through the end columns
    paint_box li [expr {$x0 - 0.165}] [expr {$y_gate - 0.085}] \
        [expr {$x0 + 0.5 * $pitch + $reach}] [expr {$y_gate + 0.085}]
    paint_box li [expr {$x0 + 17.5 * $pitch - $reach}] [expr {$y_gate - 0.085}] \
        [expr {$x0 + 18 * $pitch + 0.165}] [expr {$y_gate + 0.085}]
    foreach j {0 18} {
        set x [expr {$x0 + $j * $pitch}]
        mcon_at $x $y_gate
        vwire $x $y_top $y_gate 0.23
        tap TN lower $x $y_gate
    }

    # Tail strap
    foreach j {0 1 3 5 7 9 11 13 15 17 18} {
        set x [expr {$x0 + $j * $pitch}]
        vwire $x $y_tail $y_bottom 0.23
        mcon_at $x $y_tail
        via1_at $x $y_tail
    }
    hwire $y_tail $x0 [expr {$x0 + 18 * $pitch}] 0.4

    # TN ring, deep n-well and its VIN ring
    set x1 [expr {$x0 - $ring_side}]
    set x2 [expr {$x0 + 18 * $pitch + $ring_side}]
    set y2 [expr {$y_top + $ring_gate}]
    ring p $x1 $y_tail $x2 $y2
    box values [on_grid [expr {$x1 - 1.5}]]um [on_grid [expr {$y_tail - 1.5}]]um \
        [on_grid [expr {$x2 + 1.5}]]um [on_grid [expr {$y2 + 1.5}]]um
    sky130::mvdeep_nwell_draw
    set y_vin [expr {$y2 + 1.53}]
    mcon_at $x_vin $y_vin
    return $y_vin
}

# ------------------------------------------------------------------------------
# NMOS row: MNM1/MNM2 strip under the bias mirrors and MNC1/MNC2, one ring
# ------------------------------------------------------------------------------
proc input_stage::bias_cascode_n {x0 y_top x_cascode1 x_cascode2} {
    variable vss_top
    variable ring_side
    variable ring_gate
    variable ring_end
    set y_gate [expr {$y_top + [gate_offset n]}]

    # MNM1/MNM2 ABBA, four 1/16 fingers draining B1 B2 B1
    set l 16.0
    set pitch [expr {$l + 0.29}]
    set y_strip_top    [expr {$y_top - 11.6}]
    set y_strip_bottom [expr {$y_strip_top - 1.0}]
    set y_strip_gate   [expr {$y_strip_top + [gate_offset n]}]
    set y_ring         [expr {$y_strip_bottom - $ring_end}]
    fet mnm12 n 1 $l 4 [expr {$x0 + 2 * $pitch}] [expr {$y_strip_top - 0.5}] top
    gate_strap [expr {$x0 + 0.5 * $pitch}] [expr {$x0 + 3.5 * $pitch}] $l $y_strip_gate
    set x_gate [expr {$x0 + 50.5}]
    mcon_at $x_gate $y_strip_gate
    tap X1 lower $x_gate $y_strip_gate
    foreach j {0 2 4} net {B1 B2 B1} {
        tap $net lower [expr {$x0 + $j * $pitch}] $y_strip_top
    }
    foreach j {1 3} {
        set x [expr {$x0 + $j * $pitch}]
        vwire $x $vss_top $y_strip_bottom 0.23
        mcon_at $x $y_ring
    }

    # The bias mirror sources cross the strip between its S/D stripes, over
    # the 16 um gates, to reach the VSS rail.

    # MNB | MNI | MNVC, 4/8 fingers on one diffusion
    set l 8.0
    set pitch [expr {$l + 0.29}]
    set x_bias [expr {$x0 + 1.145}]
    fet mnb  n 4 $l 1 [expr {$x_bias + 0.5 * $pitch}] [expr {$y_top - 2.0}] top
    fet mni  n 4 $l 2 [expr {$x_bias + 2 * $pitch}] [expr {$y_top - 2.0}] top
    fet mnvc n 4 $l 1 [expr {$x_bias + 3.5 * $pitch}] [expr {$y_top - 2.0}] top
    gate_strap [expr {$x_bias + 0.5 * $pitch}] [expr {$x_bias + 3.5 * $pitch}] $l $y_gate
    paint_box li [expr {$x_bias - 0.165}] [expr {$y_gate - 0.085}] \
        [expr {$x_bias + 1.0}] [expr {$y_gate + 0.085}]
    mcon_at $x_bias $y_gate
    foreach j {0 2 4} net {IBN1 VTP VCP} {
        tap $net lower [expr {$x_bias + $j * $pitch}] $y_top
    }
    foreach j {1 3} {
        set x [expr {$x_bias + $j * $pitch}]
        vwire $x $vss_top [expr {$y_top - 4.0}] 0.23
        mcon_at $x $y_ring
    }

    # MNVN 0.5/8
    set x_mnvn [expr {$x0 + 36.095}]
    fet mnvn n 0.5 $l 1 [expr {$x_mnvn + 0.5 * $pitch}] [expr {$y_top - 0.25}] top
    gate_strap [expr {$x_mnvn + 0.5 * $pitch}] [expr {$x_mnvn + 0.5 * $pitch}] $l $y_gate
    paint_box li [expr {$x_mnvn - 0.085}] [expr {$y_gate - 0.085}] \
        [expr {$x_mnvn + 1.0}] [expr {$y_gate + 0.085}]
    mcon_at $x_mnvn $y_gate
    tap IBN2 lower $x_mnvn $y_top
    set x [expr {$x_mnvn + $pitch}]
    vwire $x $vss_top [expr {$y_top - 0.5}] 0.23
    mcon_at $x $y_ring

    # MNC1/MNC2 12/1, under MPC1/MPC2
    set l 1.0
    set pitch [expr {$l + 0.29}]
    fet mnc1 n 6 $l 2 $x_cascode1 [expr {$y_top - 3.0}] top
    fet mnc2 n 6 $l 2 $x_cascode2 [expr {$y_top - 3.0}] top
    gate_strap [expr {$x_cascode1 - 0.5 * $pitch}] [expr {$x_cascode2 + 0.5 * $pitch}] $l $y_gate
    set pad [expr {$x_cascode2 + 0.5 * $pitch}]
    mcon_at $pad $y_gate
    tap IBN2 lower $pad $y_gate
    foreach x [list $x_cascode1 $x_cascode2] net {B1 B2} {
        tap $net lower [expr {$x - $pitch}] $y_top
        tap $net lower [expr {$x + $pitch}] $y_top
    }

    ring p [expr {$x0 - $ring_side}] $y_ring \
        [expr {$x0 + 4 * 16.29 + $ring_side}] [expr {$y_top + $ring_gate}]
}

# ------------------------------------------------------------------------------
# PMOS row: MPB 4 x 23.5/2 and MPT 8 x 20/2, tops on one gate strap
# ------------------------------------------------------------------------------
proc input_stage::mirror_p {x_ring y_top} {
    variable vin_y
    variable tp_y
    variable top
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 2.0
    set pitch  [expr {$l + 0.29}]
    set y_gate [expr {$y_top + [gate_offset p]}]
    set y_ring [expr {$y_top + $ring_gate}]
    set x_mpb  [expr {$x_ring + $ring_side}]
    set x_mpt  [expr {$x_mpb + 4 * $pitch + 1.79}]

    fet mpb p 23.5 $l 4 [expr {$x_mpb + 2 * $pitch}] [expr {$y_top - 11.75}] top
    fet mpt p 20   $l 8 [expr {$x_mpt + 4 * $pitch}] [expr {$y_top - 10}] top
    gate_strap [expr {$x_mpb + 0.5 * $pitch}] [expr {$x_mpt + 7.5 * $pitch}] $l $y_gate

    # MPB drains on the gate strap, MPT drains to TP
    foreach {x_first count drain_to} [list $x_mpb 4 strap $x_mpt 8 tp] {
        for {set j 0} {$j <= $count} {incr j} {
            set x [expr {$x_first + $j * $pitch}]
            if {$j % 2 == 0} {
                vwire $x $y_top $vin_y 0.23
                via1_at $x $vin_y
                mcon_at $x $y_ring
            } elseif {$drain_to eq "strap"} {
                vwire $x $y_top $y_gate 0.23
                mcon_at $x $y_gate
            } else {
                vwire $x $y_top $tp_y 0.23
                via1_at $x $tp_y
            }
        }
    }
    set x_pad [expr {$x_mpb + 1.5 * $pitch}]
    mcon_at $x_pad $y_gate
    pin_riser IBP1 $x_pad $y_gate $top

    well_ring $x_ring [expr {$y_top - 23.5 - $ring_end}] \
        [expr {$x_mpt + 8 * $pitch + $ring_side}] $y_ring
    return [expr {$x_mpt + $pitch}]
}

# ------------------------------------------------------------------------------
# PMOS row: MP1/MP2 ABBAABBA between MSW halves, dummies at both ends, well TP
# ------------------------------------------------------------------------------
proc input_stage::pair_p {x0 y_bottom pin_units} {
    variable tp_y
    variable top
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 1.5
    set w 25.0
    set pitch  [expr {$l + 0.29}]
    set reach  [expr {$l / 2.0 - 0.08}]
    set y_top  [expr {$y_bottom + $w}]
    set cy     [expr {$y_bottom + $w / 2.0}]
    set y_gate [expr {$y_bottom - [gate_offset p]}]
    set y_ring [expr {$y_top + $ring_end}]

    # Units and dummies, pins taken from the units listed in pin_units
    fet mp_dummy_left  p $w $l 1 [expr {$x0 + 0.5 * $pitch}] $cy bottom
    fet mp_dummy_right p $w $l 1 [expr {$x0 + 25.5 * $pitch}] $cy bottom
    set pattern {M M A B B A A B B A M M}
    array set gate_net  {M IBP2 A REF B FB}
    array set drain_net {M NM A B1 B B2}
    for {set k 0} {$k < 12} {incr k} {
        set unit [lindex $pattern $k]
        set x_drain [expr {$x0 + (2 + 2 * $k) * $pitch}]
        fet mp_[string tolower $unit]$k p $w $l 2 $x_drain $cy bottom
        set left [expr {$x_drain - 0.5 * $pitch}]
        gate_strap $left [expr {$left + $pitch}] $l $y_gate
        set pad [expr {$k % 2 ? $left + $pitch : $left}]
        mcon_at $pad $y_gate
        tap $gate_net($unit) upper $pad $y_gate
        tap $drain_net($unit) upper $x_drain $y_bottom
        if {[dict exists $pin_units $k]} {
            set net [dict get $pin_units $k]
            if {$net eq $gate_net($unit)} {
                pin_riser $net $pad $y_gate $top
            } else {
                pin_riser $net $x_drain $y_top $top
            }
        }
    }

    # Dummy gates on TP through the end columns
    paint_box li [expr {$x0 - 0.165}] [expr {$y_gate - 0.085}] \
        [expr {$x0 + 0.5 * $pitch + $reach}] [expr {$y_gate + 0.085}]
    paint_box li [expr {$x0 + 25.5 * $pitch - $reach}] [expr {$y_gate - 0.085}] \
        [expr {$x0 + 26 * $pitch + 0.165}] [expr {$y_gate + 0.085}]
    foreach j {0 26} {
        set x [expr {$x0 + $j * $pitch}]
        mcon_at $x $y_gate
        vwire $x $y_bottom $y_gate 0.23
    }

    # Sources and well to TP
    for {set j 0} {$j <= 26} {incr j} {
        if {$j % 2 == 0 && $j != 0 && $j != 26} continue
        set x [expr {$x0 + $j * $pitch}]
        vwire $x $y_top $tp_y 0.23
        via1_at $x $tp_y
        mcon_at $x $y_ring
    }

    well_ring [expr {$x0 - $ring_side}] [expr {$y_bottom - $ring_gate}] \
        [expr {$x0 + 26 * $pitch + $ring_side}] $y_ring
    return [expr {$x0 + 26 * $pitch}]
}

# ------------------------------------------------------------------------------
# PMOS row: MPR diode, 8 x 25/1.5
# ------------------------------------------------------------------------------
proc input_stage::diode_vh {x0 y_bottom} {
    variable vin_y
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 1.5
    set w 25.0
    set pitch  [expr {$l + 0.29}]
    set y_top  [expr {$y_bottom + $w}]
    set y_gate [expr {$y_bottom - [gate_offset p]}]
    set y_ring [expr {$y_top + $ring_end}]

    fet mpr p $w $l 8 [expr {$x0 + 4 * $pitch}] [expr {$y_bottom + $w / 2.0}] bottom
    gate_strap [expr {$x0 + 0.5 * $pitch}] [expr {$x0 + 7.5 * $pitch}] $l $y_gate
    for {set j 0} {$j <= 8} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        if {$j % 2} {
            mcon_at $x $y_gate
            tap VH upper $x $y_bottom
        } else {
            vwire $x $y_top $vin_y 0.23
            via1_at $x $vin_y
            mcon_at $x $y_ring
        }
    }
    well_ring [expr {$x0 - $ring_side}] [expr {$y_bottom - $ring_gate}] \
        [expr {$x0 + 8 * $pitch + $ring_side}] $y_ring
}

# ------------------------------------------------------------------------------
# PMOS row: RSW snake, both ends at the bottom, guard ring on VSS
# ------------------------------------------------------------------------------
# Magic 8.3.629 writes the RPM layer of this resistor only in the first CIF
# pass of a session (GDS write or full DRC). Write the GDS before any DRC,
# or the extracted resistor becomes res_generic_po.
proc input_stage::switch_resistor {xc yc x_vss} {
    place rsw sky130_fd_pr__res_high_po_0p35 $xc $yc \
        w 0.35 l 24.25 nx 20 snake 1 guard 1 hv_guard 1
    set y_end [expr {$yc - 11.6}]
    foreach x [list [expr {$xc - 7.885}] [expr {$xc + 7.885}]] net {VH IBP2} {
        mcon_at $x $y_end
        tap $net upper $x $y_end
    }
    set x_guard [expr {$xc + 8.685}]
    mcon_at $x_guard $yc
    paint_box m1 [expr {$x_guard - 0.145}] [expr {$yc - 0.13}] $x_vss [expr {$yc + 0.13}]
}

# ------------------------------------------------------------------------------
# PMOS row: MPF1 | MPD | MPF2, 16/11 fingers on one diffusion
# ------------------------------------------------------------------------------
proc input_stage::load_p {x0 y_bottom} {
    variable vin_y
    variable top
    variable ring_side
    variable ring_gate
    variable ring_end
    set l 11.0
    set w 16.0
    set pitch  [expr {$l + 0.29}]
    set y_top  [expr {$y_bottom + $w}]
    set cy     [expr {$y_bottom + $w / 2.0}]
    set y_gate [expr {$y_bottom - [gate_offset p]}]
    set y_ring [expr {$y_top + $ring_end}]

    fet mpf1 p $w $l 1 [expr {$x0 + 0.5 * $pitch}] $cy bottom
    fet mpd  p $w $l 2 [expr {$x0 + 2 * $pitch}] $cy bottom
    fet mpf2 p $w $l 1 [expr {$x0 + 3.5 * $pitch}] $cy bottom
    gate_strap [expr {$x0 + 0.5 * $pitch}] [expr {$x0 + 3.5 * $pitch}] $l $y_gate

    foreach j {0 4} net {A1 A2} {
        set x [expr {$x0 + $j * $pitch}]
        tap $net upper $x $y_bottom
        pin_riser $net $x $y_top $top
    }
    foreach j {1 3} {
        set x [expr {$x0 + $j * $pitch}]
        vwire $x $y_top $vin_y 0.23
        via1_at $x $vin_y
        mcon_at $x $y_ring
    }
    set x [expr {$x0 + 2 * $pitch}]
    mcon_at $x $y_gate
    tap VTP upper $x $y_bottom

    well_ring [expr {$x0 - $ring_side}] [expr {$y_bottom - $ring_gate}] \
        [expr {$x0 + 4 * $pitch + $ring_side}] $y_ring
}

# ------------------------------------------------------------------------------
# PMOS row: MPVC and the cascodes MPC1/MPC2 on one VCP gate strap
# ------------------------------------------------------------------------------
proc input_stage::cascode_p {x_mpvc x_cascode1 x_cascode2 y_bottom} {
    variable vin_y
    variable ring_side
    variable ring_gate
    variable ring_end
    set y_gate [expr {$y_bottom - [gate_offset p]}]
    set y_ring [expr {$y_bottom + 6.0 + $ring_end}]

    fet mpvc p 1 3 1 $x_mpvc [expr {$y_bottom + 0.5}] bottom
    fet mpc1 p 6 1 2 $x_cascode1 [expr {$y_bottom + 3}] bottom
    fet mpc2 p 6 1 2 $x_cascode2 [expr {$y_bottom + 3}] bottom
    paint_box li [expr {$x_mpvc - 1.42}] [expr {$y_gate - 0.085}] \
        [expr {$x_cascode2 + 1.065}] [expr {$y_gate + 0.085}]

    # MPVC diode and source
    set x_drain [expr {$x_mpvc - 1.645}]
    paint_box li [expr {$x_drain - 0.165}] [expr {$y_gate - 0.085}] \
        [expr {$x_mpvc + 1.0}] [expr {$y_gate + 0.085}]
    mcon_at $x_drain $y_gate
    tap VCP upper $x_drain $y_bottom
    set x_source [expr {$x_mpvc + 1.645}]
    vwire $x_source [expr {$y_bottom + 1.0}] $vin_y 0.23
    via1_at $x_source $vin_y
    mcon_at $x_source $y_ring

    # Cascode sources
    foreach x [list $x_cascode1 $x_cascode2] net {A1 A2} {
        tap $net upper [expr {$x - 1.29}] $y_bottom
        tap $net upper [expr {$x + 1.29}] $y_bottom
    }

    well_ring [expr {$x_drain - $ring_side}] [expr {$y_bottom - $ring_gate}] \
        [expr {$x_cascode2 + 1.29 + $ring_side}] $y_ring
}

# ==============================================================================
# liptrak_ea_input
# ==============================================================================
proc draw_input_stage {} {
    namespace eval input_stage {
        variable taps
        variable pins
        variable level
        array unset taps
        array unset level
        set pins {}
    }
    set saved_snap [snap]
    snap internal
    cellname create liptrak_ea_input
    load liptrak_ea_input

    # Floor plan
    set width       191.5
    set n_top       15.4
    set p_bottom    29.0
    set top         [expr {$p_bottom + 31.6}]
    set x_cascode1  183.4
    set x_cascode2  187.47
    set ::input_stage::top      $top
    set ::input_stage::vss_top  0.9
    set ::input_stage::tp_y     [expr {$p_bottom + 26.8}]
    set ::input_stage::vin_y    [expr {$p_bottom + 28.2}]
    set vin_y $::input_stage::vin_y

    # Channel levels and bridges
    set lower   {VTP B1 B2 {TN NM IBN1 VCP X1} {REF IBN2} {FB VSS} A1 A2}
    set upper   {{NM A1} {B1 A2} {B2 VTP VCP VH} REF FB IBP2}
    set bridges {NM 37.5  B1 47.5  B2 51.1  REF 84.0  FB 85.9
                 A1 114.0 A2 115.0 VTP 148.0 VCP 165.0}
    foreach group $lower index {0 1 2 3 4 5 6 7} {
        foreach net $group {
            set ::input_stage::level($net,lower) [expr {$n_top + 2.2 + 0.7 * $index}]
        }
    }
    foreach group $upper index {0 1 2 3 4 5} {
        foreach net $group {
            set ::input_stage::level($net,upper) [expr {$n_top + 8.0 + 0.7 * $index}]
        }
    }

    # NMOS row
    input_stage::nm_mirror 4.445 $n_top
    set y_vin [input_stage::pair_n 69.0 $n_top 88.0]
    input_stage::bias_cascode_n 124.745 $n_top $x_cascode1 $x_cascode2

    # PMOS row
    set x_tp_first [input_stage::mirror_p 3.5 [expr {$p_bottom + 23.5}]]
    set x_tp_last  [input_stage::pair_p 38.555 $p_bottom {0 IBP2 3 FB 4 B2 5 B1 6 REF}]
    input_stage::diode_vh 89.935 $p_bottom
    input_stage::switch_resistor 115.36 [expr {$p_bottom + 11.45}] 125.5
    input_stage::load_p 128.28 $p_bottom
    input_stage::cascode_p 178.975 $x_cascode1 $x_cascode2 $p_bottom

    # One VIN well under the loads and the cascodes
    input_stage::paint_box nwell 174.8 [expr {$p_bottom - 1.775}] 176.0 [expr {$p_bottom + 7.275}]

    # X1 and X2 run straight from MNC to MPC, X2 on to its pin
    input_stage::vwire $x_cascode1 $n_top $p_bottom
    input_stage::tap X1 lower $x_cascode1 $::input_stage::level(X1,lower)
    input_stage::vwire $x_cascode2 $n_top $p_bottom
    input_stage::pin_riser X2 $x_cascode2 [expr {$p_bottom + 6.0}] $top

    # Channel risers to the top edge
    foreach {net x} {TN 86.6 IBN1 144.0 IBN2 154.5} {
        set y $::input_stage::level($net,lower)
        input_stage::tap $net lower $x $y
        input_stage::pin_riser $net $x $y $top
    }
    input_stage::draw_tracks $bridges

    # TP track
    input_stage::hwire $::input_stage::tp_y $x_tp_first $x_tp_last 0.4
    input_stage::via1_at 36.0 $::input_stage::tp_y
    input_stage::pin_riser TP 36.0 $::input_stage::tp_y $top

    # VIN rail, pins and the deep n-well ring
    input_stage::paint_box m2 0 [expr {$vin_y - 0.8}] $width [expr {$vin_y + 0.8}]
    foreach x {13.0 100.0 180.0} {
        input_stage::paint_box m2 [expr {$x - 1.0}] $vin_y [expr {$x + 1.0}] [expr {$top - 2.0}]
        lappend ::input_stage::pins [list VIN $x 2.0]
    }
    input_stage::vwire 88.0 $y_vin $vin_y
    input_stage::via1_at 88.0 $vin_y

    # VSS rail and risers, the middle one jogs past the NMOS ring
    set y_pad [expr {$top - 2.16}]
    set y_jog $::input_stage::level(VSS,lower)
    input_stage::paint_box m1 0 0 $width 1.2
    input_stage::paint_box m1 0.5 0 2.5 [expr {$y_pad + 0.16}]
    input_stage::paint_box m1 118.0 0 119.0 $y_jog
    input_stage::paint_box m1 125.0 $y_jog 126.0 [expr {$y_pad + 0.16}]
    input_stage::via1_at 118.5 $y_jog
    input_stage::via1_at 125.5 $y_jog
    input_stage::hwire $y_jog 118.5 125.5
    foreach x {1.0 1.5 2.0 125.0 125.5 126.0} {
        input_stage::via1_at $x $y_pad
    }
    lappend ::input_stage::pins {VSS 1.5 2.0} {VSS 125.5 2.0}

    # Pins
    set pin_list {}
    foreach entry $::input_stage::pins {
        lassign $entry net x pin_width
        input_stage::paint_box m2 [expr {$x - $pin_width / 2.0}] [expr {$top - 2.0}] \
            [expr {$x + $pin_width / 2.0}] $top
        label $net c metal2
        port make
        lappend pin_list [list $net $x $pin_width]
    }
    set ::liptrak_pins(liptrak_ea_input) [lsort -real -index 1 $pin_list]
    set ::liptrak_size(liptrak_ea_input) [list $width $top]
    snap $saved_snap
}
