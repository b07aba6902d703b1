# ==============================================================================
# clamps.tcl   clamp, lift servo and GATE hold subcell
# ==============================================================================

namespace eval clamps {
    variable devices [dict create]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is known by its first strip x0 and its finger pitch.  Strip k sits
# at x0 + k * pitch, with drains on even strips and sources on odd ones.
proc clamps::strip {name k} {
    variable devices
    set device [dict get $devices $name]
    return [expr {[dict get $device x0] + $k * [dict get $device pitch]}]
}

# pfets hang from the bottom of their diffusion with the gate row below it,
# nfets from the top of their diffusion with the gate row above it.  Gate
# contacts carry li only, so that drain strips can cross the gate row in m1.
proc clamps::place {name type w l nf x0 edge} {
    variable devices
    set bottom [expr {$type eq "pfet"}]
    set def [kit_fet $type $w $l $nf [expr {!$bottom}] $bottom]
    set pitch [expr {$l + 0.29}]
    set cx [expr {$x0 + $nf * $pitch / 2.0}]
    if {$type eq "pfet"} {
        set cy [expr {$edge + $w / 2.0 - 0.18}]
    } else {
        set cy [expr {$edge - $w / 2.0 + 0.155}]
    }
    select clear
    getcell $def child 0 0 parent [um $cx] [um $cy]
    identify $name
    select clear
    dict set devices $name [dict create nf $nf x0 $x0 pitch $pitch]
}

proc clamps::strips {name terminal y1 y2 {half 0.115}} {
    variable devices
    set first [expr {$terminal eq "drain" ? 0 : 1}]
    for {set k $first} {$k <= [dict get $devices $name nf]} {incr k 2} {
        set x [strip $name $k]
        rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

proc clamps::gate_bar {name y} {
    variable devices
    set nf [dict get $devices $name nf]
    rect li [expr {[strip $name 0] + 0.145}] [expr {$y - 0.085}] \
        [expr {[strip $name $nf] - 0.145}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Clamp cell
# ------------------------------------------------------------------------------
proc draw_clamps {} {
    set cell liptrak_ea_clamp
    set clamps::devices [dict create]

    # Empty cell, even when a copy was loaded from disk
    load $cell -force
    select top cell
    select area
    delete

    # ------------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------------
    # gap is measured from the last strip of the device before.  A gate either
    # has its own pad on the left or shares the li gate row of the device
    # before (link).
    #      name   w      l     nf  gap   gate  drain  gate   source
    set pfets {
        {MKC    2      0.5   1   0     pad   VSS    BRDY   IBN3}
        {MZH    4      0.5   1   1.0   link  Z      BRDY   VIN}
        {MHOLD  20     0.5   1   1.0   link  GATE   BRDY   VIN}
        {MAWR   4      0.5   1   1.6   pad   VAR    VAR    VIN}
        {MAWC   10     1     2   3.5   pad   IBP3   IBP3   VAR}
        {MCG    5      0.5   1   3.5   pad   GATE   K      VIN}
        {MSR    18.8   2     25  1.6   pad   K      IBP1   VIN}
        {MSC    10     1     4   3.5   pad   SD     G      SENSE}
        {MSE    0.5    1     1   3.5   pad   G      G      DRAIN}
        {MXGS   4.7    2     1   3.5   pad   XG     IBP1   VIN}
        {MXR    1      0.5   1   1.6   pad   XR     XR     VIN}
        {MRH    18.75  0.75  4   1.6   pad   VH2    VH2    VIN}
        {MRC    20     0.5   2   1.6   pad   VH3    VH3    VH2}
        {MGC    20     0.5   8   1.0   link  SKG    VH3    GATE}
        {MSP    1      1     1   1.6   pad   SKP    SKP    VIN}
        {MSQ    12     1     1   1.0   link  MG     SKP    VIN}
        {MMD    1      0.5   1   1.6   pad   MG     MG     VIN}
        {MOM    20     0.5   4   1.0   link  GATE   MG     VIN}
    }
    set nfets {
        {MSD    8      2     2   0     pad   SD     SD     VSS}
        {MSM    1      2     1   1.0   link  K      SD     VSS}
        {MSEB   2      2     1   1.6   pad   G      IBN3   VSS}
        {MXS    6      2     1   1.0   link  XR     IBN3   VSS}
        {MXG    10     0.5   4   1.6   pad   XG     XG     XR}
        {MTH    0.5    8     1   1.6   pad   VH3    IBN3   VSS}
        {MSKD   1      1     1   1.6   pad   SKG    SKG    VSS}
        {MSI    1      1     1   1.0   link  SKP    SKG    VSS}
        {MMT    8      2     1   1.6   pad   MMT    IBN3   VSS}
        {MMS    4      0.5   1   1.6   pad   MG     ODS    MMT}
    }
    set pfet_x0    5.7
    set nfet_x0    46.5
    set own_wells  {MAWC MSC MSE}

    # Every net reaches its channel track on m2 columns of its own.  The row
    # gaps, the drain offsets and the pin places below keep the columns of
    # different nets at least 0.6 apart, so check them again after moving a
    # device.  SENSE and DRAIN drop from their pins straight onto the source
    # bars of their own wells and take no track.
    set drain_offset [dict create MTH 2.0]
    set bar_pins     [dict create SENSE MSC DRAIN MSE]
    set vss_pins     {2.0 42.0}
    set vin_pins     {27.0 50.0 124.0}
    set vin_straps   {12.3 60.0 100.0}
    set pins {
        {BRDY 5.0} {Z 8.0} {GATE 10.0} {IBP3 14.0} {K 18.5} {IBP1 23.0}
        {IBN3 68.0} {SENSE 85.5} {DRAIN 94.5} {XR 102.5} {ODS 106.0} {XG 108.5}
    }

    # ------------------------------------------------------------------------
    # Horizontal plan
    # ------------------------------------------------------------------------
    set rows [dict create]
    set columns {}
    foreach row {pfet nfet} {
        set x [expr {$row eq "pfet" ? $pfet_x0 : $nfet_x0}]
        set first 1
        foreach spec [set ${row}s] {
            lassign $spec name w l nf gap gate drain gate_net source
            set pitch [expr {$l + 0.29}]
            set x0 [expr {$first ? $x : $x + $gap}]
            set first 0
            set x [expr {$x0 + $nf * $pitch}]
            set drain_x $x0
            if {[dict exists $drain_offset $name]} {
                set drain_x [expr {$x0 + [dict get $drain_offset $name]}]
            }
            dict set rows $name [dict create row $row w $w l $l nf $nf x0 $x0 end $x \
                pitch $pitch gap $gap gate $gate drain $drain gate_net $gate_net \
                source $source drain_x $drain_x]

            # Terminal columns.  A diode drain joins its gate pad column.
            if {$gate eq "pad"} {
                lappend columns [list $gate_net [expr {$x0 - 0.7}] $row gate $name]
            }
            if {$drain ne $gate_net || $gate ne "pad"} {
                lappend columns [list $drain $drain_x $row drain $name]
            }
            if {$source ni {VIN VSS} && ![dict exists $bar_pins $source]} {
                lappend columns [list $source [expr {$x0 + $pitch}] $row source $name]
            }
        }
        if {$row eq "pfet"} {
            set pfet_left  [expr {$pfet_x0 - 1.9}]
            set pfet_right [expr {$x + 0.9}]
        }
    }
    set width [expr {ceil(($pfet_right + 3.0) * 2.0) / 2.0}]
    lappend vss_pins [expr {$width - 2.0}]

    # The MKC drain meets VSS on the strap of the left VSS pin
    lappend columns [list VSS [lindex $vss_pins 0] strap strap {}]
    foreach entry $pins {
        lassign $entry net x
        if {![dict exists $bar_pins $net]} {
            lappend columns [list $net $x pin pin {}]
        }
    }

    # ------------------------------------------------------------------------
    # Channel tracks, packed from the bottom in order of their left ends
    # ------------------------------------------------------------------------
    set spans [dict create]
    foreach column $columns {
        lassign $column net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] \
        {list $net [lindex [dict get $spans $net] 0]}]]
    set track_ends {}
    set track [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] x1 x2
        set t 0
        while {$t < [llength $track_ends] && [lindex $track_ends $t] + 0.8 > $x1} {
            incr t
        }
        if {$t == [llength $track_ends]} {
            lappend track_ends $x2
        } else {
            lset track_ends $t $x2
        }
        dict set track $net $t
    }

    # ------------------------------------------------------------------------
    # Vertical plan, bottom up
    # ------------------------------------------------------------------------
    set vss_rail_top    2.0
    set nfet_source_y   2.8
    set nfet_top        13.4
    set nfet_gate_y     [expr {$nfet_top + 0.275}]
    set nfet_drain_y    [expr {$nfet_top + 0.86}]
    set track_y0        [expr {$nfet_top + 1.7}]
    set pfet_bottom     [expr {$track_y0 + 0.8 * ([llength $track_ends] - 1) + 2.3}]
    set lower_tap_y     [expr {$pfet_bottom - 1.6}]
    set pfet_drain_y    [expr {$pfet_bottom - 0.91}]
    set pfet_gate_y     [expr {$pfet_bottom - 0.32}]
    set pfet_source_y   [expr {$pfet_bottom + 20.75}]
    set vin_rail_y      [expr {$pfet_bottom + 22.5}]
    set pfet_well_top   [expr {$pfet_bottom + 23.6}]
    set top [expr {ceil(($pfet_well_top + 0.6 + 0.29 + 0.3 + 2.0) * 2.0) / 2.0}]

    # Source bars of the separate wells sit just above their diffusion, so
    # that the well taps under them stay close to it
    dict for {name device} $rows {
        if {$name in $own_wells} {
            set y [expr {$pfet_bottom + [dict get $device w] + 0.75}]
        } elseif {[dict get $device row] eq "pfet"} {
            set y $pfet_source_y
        } else {
            set y $nfet_source_y
        }
        dict set rows $name source_y $y
    }

    # ------------------------------------------------------------------------
    # Devices and their own wiring
    # ------------------------------------------------------------------------
    dict for {name device} $rows {
        dict with device {
            if {$row eq "pfet"} {
                clamps::place $name pfet $w $l $nf $x0 $pfet_bottom
                set diff_top [expr {$pfet_bottom + $w}]
                clamps::strips $name drain $pfet_bottom [expr {$pfet_drain_y - 0.2}]
                if {$source eq "VIN"} {
                    clamps::strips $name source $diff_top [expr {$vin_rail_y - 1.0}]
                } else {
                    clamps::strips $name source $diff_top [expr {$source_y + 0.3}]
                }
                set gate_y $pfet_gate_y
                set drain_y $pfet_drain_y
            } else {
                clamps::place $name nfet $w $l $nf $x0 $nfet_top
                set diff_bottom [expr {$nfet_top - $w}]
                clamps::strips $name drain $nfet_top [expr {$nfet_drain_y + 0.2}]
                if {$source eq "VSS"} {
                    clamps::strips $name source $diff_bottom $vss_rail_top
                } else {
                    clamps::strips $name source $diff_bottom [expr {$source_y - 0.3}]
                }
                set gate_y $nfet_gate_y
                set drain_y $nfet_drain_y
            }
            clamps::gate_bar $name $gate_y

            # Drain bar
            set last_drain [expr {$nf - $nf % 2}]
            set bar_x1 [expr {$x0 - 0.115}]
            set bar_x2 [expr {max($x0 + $last_drain * $pitch + 0.115, $drain_x + 0.16)}]
            if {$drain eq $gate_net && $gate eq "pad"} {
                set bar_x1 [expr {$x0 - 0.86}]
                via1_pad [expr {$x0 - 0.7}] $drain_y
            } else {
                via1_pad $drain_x $drain_y
            }
            rect m1 $bar_x1 [expr {$drain_y - 0.2}] $bar_x2 [expr {$drain_y + 0.2}]

            # Source bar
            if {$source ni {VIN VSS}} {
                set last_source [expr {$nf - 1 + $nf % 2}]
                if {$name in $own_wells} {
                    set bar_x1 [expr {$x0 - 0.3}]
                    set bar_x2 [expr {$end + 0.3}]
                } else {
                    set bar_x1 [expr {$x0 + $pitch - 0.16}]
                    set bar_x2 [expr {$x0 + $last_source * $pitch + 0.16}]
                }
                rect m1 $bar_x1 [expr {$source_y - 0.3}] $bar_x2 [expr {$source_y + 0.3}]
                if {![dict exists $bar_pins $source]} {
                    via1_pad [expr {$x0 + $pitch}] $source_y
                }
            }

            # Gate pad, or li across from the device before
            if {$gate eq "pad"} {
                set pad_x [expr {$x0 - 0.7}]
                rect li [expr {$pad_x - 0.165}] [expr {$gate_y - 0.085}] \
                    [expr {$x0 + 0.2}] [expr {$gate_y + 0.085}]
                mcon_pad $pad_x $gate_y
                via1_pad $pad_x $gate_y
            } else {
                rect li [expr {$x0 - $gap - 0.2}] [expr {$gate_y - 0.085}] \
                    [expr {$x0 + 0.2}] [expr {$gate_y + 0.085}]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Columns and channel tracks
    # ------------------------------------------------------------------------
    foreach column $columns {
        lassign $column net x row terminal name
        set track_y [expr {$track_y0 + 0.8 * [dict get $track $net]}]
        switch -- $row/$terminal {
            pfet/gate   {set y $pfet_gate_y}
            pfet/drain  {set y $pfet_drain_y}
            nfet/gate   {set y $nfet_gate_y}
            nfet/drain  {set y $nfet_drain_y}
            strap/strap {set y $track_y}
            pin/pin     {set y [expr {$top - 2.0}]}
            default     {set y [dict get $rows $name source_y]}
        }
        rect m2 [expr {$x - 0.16}] [expr {min($y, $track_y) - 0.16}] \
            [expr {$x + 0.16}] [expr {max($y, $track_y) + 0.16}]
        via1_pad $x $track_y
    }
    dict for {net span} $spans {
        lassign $span x1 x2
        set track_y [expr {$track_y0 + 0.8 * [dict get $track $net]}]
        rect m1 [expr {$x1 - 0.2}] [expr {$track_y - 0.2}] \
            [expr {$x2 + 0.2}] [expr {$track_y + 0.2}]
    }

    # Pins straight down onto the source bars
    foreach entry $pins {
        lassign $entry net x
        if {[dict exists $bar_pins $net]} {
            set y [dict get $rows [dict get $bar_pins $net] source_y]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$top - 2.0}]
            via1_pad $x $y
        }
    }

    # ------------------------------------------------------------------------
    # Supply rails
    # ------------------------------------------------------------------------
    rect m1 0.3 0 [expr {$width - 0.3}] $vss_rail_top
    rect m1 $pfet_left [expr {$vin_rail_y - 1.0}] $pfet_right [expr {$vin_rail_y + 1.0}]

    # ------------------------------------------------------------------------
    # Wells of the pfet row
    # ------------------------------------------------------------------------
    # The VIN well keeps 2.0 from each separate well (nwell.8).  A second tap
    # row under the drain bars keeps every p-diffusion within 15 um of an
    # n-tap (LU.3).  It is tied to VIN where the straps cross.
    set well_y1 [expr {$lower_tap_y - 0.5}]
    rect nwell $pfet_left $well_y1 $pfet_right $pfet_well_top
    set cuts {}
    foreach name $own_wells {
        set x1 [expr {[dict get $rows $name x0] - 0.145}]
        set x2 [expr {[dict get $rows $name end] + 0.145}]
        erase_rect nwell [expr {$x1 - 2.5}] $well_y1 [expr {$x2 + 2.5}] $pfet_well_top
        lappend cuts [expr {$x1 - 2.5}] [expr {$x2 + 2.5}]
    }
    foreach name $own_wells {
        set x1 [expr {[dict get $rows $name x0] - 0.145}]
        set x2 [expr {[dict get $rows $name end] + 0.145}]
        set tap_y [dict get $rows $name source_y]
        rect nwell [expr {$x1 - 0.5}] [expr {$pfet_bottom - 0.6}] \
            [expr {$x2 + 0.5}] [expr {$tap_y + 0.5}]
        tap mvnsd $x1 [expr {$tap_y - 0.145}] $x2 [expr {$tap_y + 0.145}]
        mcon_row [expr {$x1 + 0.35}] [expr {$x2 - 0.35}] $tap_y
    }
    set tap_x1 [expr {$pfet_left + 0.5}]
    foreach {cut1 cut2} [concat $cuts [expr {$pfet_right - 0.5}] 0] {
        set tap_x2 [expr {$cut1 - 0.5}]
        if {$tap_x2 - $tap_x1 > 2.0} {
            foreach y [list $vin_rail_y $lower_tap_y] {
                tap mvnsd $tap_x1 [expr {$y - 0.145}] $tap_x2 [expr {$y + 0.145}]
            }
            mcon_row [expr {$tap_x1 + 0.5}] [expr {$tap_x2 - 0.5}] $vin_rail_y
        }
        set tap_x1 [expr {max($tap_x1, $cut2 + 0.5)}]
    }
    foreach x $vin_straps {
        mcon_pad $x $lower_tap_y
        via1_pad $x $lower_tap_y
        via1_pad $x $vin_rail_y
        rect m2 [expr {$x - 0.16}] $lower_tap_y [expr {$x + 0.16}] $vin_rail_y
    }

    # ------------------------------------------------------------------------
    # Substrate ring and wide straps
    # ------------------------------------------------------------------------
    tap_ring mvpsd 0 0 $width [expr {$top - 2.3}]
    mcon_row 0.5 [expr {$width - 0.5}] 0.145

    foreach x $vss_pins {
        rect m2 [expr {$x - 1.0}] 0.3 [expr {$x + 1.0}] [expr {$top - 2.0}]
        via1_field [expr {$x - 1.0}] 0.3 [expr {$x + 1.0}] [expr {$vss_rail_top - 0.1}]
    }
    foreach x $vin_pins {
        rect m2 [expr {$x - 1.0}] [expr {$vin_rail_y - 0.9}] \
            [expr {$x + 1.0}] [expr {$top - 2.0}]
        via1_field [expr {$x - 1.0}] [expr {$vin_rail_y - 0.9}] \
            [expr {$x + 1.0}] [expr {$vin_rail_y + 0.9}]
    }

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    set pin_list {}
    foreach x $vss_pins {lappend pin_list [list VSS $x 2.0]}
    foreach x $vin_pins {lappend pin_list [list VIN $x 2.0]}
    foreach entry $pins {lappend pin_list [list {*}$entry 0.6]}
    set pin_list [lsort -real -index 1 $pin_list]
    foreach entry $pin_list {
        pin {*}$entry $top
    }

    select clear
    set ::liptrak_pins($cell) $pin_list
    set ::liptrak_size($cell) [list [format %.3f $width] [format %.3f $top]]
}
