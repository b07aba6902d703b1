# ==============================================================================
# compensation.tcl   Rz, stacked Cc and second stage subcell
# ==============================================================================

namespace eval compensation {
    variable defs [dict create]
}

# Contact of the given size centred on (x, y), with both metals padded
proc compensation::via {type x y} {
    set half  [expr {[dict get {via1 0.26 via2 0.28 via3 0.32} $type] / 2.0}]
    set pad   [expr {$half + 0.06}]
    set lower [dict get {via1 m1 via2 m2 via3 m3} $type]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $type]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit generator cell, one per parameter set, placed by origin and orientation
proc compensation::device {name type orient x y args} {
    variable defs
    set key "$type $args"
    if {![dict exists $defs $key]} {
        box 0 0 0 0
        magic::gencell sky130::$type compensation_tmp {*}$args
        dict set defs $key [instance list celldef compensation_tmp]
        select cell compensation_tmp
        delete
    }
    select clear
    getcell [dict get $defs $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Transistor placed by the centre of its diffusion.  With gate contacts on one
# side only, the generator centres the cell on diffusion plus contact row, so
# the origin sits that far (0.18 p, 0.155 n) towards the contacts.
proc compensation::fet {name type w l nf orient x y gate_side} {
    set topc [expr {$gate_side eq "top"}]
    set botc [expr {$gate_side eq "bottom"}]
    set shift [expr {($topc - $botc) * ($type eq "pfet" ? 0.18 : 0.155)}]
    lassign [dict get [dict create 0 {0 1} 90 {1 0} 180 {0 -1} 270 {-1 0}] $orient] ux uy
    device $name sky130_fd_pr__${type}_g5v0d10v5 $orient \
        [expr {$x + $ux * $shift}] [expr {$y + $uy * $shift}] \
        w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc
}

# Tap strip 0.29 wide with li on its centre line and contacts away from the ends
proc compensation::tap {type x1 y1 x2 y2 {inset 0.3}} {
    set contact [dict get {mvpsd mvpsc mvnsd mvnsc} $type]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect $contact [expr {$x1 + $inset}] [expr {$yc - 0.085}] \
            [expr {$x2 - $inset}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + $inset}] \
            [expr {$xc + 0.085}] [expr {$y2 - $inset}]
    }
}

# m1 over an li line, tied down by a row of mcons
proc compensation::strap {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect mcon [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.1}] [expr {$xc + 0.085}] [expr {$y2 - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Stacked Cc
# ------------------------------------------------------------------------------
# Each unit is a cap_mim_m3_1 (GATE on met3, Z on met4) under a cap_mim_m3_2
# (Z on met4, GATE on met5) of the same size.  Columns alternate in mirror
# image, so the met3 contact strips of two columns share one gap (where met4
# and via4 lift GATE to met5) and the met4 contact strips of the next two
# share the other gap.
proc compensation::draw_cc {x0 y0 columns rows} {
    set unit     25.0
    set gate_gap 3.9
    set z_gap    4.8
    set row_gap  2.0

    set x $x0
    set col_x {}
    for {set j 0} {$j < $columns} {incr j} {
        lappend col_x $x
        set x [expr {$x + $unit + ($j % 2 == 0 ? $gate_gap : $z_gap)}]
    }
    set top   [expr {$y0 + $rows * $unit + ($rows - 1) * $row_gap}]
    set right [expr {[lindex $col_x end] + $unit}]

    # Units.  The offsets place the generator's origin so that the plates
    # start at the column and row edges; the met3 strip of cap_mim_m3_1 is
    # moved out to 1.4 um so that it clears cap_mim_m3_2 by the 1.34 um rule.
    for {set j 0} {$j < $columns} {incr j} {
        set xl [lindex $col_x $j]
        for {set i 0} {$i < $rows} {incr i} {
            set yc [expr {$y0 + $i * ($unit + $row_gap) + $unit / 2.0}]
            if {$j % 2 == 0} {
                device XCC1_${i}_$j sky130_fd_pr__cap_mim_m3_1 0 [expr {$xl + 13.33}] $yc \
                    w $unit l $unit end_spacing 1.4
                device XCC2_${i}_$j sky130_fd_pr__cap_mim_m3_2 h [expr {$xl + 11.155}] $yc \
                    w $unit l $unit
            } else {
                device XCC1_${i}_$j sky130_fd_pr__cap_mim_m3_1 h [expr {$xl + 11.67}] $yc \
                    w $unit l $unit end_spacing 1.4
                device XCC2_${i}_$j sky130_fd_pr__cap_mim_m3_2 0 [expr {$xl + 13.845}] $yc \
                    w $unit l $unit
            }
        }
        rect m4 [expr {$xl - 0.4}] [expr {$y0 - 0.4}] [expr {$xl + $unit + 0.4}] [expr {$top + 0.4}]
    }

    # GATE bottom plate as one met3 sheet
    rect m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]

    # Shared gaps
    for {set j 0} {$j < $columns - 1} {incr j} {
        set r [expr {[lindex $col_x $j] + $unit}]
        if {$j % 2 == 0} {
            rect m4 [expr {$r + 1.36}] [expr {$y0 - 0.14}] [expr {$r + 2.54}] [expr {$top + 0.14}]
            rect via4 [expr {$r + 1.36}] [expr {$y0 + 0.5}] [expr {$r + 2.54}] [expr {$top - 0.5}]
            rect m5 [expr {[lindex $col_x $j] + 0.08}] [expr {$y0 + 0.08}] \
                [expr {$r + $gate_gap + $unit - 0.08}] [expr {$top - 0.08}]
            rect m4 [expr {$r - 0.4}] [expr {$top + 0.45}] [expr {$r + $gate_gap + 0.4}] [expr {$top + 1.45}]
        } else {
            rect m4 $r [expr {$y0 - 0.4}] [expr {$r + $z_gap}] [expr {$top + 0.4}]
            rect m5 [expr {$r + 1.6}] [expr {$y0 - 0.405}] [expr {$r + 3.2}] [expr {$top + 0.405}]
        }
    }

    # Z bridges over the GATE gaps, then the two outer Z strips
    foreach xl $col_x {
        rect m4 [expr {$xl - 0.4}] [expr {$top + 0.4}] [expr {$xl + $unit + 0.4}] [expr {$top + 1.45}]
    }
    rect m4 [expr {$x0 - 3.09}] [expr {$y0 - 0.4}] $x0 [expr {$top + 0.4}]
    rect m5 [expr {$x0 - 3.2}] [expr {$y0 - 0.405}] [expr {$x0 - 1.6}] [expr {$top + 0.405}]
    rect m4 $right [expr {$y0 - 0.4}] [expr {$right + 3.09}] [expr {$top + 0.4}]
    rect m5 [expr {$right + 1.6}] [expr {$y0 - 0.405}] [expr {$right + 3.2}] [expr {$top + 0.405}]

    return [list $col_x $top $right]
}

# ------------------------------------------------------------------------------
# Compensation cell
# ------------------------------------------------------------------------------
proc draw_compensation {} {
    set cell liptrak_ea_comp

    # Start from an empty cell even if an older copy was loaded from disk
    load $cell -force
    select top cell
    select area
    delete

    # ------------------------------------------------------------------------
    # Frame
    # ------------------------------------------------------------------------
    set cc_x0  27.0
    set cc_y0  1.0
    lassign [compensation::draw_cc $cc_x0 $cc_y0 8 8] col_x cc_top cc_right
    set top    [expr {$cc_top + 4.0}]
    set band   [expr {$top - 2.0}]
    set width  [expr {$cc_right + 3.2}]

    set bus_y0  [expr {$band - 1.05}]
    set bus_y1  [expr {$band - 0.6}]
    set rail_y0 [expr {$band - 13.0}]
    set rail_y1 [expr {$band - 12.6}]

    # Pin columns, X2 at the left end next to the input stage
    set x2_pin   1.0
    set vin_pin  3.5
    set ibn3_pin 6.0
    set ibp3_pin 8.0
    set k_pin    10.5
    set xr_pin   13.5
    set odp_pin  15.5
    set xg_pin   17.5
    set vss_pin  20.5
    set z_pin    [expr {$cc_x0 - 4.0}]

    # ------------------------------------------------------------------------
    # Second stage pull-up MS2 (nf 2) in its own VIN well
    # ------------------------------------------------------------------------
    set ms2_x 2.6
    set ms2_y [expr {$band - 6.25}]
    compensation::fet MS2 pfet 10 0.5 2 0 $ms2_x $ms2_y top
    set ms2_bot [expr {$ms2_y - 5.0}]

    # Sources down through the well tap to the VIN rail
    set vin_tap_y0 [expr {$ms2_bot - 0.7}]
    compensation::tap mvnsd 1.4 $vin_tap_y0 3.8 [expr {$vin_tap_y0 + 0.29}]
    compensation::strap 1.5 [expr {$vin_tap_y0 + 0.06}] 3.7 [expr {$vin_tap_y0 + 0.23}]
    foreach dx {-0.79 0.79} {
        set x [expr {$ms2_x + $dx}]
        rect m1 [expr {$x - 0.115}] $rail_y0 [expr {$x + 0.115}] $ms2_bot
    }
    rect nwell 1.0 [expr {$vin_tap_y0 - 0.33}] 4.2 [expr {$ms2_y + 5.33}]

    # Drain down to GATE
    set gate_x $ms2_x
    compensation::via via1 $gate_x [expr {$ms2_bot + 0.5}]

    # ------------------------------------------------------------------------
    # X2 well: MAW and MCL with their sources and the well tap on X2
    # ------------------------------------------------------------------------
    set maw_x [expr {$ibp3_pin + 0.82}]
    set maw_y [expr {$band - 6.46}]
    compensation::fet MAW pfet 1 10 1 270 $maw_x $maw_y top
    set mcl_x [expr {$maw_x + 1.64}]
    set mcl_y [expr {$band - 3.2}]
    compensation::fet MCL pfet 4 1 1 0 $mcl_x $mcl_y bottom

    set well_x0 [expr {$maw_x - 0.83}]
    set well_x1 [expr {$mcl_x + 1.12}]
    compensation::tap mvnsd [expr {$maw_x - 0.5}] [expr {$band - 0.89}] \
        [expr {$mcl_x + 0.79}] [expr {$band - 0.6}]
    rect mcon [expr {$maw_x - 0.2}] [expr {$band - 0.83}] \
        [expr {$mcl_x + 0.49}] [expr {$band - 0.66}]
    rect nwell $well_x0 [expr {$maw_y - 5.62}] $well_x1 [expr {$band - 0.27}]

    # Sources up to the X2 bus
    rect m1 [expr {$maw_x - 0.5}] [expr {$maw_y + 5.03}] [expr {$maw_x + 0.5}] $bus_y0
    rect m1 [expr {$mcl_x - 0.76}] [expr {$mcl_y + 1.9}] [expr {$mcl_x - 0.53}] $bus_y0

    # Drains to the VSS tap strip on the right of the well
    set vss_tap_x0 [expr {$mcl_x + 1.55}]
    set vss_tap_x1 [expr {$vss_tap_x0 + 0.29}]
    set vss_tap_xc [expr {$vss_tap_x0 + 0.145}]
    compensation::tap mvpsd $vss_tap_x0 [expr {$maw_y - 5.8}] $vss_tap_x1 [expr {$band - 1.5}]
    compensation::strap [expr {$vss_tap_xc - 0.085}] [expr {$maw_y - 5.7}] \
        [expr {$vss_tap_xc + 0.085}] [expr {$band - 1.7}]
    rect m1 [expr {$maw_x - 0.5}] [expr {$maw_y - 5.26}] $vss_tap_x1 [expr {$maw_y - 5.03}]
    rect m1 [expr {$mcl_x + 0.53}] [expr {$mcl_y + 0.4}] $vss_tap_x1 [expr {$mcl_y + 1.0}]

    # Gates up to their pins
    compensation::via via1 $ibp3_pin [expr {$maw_y + 3.0}]
    rect m2 [expr {$ibp3_pin - 0.13}] [expr {$maw_y + 3.0}] [expr {$ibp3_pin + 0.13}] $band
    set k_y [expr {$mcl_y - 2.32}]
    compensation::via via1 $mcl_x $k_y
    rect m2 [expr {$mcl_x - 0.13}] $k_y [expr {$mcl_x + 0.13}] $band

    # ------------------------------------------------------------------------
    # X2 clamps MXW and MXL, turned so that their X2 side faces the bus
    # ------------------------------------------------------------------------
    # MXW sits in a well of its own on XR, right of the XR pin, so that the
    # well keeps 2.0 from the X2 well and its gate pad lands under the ODP pin.
    set mxw_x [expr {$odp_pin - 0.82}]
    set mxw_y [expr {$band - 2.0}]
    compensation::fet MXW pfet 1 0.5 1 90 $mxw_x $mxw_y top
    set mxl_x [expr {$xg_pin - 0.485}]
    set mxl_y [expr {$band - 2.3}]
    compensation::fet MXL nfet 0.42 1 1 90 $mxl_x $mxl_y top

    rect m1 [expr {$mxw_x - 0.5}] [expr {$mxw_y + 0.28}] [expr {$mxw_x + 0.5}] $bus_y0
    rect m1 [expr {$mxl_x - 0.21}] [expr {$mxl_y + 0.53}] [expr {$mxl_x + 0.21}] $bus_y0

    # MXW well tap under the source, tied to it: with its well on VIN the
    # body effect left MXW without drive at VIN = 2.7 V
    set mxw_tap_y [expr {$mxw_y - 1.085}]
    compensation::tap mvnsd [expr {$mxw_x - 0.5}] [expr {$mxw_tap_y - 0.145}] \
        [expr {$mxw_x + 0.5}] [expr {$mxw_tap_y + 0.145}]
    compensation::strap [expr {$mxw_x - 0.4}] [expr {$mxw_tap_y - 0.085}] \
        [expr {$mxw_x + 0.4}] [expr {$mxw_tap_y + 0.085}]
    rect m1 [expr {$mxw_x - 0.3}] $mxw_tap_y [expr {$mxw_x + 0.3}] [expr {$mxw_y - 0.395}]
    rect nwell [expr {$mxw_x - 0.83}] [expr {$mxw_tap_y - 0.475}] \
        [expr {$mxw_x + 1.0}] [expr {$mxw_y + 0.87}]

    # XR from the lower side over to its pin, ODP and XG from the gate pads
    compensation::via via1 $mxw_x [expr {$mxw_y - 0.395}]
    rect m2 [expr {$xr_pin - 0.13}] [expr {$mxw_y - 0.585}] \
        [expr {$mxw_x + 0.13}] [expr {$mxw_y - 0.205}]
    rect m2 [expr {$xr_pin - 0.13}] [expr {$mxw_y - 0.585}] [expr {$xr_pin + 0.13}] $band
    compensation::via via1 $odp_pin $mxw_y
    rect m2 [expr {$odp_pin - 0.13}] $mxw_y [expr {$odp_pin + 0.13}] $band
    compensation::via via1 $xg_pin $mxl_y
    rect m2 [expr {$xg_pin - 0.13}] $mxl_y [expr {$xg_pin + 0.13}] $band

    # MXL drain down to the VIN rail
    rect m1 [expr {$mxl_x - 0.21}] $rail_y0 [expr {$mxl_x + 0.21}] [expr {$mxl_y - 0.53}]

    # ------------------------------------------------------------------------
    # Rz, terminals at the top, X2 on the left leg and Z on the right
    # ------------------------------------------------------------------------
    # The four segments add up to the schematic's 646 um.  Magic extracts the
    # meander as 642.2 um because it counts the heads and bends by squares.
    set rz_x [expr {$xg_pin + 2.7}]
    set rz_y [expr {$band - 0.3 - 81.52}]
    compensation::device XRZ sky130_fd_pr__res_high_po_0p35 180 $rz_x $rz_y \
        w 0.35 l 161.5 nx 4 snake 1 guard 1 hv_guard 1
    set rz_bot [expr {$rz_y - 81.52}]
    set rz_x2 [expr {$rz_x - 1.245}]
    set rz_z  [expr {$rz_x + 1.245}]
    foreach x [list $rz_x2 $rz_z] {
        rect mcon [expr {$x - 0.085}] [expr {$band - 1.6}] [expr {$x + 0.085}] [expr {$band - 1.3}]
        rect m1 [expr {$x - 0.175}] [expr {$band - 1.66}] [expr {$x + 0.175}] $bus_y0
    }

    # X2 bus
    rect m1 [expr {$x2_pin - 0.3}] $bus_y0 [expr {$rz_x2 + 0.175}] $bus_y1
    compensation::via via1 $x2_pin [expr {($bus_y0 + $bus_y1) / 2.0}]
    rect m2 [expr {$x2_pin - 0.3}] [expr {$bus_y0 + 0.1}] [expr {$x2_pin + 0.3}] $band

    # Z over to its pin and down into the Cc plate
    rect m1 [expr {$rz_z - 0.175}] $bus_y0 [expr {$z_pin + 0.2}] $bus_y1
    compensation::via via1 $z_pin [expr {($bus_y0 + $bus_y1) / 2.0}]
    set z_via_y [expr {$cc_top - 1.5}]
    rect m2 [expr {$z_pin - 0.3}] [expr {$z_via_y - 0.3}] [expr {$z_pin + 0.3}] $band
    compensation::via via2 $z_pin $z_via_y
    rect m3 [expr {$z_pin - 0.5}] [expr {$z_via_y - 0.5}] [expr {$z_pin + 0.5}] [expr {$z_via_y + 0.9}]
    compensation::via via3 $z_pin [expr {$z_via_y + 0.45}]
    rect m4 [expr {$z_pin - 0.5}] [expr {$z_via_y - 0.5}] $cc_x0 [expr {$z_via_y + 1.0}]

    # Ring straps on VSS, the top of the ring under the VSS pin
    set ring_x0 [expr {$rz_x - 2.19}]
    set ring_x1 [expr {$rz_x + 2.19}]
    compensation::strap [expr {$ring_x0 + 0.06}] [expr {$rz_bot + 0.3}] \
        [expr {$ring_x0 + 0.23}] [expr {$band - 1.55}]
    compensation::strap [expr {$ring_x1 - 0.23}] [expr {$rz_bot + 0.3}] \
        [expr {$ring_x1 - 0.06}] [expr {$band - 1.55}]
    compensation::strap [expr {$vss_pin - 0.7}] [expr {$band - 0.53}] \
        [expr {$vss_pin + 0.4}] [expr {$band - 0.36}]
    rect via1 [expr {$vss_pin - 0.7}] [expr {$band - 0.575}] \
        [expr {$vss_pin + 0.4}] [expr {$band - 0.315}]
    rect m2 [expr {$vss_pin - 1.0}] [expr {$band - 0.65}] [expr {$vss_pin + 1.0}] $band

    # Clamp drains over to the ring
    set link_y [expr {$band - 4.5}]
    compensation::via via1 $vss_tap_xc $link_y
    compensation::via via1 [expr {$ring_x0 + 0.145}] $link_y
    rect m2 [expr {$vss_tap_xc - 0.13}] [expr {$link_y - 0.2}] \
        [expr {$ring_x0 + 0.275}] [expr {$link_y + 0.2}]

    # ------------------------------------------------------------------------
    # VIN rail and pin
    # ------------------------------------------------------------------------
    rect m1 1.5 $rail_y0 [expr {$mxl_x + 0.21}] $rail_y1
    set vin_x [expr {$vin_pin + 0.6}]
    compensation::via via1 $vin_x [expr {($rail_y0 + $rail_y1) / 2.0}]
    rect m2 [expr {$vin_x - 0.2}] $rail_y0 [expr {$vin_x + 0.2}] $band

    # ------------------------------------------------------------------------
    # Second stage pull-down MK2 (nf 6) and its mirror input MKB
    # ------------------------------------------------------------------------
    set mk2_x 8.5
    set mk2_y 11.0
    compensation::fet MK2 nfet 20 2 6 0 $mk2_x $mk2_y top
    set strips {}
    for {set k -3} {$k <= 3} {incr k} {
        lappend strips [expr {$mk2_x + 2.29 * $k}]
    }
    foreach x $strips k {0 1 0 1 0 1 0} {
        if {$k == 0} {
            rect m1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] [expr {$mk2_y - 9.9}]
        } else {
            compensation::via via1 $x $mk2_y
        }
    }
    set ibn3_y0 [expr {$mk2_y + 10.16}]
    set ibn3_y1 [expr {$mk2_y + 10.55}]
    set mkb_x [expr {$mk2_x + 8.7}]
    set mkb_y 19.5
    rect m1 [expr {$mk2_x - 6.705}] $ibn3_y0 [expr {$mkb_x + 1.4}] $ibn3_y1

    compensation::fet MKB nfet 2 2 1 90 $mkb_x $mkb_y top
    rect m1 [expr {$mkb_x - 1.0}] [expr {$mkb_y + 1.03}] [expr {$mkb_x + 1.0}] $ibn3_y1
    rect m1 [expr {$mkb_x + 1.16}] $mkb_y [expr {$mkb_x + 1.39}] $ibn3_y1
    rect m1 [expr {$mkb_x - 0.3}] 0.2 [expr {$mkb_x + 0.3}] [expr {$mkb_y - 1.03}]

    # IBN3 up to its pin
    compensation::via via1 $ibn3_pin [expr {($ibn3_y0 + $ibn3_y1) / 2.0}]
    rect m2 [expr {$ibn3_pin - 0.2}] $ibn3_y0 [expr {$ibn3_pin + 0.2}] $band

    # GATE: MS2 drain down to the MK2 drains, then into the Cc sheet
    rect m2 [expr {$gate_x - 0.13}] [expr {$mk2_y - 0.2}] \
        [expr {$gate_x + 0.13}] [expr {$ms2_bot + 0.6}]
    set gate_via_x [expr {$cc_x0 - 1.5}]
    rect m2 [expr {$gate_x - 0.13}] [expr {$mk2_y - 0.2}] \
        [expr {$gate_via_x + 0.3}] [expr {$mk2_y + 0.2}]
    rect m3 [expr {$cc_x0 - 2.0}] [expr {$mk2_y - 0.6}] $cc_x0 [expr {$mk2_y + 0.6}]
    compensation::via via2 $gate_via_x $mk2_y

    # ------------------------------------------------------------------------
    # Substrate ties on VSS
    # ------------------------------------------------------------------------
    compensation::tap mvpsd 0 0 [expr {$ring_x1 + 0.2}] 0.29
    compensation::strap 0.3 0.06 [expr {$ring_x1 - 0.1}] 0.23
    compensation::tap mvpsd 0 0 0.29 [expr {$band - 1.5}] 0.6
    rect m1 [expr {$ring_x1 - 0.35}] 0.1 [expr {$ring_x1 + 0.06}] [expr {$rz_bot + 0.5}]
    compensation::tap mvpsd 1.0 [expr {$ibn3_y1 + 0.5}] [expr {$ring_x1 - 0.5}] [expr {$ibn3_y1 + 0.79}]

    # ------------------------------------------------------------------------
    # GATE pins over Cc
    # ------------------------------------------------------------------------
    set gate_pins {}
    foreach j {1 4 7} {
        set x [expr {round(([lindex $col_x $j] + 12.5) * 2.0) / 2.0}]
        rect m3 [expr {$x - 1.0}] $cc_top [expr {$x + 1.0}] [expr {$cc_top + 1.2}]
        rect via2 [expr {$x - 0.86}] [expr {$cc_top + 0.56}] \
            [expr {$x + 0.86}] [expr {$cc_top + 0.84}]
        rect m2 [expr {$x - 1.0}] [expr {$cc_top + 0.4}] [expr {$x + 1.0}] $band
        lappend gate_pins [list GATE $x 2.0]
    }

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    set pins [list [list X2 $x2_pin 0.6] [list VIN $vin_pin 2.0] [list IBN3 $ibn3_pin 0.6] \
        [list IBP3 $ibp3_pin 0.6] [list K $k_pin 0.6] [list XR $xr_pin 0.6] \
        [list ODP $odp_pin 0.6] [list XG $xg_pin 0.6] [list VSS $vss_pin 2.0] \
        [list Z $z_pin 0.6] {*}$gate_pins]
    foreach entry $pins {
        pin {*}$entry $top
    }

    select clear
    set ::liptrak_pins($cell) $pins
    set ::liptrak_size($cell) [list [format %.3f $width] [format %.3f $top]]
}
