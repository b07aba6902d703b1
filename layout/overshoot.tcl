# ==============================================================================
# overshoot.tcl   overshoot comparators and output sink subcell
# ==============================================================================

namespace eval guard {
    variable columns [dict create]
    variable gates   [dict create]
    variable bus     [dict create]
    variable ties    [dict create]
}

proc guard::hbar {x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc guard::vwire {x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A strip is read left to right as net {l gate_net} net ..., and a "|"
# starts the next kit device on a diffusion of its own.  The kit draws every
# region between gates 0.29 wide with a contact column of li, mcon and a
# 0.23 m1 strip, and the gate pads on one side, li only.  Its origin lies
# off the diffusion centre, towards the gate pads.  Devices of one strip
# stand 0.34 apart, close enough for the implant and thick-oxide layers of
# neighbouring kit cells to overlap.
proc guard::strip {name type x0 y0 w items side} {
    variable columns
    variable gates
    set gap     0.34
    set pad_gap [dict get {n 0.19 p 0.235} $type]
    set offset  [dict get {n 0.155 p 0.18} $type]
    set y1 $y0
    set y2 [expr {$y0 + $w}]
    if {$side eq "top"} {
        set pc_y [expr {$y2 + $pad_gap + 0.085}]
        set cy [expr {$y0 + $w / 2.0 + $offset}]
    } else {
        set pc_y [expr {$y1 - $pad_gap - 0.085}]
        set cy [expr {$y0 + $w / 2.0 - $offset}]
    }
    set column_list {}
    set gate_list {}
    set x $x0
    set x1 $x0
    set nf 0
    set count 0
    foreach item [linsert $items end |] {
        if {$item eq "|"} {
            set def [kit_fet ${type}fet $w $l $nf [expr {$side eq "top"}] [expr {$side eq "bottom"}]]
            select clear
            getcell $def child 0 0 parent [um [expr {($x1 + $x) / 2.0}]] [um $cy]
            identify [expr {"|" in $items ? "${name}_$count" : $name}]
            select clear
            set x [expr {$x + $gap}]
            set x1 $x
            set nf 0
            incr count
        } elseif {[llength $item] == 1} {
            lappend column_list [list [expr {$x + 0.145}] $item]
            set x [expr {$x + 0.29}]
        } else {
            lassign $item l net
            lappend gate_list [list $x [expr {$x + $l}] $net $pc_y]
            set x [expr {$x + $l}]
            incr nf
        }
    }
    dict set columns $name [dict create list $column_list y1 $y1 y2 $y2]
    dict set gates $name $gate_list
    return [expr {$x - $gap}]
}

# Comparator pair: two-finger units in the given order of A (FB) and B
# (REF), with the drains of each, a dummy at each end tied to the bulk, and
# REF and FB led from the gates to their columns at ref_x and fb_x
proc guard::pair {name type x0 y0 order drains bulk y_tap y_dummy y_ref y_fb ref_x fb_x} {
    set items [list $bulk [list 4 $bulk] $bulk]
    foreach key $order {
        set gate [dict get {A FB B REF} $key]
        lappend items | $bulk [list 4 $gate] [dict get $drains $key] [list 4 $gate] $bulk
    }
    lappend items | $bulk [list 4 $bulk] $bulk
    set end [strip $name $type $x0 $y0 16 $items top]
    to_tap $name $bulk $y_tap
    dummy_ties $name $bulk $y_dummy
    stubs $name REF $y_ref
    stubs $name FB $y_fb
    hbar [expr {$ref_x - 0.16}] [expr {$end - 2.0}] $y_ref
    hbar [expr {$fb_x - 0.16}] [expr {$end - 2.0}] $y_fb
    via1_pad $ref_x $y_ref
    via1_pad $fb_x $y_fb
    return $end
}

# Contact columns of one net in the named strips
proc guard::column_x {names net} {
    variable columns
    set result {}
    foreach name $names {
        foreach column [dict get $columns $name list] {
            if {[lindex $column 1] eq $net} {
                lappend result [lindex $column 0]
            }
        }
    }
    return $result
}

# via1 on every column of a net at y, and the m2 bar through them, widened
# to reach x_from and x_to when given
proc guard::bar {names net y {x_from {}} {x_to {}}} {
    set xs [column_x $names $net]
    foreach x $xs {
        via1_pad $x $y
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {$x_from ne ""} {set x1 [expr {min($x1, $x_from)}]}
    if {$x_to ne ""} {set x2 [expr {max($x2, $x_to)}]}
    hbar $x1 $x2 $y
}

# m1 of every column of a net carried out to a tap centre line at y, with
# an mcon there
proc guard::to_tap {names net y} {
    variable columns
    foreach name $names {
        set y1 [dict get $columns $name y1]
        set y2 [dict get $columns $name y2]
        foreach x [column_x $name $net] {
            if {$y < $y1} {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] $y1
            } else {
                rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] [expr {$y + 0.145}]
            }
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# li over the gate pads of one net, from the first to the last of them, and
# on to x_to when given
proc guard::gate_bar {names net {x_to {}}} {
    variable gates
    set x1 {}
    foreach name $names {
        foreach gate [dict get $gates $name] {
            lassign $gate gx1 gx2 gate_net y
            if {$gate_net ne $net} continue
            if {$x1 eq ""} {
                set x1 $gx1
                set x2 $gx2
            }
            set x1 [expr {min($x1, $gx1)}]
            set x2 [expr {max($x2, $gx2)}]
        }
    }
    if {$x_to ne ""} {set x2 [expr {max($x2, $x_to)}]}
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    return $y
}

# One gate pad taken up or down in m1 to a via1 at y
proc guard::gate_stub {name k y} {
    variable gates
    lassign [lindex [dict get $gates $name] $k] gx1 gx2 net pc_y
    set x [expr {($gx1 + $gx2) / 2.0}]
    mcon_pad $x $pc_y
    rect m1 [expr {$x - 0.16}] [expr {min($y, $pc_y)}] [expr {$x + 0.16}] [expr {max($y, $pc_y)}]
    via1_pad $x $y
    return $x
}

# Every gate pad of one net of a strip taken to a via1 at y
proc guard::stubs {name net y} {
    variable gates
    set k 0
    foreach gate [dict get $gates $name] {
        if {[lindex $gate 2] eq $net} {
            gate_stub $name $k $y
        }
        incr k
    }
}

# Dummy gates tied up or down to a tap centre line in li
proc guard::dummy_ties {name net y} {
    variable gates
    foreach gate [dict get $gates $name] {
        lassign $gate gx1 gx2 gate_net pc_y
        if {$gate_net ne $net} continue
        set x [expr {($gx1 + $gx2) / 2.0}]
        rect li [expr {$x - 0.085}] [expr {min($y, $pc_y)}] [expr {$x + 0.085}] [expr {max($y, $pc_y)}]
    }
}

# Centre of gate k of a strip
proc guard::gate_x {name k} {
    variable gates
    lassign [lindex [dict get $gates $name] $k] gx1 gx2
    return [expr {($gx1 + $gx2) / 2.0}]
}

proc guard::gate_y {name} {
    variable gates
    return [lindex [dict get $gates $name] 0 3]
}

# Units of one device each on its own diffusion, source on the left
proc guard::units {prefix type x0 pitch y0 w l order gate nets} {
    set names {}
    set k 0
    foreach key $order {
        set name ${prefix}_$k
        strip $name $type [expr {$x0 + $k * $pitch}] $y0 $w \
            [list [dict get $nets source] [list $l $gate] [dict get $nets $key]] \
            [dict get $nets side]
        lappend names $name
        incr k
    }
    return $names
}

# Column of one net carried in m1 from its diffusion edge to a via1 at y
proc guard::riser {name net y} {
    variable columns
    set x [lindex [column_x $name $net] 0]
    set y1 [dict get $columns $name y1]
    set y2 [dict get $columns $name y2]
    set edge [expr {$y > $y2 ? $y2 : $y1}]
    rect m1 [expr {$x - 0.115}] [expr {min($edge, $y)}] [expr {$x + 0.115}] [expr {max($edge, $y)}]
    via1_pad $x $y
    return $x
}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------
# Nets that leave a row run right in m2 to an m1 column of their own.  Each
# meeting is kept as its y and whether it lands by via1 or by an li gate bar.
proc guard::tie {net y {kind via}} {
    variable ties
    dict lappend ties $net [list $y $kind]
}

proc guard::bus_bar {names net y} {
    variable bus
    bar $names $net $y {} [dict get $bus $net]
    tie $net $y
}

proc guard::bus_wire {net x y} {
    variable bus
    hbar [expr {$x - 0.16}] [dict get $bus $net] $y
    tie $net $y
}

proc guard::bus_gate {names net} {
    variable bus
    set x [dict get $bus $net]
    set y [gate_bar $names $net [expr {$x + 0.085}]]
    mcon_pad $x $y
    tie $net $y li
}

# Columns from their lowest tie to their highest, or on to y_top for a net
# with a pin
proc guard::draw_bus {pins y_top} {
    variable bus
    variable ties
    dict for {net x} $bus {
        set ys [lmap tie [dict get $ties $net] {lindex $tie 0}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $pins} {
            set y2 $y_top
        }
        vwire $x [expr {$y1 - 0.16}] [expr {$y2 + 0.16}]
        foreach tie [dict get $ties $net] {
            lassign $tie y kind
            if {$kind eq "via"} {
                via1_pad $x $y
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Guard cell
# ------------------------------------------------------------------------------
# Rows from the bottom: the MQDR/MQL mirror, the VIN well with MODR/MOL,
# the small pfets, MQT/MQT2 with the Schmitt trigger beside them, the p-side
# pair with MOT/MOT2 beside it, and the n-side pair with the sink beside it.
# FB and REF come down the left edge; every net bound for the lower rows
# takes the bus on the right.
proc draw_guard {} {
    set cell liptrak_ea_guard
    set guard::columns [dict create]
    set guard::gates   [dict create]
    set guard::ties    [dict create]
    set guard::bus {
        ODS  98.0   VSL  98.5   ODR  99.0   OD   99.5   IBN3 100.0
        QD   100.5  QR   101.0  ODN  101.5  ODP  102.0  IBP1 104.0
    }
    set bus_pins {ODS IBN3 ODP IBP1}

    load $cell -force
    select top cell
    select area
    delete

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    set width       105.5
    set height      144.0
    set ring_top    141.39
    set via_top     141.75
    set vss_left    0.225
    set vss_right   105.1
    set vin_left    1.0
    set vin_mid     67.5
    set fb_x        1.0
    set ref_x       3.0
    set ot_x        66.5
    set nfet_end    92.9
    set upper_end   97.4

    set q_y0        1.2
    set q_tap       22.145
    set lower_y0    23.9
    set lower_tap   23.245
    set mid_tap     44.795
    set upper_y0    45.8
    set tail_tap    66.345
    set tail_y0     67.0
    set top_tap     92.045
    set qp_y0       95.54
    set np_y0       120.89
    set sink_y0     113.1
    set trig_x0     86.5
    set trig_y0     76.0
    set trig_tap    81.2
    set trig_vin    92.0
    set trig_vss    96.5

    # ------------------------------------------------------------------------
    # MQDR and MQL: five like units R R L R R
    # ------------------------------------------------------------------------
    # Each unit of the long-gate mirrors and tails is a single finger on a
    # diffusion of its own, so all fingers have the same diffusion ends and
    # these rows carry no dummies.
    set mirror_q [guard::units MQ n 0.9 17.08 $q_y0 20 16 {R R L R R} QR \
        {source VSS R QR L QD side top}]
    guard::to_tap $mirror_q VSS 0.145
    rect m1 0 0 $width 0.6
    mcon_row 0.5 [expr {$width - 0.5}] 0.145
    guard::bus_bar $mirror_q QR 5.0
    guard::bus_bar $mirror_q QD 8.0

    # Diode gates down to the QR bar
    set y [guard::gate_bar $mirror_q QR 86.3]
    mcon_pad 86.3 $y
    guard::vwire 86.3 5.0 $y 0.32
    via1_pad 86.3 5.0

    tap mvpsd 0 [expr {$q_tap - 0.145}] $nfet_end [expr {$q_tap + 0.145}]
    rect m1 0 [expr {$q_tap - 0.25}] $nfet_end [expr {$q_tap + 0.25}]
    mcon_row 0.5 [expr {$nfet_end - 0.3}] $q_tap

    # ------------------------------------------------------------------------
    # MODR and MOL: two rows of five units, R R R L R under R L R R R
    # ------------------------------------------------------------------------
    set mirror_lower [guard::units MOB p 1.6 9.08 $lower_y0 20 8 {R R R L R} ODR \
        {source VIN R ODR L OD side top}]
    set mirror_upper [guard::units MOU p 1.6 9.08 $upper_y0 20 8 {R L R R R} ODR \
        {source VIN R ODR L OD side bottom}]
    guard::to_tap $mirror_lower VIN $lower_tap
    guard::to_tap $mirror_upper VIN $tail_tap

    # Diode gates to the ODR bars beside the last unit
    foreach {names odr_y od_y} [list $mirror_lower 33.0 32.0 $mirror_upper 49.0 48.0] {
        guard::bus_bar $names ODR $odr_y
        guard::bus_bar $names OD $od_y
        set y [guard::gate_bar $names ODR 47.085]

        # The contact of the lower gate row drops 0.35 to keep off the VIN rail.
        if {$y > $odr_y} {
            rect li 46.915 [expr {$y - 0.35}] 47.085 $y
            set y [expr {$y - 0.35}]
        }
        mcon_pad 47.0 $y
        guard::vwire 47.0 $odr_y $y 0.32
        via1_pad 47.0 $odr_y
    }

    # ------------------------------------------------------------------------
    # Small pfets beside the mirror
    # ------------------------------------------------------------------------
    # MSLP and MOX
    guard::strip MSLP p 47.5 $upper_y0 18.8 \
        {VIN {2 IBP1} VSL {2 IBP1} VIN {2 IBP1} VSL {2 IBP1} VIN {2 IBP1} VSL} bottom
    set mox_end [guard::strip MOX p 59.8 $upper_y0 20 \
        {VIN {0.5 OD} ODN {0.5 OD} VIN {0.5 OD} ODN} bottom]
    guard::to_tap {MSLP MOX} VIN $tail_tap
    guard::gate_bar MSLP IBP1
    guard::bus_wire IBP1 [guard::gate_stub MSLP 0 52.0] 52.0
    guard::bus_bar MSLP VSL 50.0
    guard::bus_bar MOX ODN 51.0
    set y [guard::gate_bar MOX OD 63.16]
    mcon_pad 63.0 $y
    guard::vwire 63.0 $y 48.0 0.32
    via1_pad 63.0 48.0

    # MQHT and MQH
    guard::strip MQHT p 53.0 $lower_y0 2 {VIN {4 IBP1} QHS} top
    guard::strip MQH p 58.1 27.5 1 {QHS {0.5 ODP} QD} top
    guard::to_tap MQHT VIN $lower_tap
    guard::bus_wire IBP1 [guard::gate_stub MQHT 0 34.0] 34.0
    guard::bus_wire ODP [guard::gate_stub MQH 0 35.0] 35.0
    guard::bus_wire QD [guard::riser MQH QD 26.9] 26.9

    # QHS link
    set x1 [lindex [guard::column_x MQHT QHS] 0]
    set x2 [lindex [guard::column_x MQH QHS] 0]
    rect m1 [expr {$x1 - 0.115}] 25.9 [expr {$x1 + 0.115}] 27.9
    rect m1 [expr {$x1 - 0.115}] 27.6 [expr {$x2 + 0.115}] 27.9

    # ------------------------------------------------------------------------
    # MQT and MQT2: A B B A A B B A with dummies
    # ------------------------------------------------------------------------
    # Dummies keep every terminal on one net, so LVS drops them as shorted
    # devices.
    set items {VIN {4 VIN} VIN}
    foreach key {A B B A A B B A} {
        lappend items | VIN {4 IBP1} [dict get {A QT B QR} $key] {4 IBP1} VIN
    }
    lappend items | VIN {4 VIN} VIN
    set tail_end [guard::strip MQT p 1.6 $tail_y0 24 $items top]
    guard::to_tap MQT VIN $tail_tap
    guard::dummy_ties MQT VIN $top_tap
    guard::gate_bar MQT IBP1
    guard::bus_wire IBP1 [guard::gate_stub MQT 16 89.0] 89.0
    guard::bus_bar MQT QR 72.0
    set qt_x [guard::gate_x MQT 1]
    guard::bar MQT QT 70.0 [expr {$qt_x - 0.16}]

    # ------------------------------------------------------------------------
    # Schmitt trigger and inverter beside MQT/MQT2
    # ------------------------------------------------------------------------
    # The pfets share the tail row with its VIN well and tap.  Each nfet stands
    # straight above its pfet with the gates facing down, so that every gate
    # pad meets its partner by a plain li strap.
    set x $trig_x0
    foreach {pfet nfet nfet_w pfet_items nfet_items} {
        MTP  MTN  4  {VIN {0.5 ODN} TP1 {0.5 ODN} ODP}  {VSS {0.5 ODN} TN1 {0.5 ODN} ODP}
        MTP3 MTN3 1  {TP1 {0.5 ODP} VSS}                {TN1 {0.5 ODP} VIN}
        MIP  MIN  1  {ODS {0.5 ODP} VIN}                {ODS {0.5 ODP} VSS}
    } {
        guard::strip $nfet n $x $trig_y0 $nfet_w $nfet_items bottom
        set trig_end [guard::strip $pfet p $x $tail_y0 2 $pfet_items top]
        set x [expr {$trig_end + 0.34}]
    }
    guard::to_tap {MTP MIP} VIN $tail_tap
    tap mvpsd [expr {$trig_x0 - 0.2}] [expr {$trig_tap - 0.145}] \
        [expr {$trig_vss + 0.3}] [expr {$trig_tap + 0.145}]
    guard::to_tap {MTN MIN} VSS $trig_tap

    # Gates
    foreach {pfet nfet} {MTP MTN MTP3 MTN3 MIP MIN} {
        set y2 [guard::gate_y $nfet]
        foreach gate [dict get $guard::gates $pfet] {
            lassign $gate gx1 gx2 net y1
            set x [expr {($gx1 + $gx2) / 2.0}]
            rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        }
    }
    foreach names {MTP MTN {MTP3 MIP} {MTN3 MIN}} net {ODN ODN ODP ODP} {
        guard::gate_bar $names $net
    }

    # Internal nodes and the opposite rails
    guard::bar {MTP MTP3} TP1 67.5
    guard::bar {MTN MTN3} TN1 76.5
    guard::bar MTP3 VSS 68.5 {} [expr {$trig_vss + 0.16}]
    guard::bar MTN3 VIN 76.5 {} [expr {$trig_vin + 0.16}]
    via1_pad $trig_vss 68.5
    via1_pad $trig_vin 76.5
    guard::vwire $trig_vin [expr {$tail_tap - 0.3}] 76.66
    guard::vwire $trig_vss 68.34 94.56
    mcon_pad $trig_vss $trig_tap
    via1_pad $trig_vss 94.4

    # Output columns across the rows, and bus ties
    foreach {name net} {MTP ODP MIP ODS} {
        set x [lindex [guard::column_x $name $net] 0]
        rect m1 [expr {$x - 0.115}] [expr {$tail_y0 + 2}] [expr {$x + 0.115}] $trig_y0
    }
    set x [guard::gate_x MTP 0]
    mcon_pad $x 70.8
    via1_pad $x 70.8
    guard::bus_wire ODN $x 70.8
    set x [guard::gate_x MTP3 0]
    mcon_pad $x 73.0
    via1_pad $x 73.0
    set x [lindex [guard::column_x MTP ODP] 0]
    via1_pad $x 73.0
    guard::bus_wire ODP $x 73.0
    set x [lindex [guard::column_x MIP ODS] 0]
    via1_pad $x 74.0
    guard::bus_wire ODS $x 74.0

    # ------------------------------------------------------------------------
    # VIN well, taps and rails
    # ------------------------------------------------------------------------
    rect nwell 0.45 22.6 [expr {$mox_end + 0.33}] 67.0
    rect nwell 0.45 65.8 [expr {$tail_end + 0.33}] [expr {$top_tap + 0.475}]
    rect nwell $tail_end 65.8 [expr {$trig_end + 0.33}] 69.8
    foreach {y x2} [list $lower_tap $mox_end $mid_tap $mox_end $tail_tap $trig_end] {
        tap mvnsd 1.05 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
        rect m1 0.8 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        mcon_row 1.35 [expr {$x2 - 0.06}] $y
    }
    guard::vwire $vin_left [expr {$lower_tap - 0.3}] [expr {$top_tap + 0.16}] 0.4
    rect m1 $trig_end [expr {$tail_tap - 0.3}] $trig_vin [expr {$tail_tap + 0.3}]

    # The top rail is m2, so that QT and the VIN column can cross it in m1
    tap mvnsd 1.05 [expr {$top_tap - 0.145}] $tail_end [expr {$top_tap + 0.145}]
    guard::hbar $vin_left [expr {$vin_mid + 0.3}] $top_tap 0.5
    foreach x [list $vin_left 20.0 40.0 $vin_mid] {
        mcon_pad $x $top_tap
        via1_pad $x $top_tap
    }

    # ------------------------------------------------------------------------
    # Small nfets right of the VIN well
    # ------------------------------------------------------------------------
    set island_taps {26.245 30.745}
    foreach y $island_taps {
        tap mvpsd 63.5 [expr {$y - 0.145}] $nfet_end [expr {$y + 0.145}]
        mcon_pad 63.7 $y
    }
    guard::vwire 63.7 [expr {$q_tap - 0.25}] [expr {[lindex $island_taps end] + 0.16}]

    # MOHT into MOH through OHS
    guard::strip MOHT n 64.0 22.7 0.5 {VSS {20 IBN3} OHS} top
    guard::strip MOH n 85.3 22.7 1 {OHS {0.5 ODN} OD} top
    guard::to_tap MOHT VSS $q_tap
    guard::bus_wire IBN3 [guard::gate_stub MOHT 0 24.6] 24.6
    set x1 [lindex [guard::column_x MOHT OHS] 0]
    set x2 [lindex [guard::column_x MOH OHS] 0]
    rect m1 [expr {$x1 - 0.115}] 22.8 [expr {$x2 + 0.115}] 23.1
    set y [guard::gate_y MOH]
    rect li 84.8 [expr {$y - 0.085}] [guard::gate_x MOH 0] [expr {$y + 0.085}]
    mcon_pad 84.9 $y
    guard::vwire 84.9 $y 25.3 0.32
    via1_pad 84.9 25.3
    guard::bus_wire ODN 84.9 25.3
    guard::bus_wire OD [guard::riser MOH OD 26.0] 26.0

    # MQC and MSLD
    guard::strip MQC n 64.0 26.8 0.5 {VSS {16 QD} QD} top
    guard::strip MSLD n 81.2 26.8 0.5 {VSS {2 VSL} VSL} top
    guard::to_tap {MQC MSLD} VSS [lindex $island_taps 0]
    foreach {name gate drain gate_y drain_y} {
        MQC  QD   QD   28.2 28.2
        MSLD VSL  VSL  28.8 28.8
    } {
        guard::bus_wire $gate [guard::gate_stub $name 0 $gate_y] $gate_y
        guard::bus_wire $drain [guard::riser $name $drain $drain_y] $drain_y
    }

    # MQX and MOS
    guard::strip MQX n 65.8 31.3 10 {VSS {1 QD} OD {1 QD} VSS} top
    guard::strip MOS n 70.5 31.3 0.5 {VSS {16 IBN3} ODN} top
    guard::to_tap {MQX MOS} VSS [lindex $island_taps 1]
    guard::bus_wire IBN3 [guard::gate_stub MOS 0 36.0] 36.0
    guard::bus_wire ODN [guard::riser MOS ODN 36.6] 36.6
    set y [guard::gate_bar MQX QD 69.16]
    mcon_pad 69.0 $y
    guard::vwire 69.0 $y 43.4 0.32
    via1_pad 69.0 43.4
    guard::bus_wire QD 69.0 43.4
    guard::bus_wire OD [guard::riser MQX OD 44.0] 44.0

    # ------------------------------------------------------------------------
    # MQA and MQB: A A B A A with dummies, n-well of their own on QT
    # ------------------------------------------------------------------------
    set qp_end [guard::pair MQP p 5.24 $qp_y0 {A A B A A} {A VSS B QD} QT \
        94.995 113.745 112.5 113.1 $ref_x $fb_x]
    guard::bus_bar MQP QD 98.0
    guard::bar MQP VSS 100.0 [expr {$vss_left - 0.16}]
    via1_pad $vss_left 100.0

    tap_ring mvnsd 4.55 94.85 [expr {$qp_end + 0.69}] 113.89
    rect nwell 4.22 94.52 [expr {$qp_end + 1.02}] 114.22
    tap_ring mvpsd 3.5 93.8 [expr {$qp_end + 1.74}] 114.94
    mcon_pad 3.645 100.0
    via1_pad 3.645 100.0

    # QT up from the tail pair onto the bottom of the well ring
    via1_pad $qt_x 70.0
    guard::vwire $qt_x 70.0 94.995
    mcon_pad $qt_x 94.995

    # ------------------------------------------------------------------------
    # MOT and MOT2: like units side by side
    # ------------------------------------------------------------------------
    set tails [guard::units MOT n 63.65 16.98 $qp_y0 16 16 {OT ODR} IBN3 \
        {source VSS OT OT ODR ODR side top}]
    tap mvpsd [expr {$qp_end + 1.45}] 94.85 $upper_end 95.14
    guard::to_tap $tails VSS 94.995
    foreach x [guard::column_x $tails VSS] {
        rect m1 [expr {$x - 0.115}] 94.4 [expr {$x + 0.115}] 95.0
        via1_pad $x 94.4
    }
    guard::hbar [lindex [guard::column_x $tails VSS] 0] $width 94.4
    via1_pad $vss_right 94.4
    guard::bus_gate $tails IBN3
    guard::bar [lindex $tails 0] OT 104.0 [expr {$ot_x - 0.16}]
    via1_pad $ot_x 104.0
    guard::bus_bar [lindex $tails 1] ODR 106.0

    # ------------------------------------------------------------------------
    # MOA and MOB: B B A B B with dummies, isolated p-well on OT
    # ------------------------------------------------------------------------
    set np_x0 6.71
    set np_end [guard::pair MOP n $np_x0 $np_y0 {B B A B B} {A OD B VIN} OT \
        120.245 139.095 137.8 138.4 $ref_x $fb_x]
    guard::bar MOP OT 122.0 {} [expr {$ot_x + 0.16}]
    via1_pad $ot_x 122.0
    guard::vwire $ot_x 104.0 122.0
    guard::bus_bar MOP OD 125.0
    guard::bar MOP VIN 128.0 8.84 [expr {$vin_mid + 0.3}]
    via1_pad $vin_mid 128.0

    # p-tap ring on OT, n-well ring on VIN over the deep n-well edge, VSS
    # ring outside
    set ring_x1 [expr {$np_x0 - 0.79}]
    set ring_x2 [expr {$np_end + 0.79}]
    set ring_y1 [expr {$np_y0 - 0.79}]
    set ring_y2 139.24
    tap_ring mvpsd $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set well_x1 [expr {$ring_x1 - 1.73}]
    set well_x2 [expr {$ring_x2 + 1.73}]
    set well_y1 [expr {$ring_y1 - 1.73}]
    set well_y2 [expr {$ring_y2 + 1.73}]
    rect nwell $well_x1 $well_y1 $well_x2 $well_y2
    erase_rect nwell [expr {$ring_x1 - 0.13}] [expr {$ring_y1 - 0.13}] \
        [expr {$ring_x2 + 0.13}] [expr {$ring_y2 + 0.13}]
    rect dnwell [expr {$well_x1 + 0.45}] [expr {$well_y1 + 0.45}] \
        [expr {$well_x2 - 0.45}] [expr {$well_y2 - 0.45}]
    tap_ring mvnsd [expr {$well_x1 + 0.65}] [expr {$well_y1 + 0.65}] \
        [expr {$well_x2 - 0.65}] [expr {$well_y2 - 0.65}]
    tap_ring mvpsd [expr {$well_x1 - 0.42}] [expr {$well_y1 - 0.42}] \
        [expr {$well_x2 + 0.42}] $ring_top
    mcon_pad [expr {$well_x2 - 0.795}] 128.0
    via1_pad [expr {$well_x2 - 0.795}] 128.0

    # VIN pin over the left dummy gate
    set vin_x [guard::gate_x MOP 0]
    via1_pad $vin_x 128.0
    guard::vwire $vin_x 128.0 $via_top 0.6
    mcon_pad $vin_x [expr {$well_y2 - 0.795}]

    # ------------------------------------------------------------------------
    # Output sink: MSNL over MSNK
    # ------------------------------------------------------------------------
    # DRAIN, SL and the VSS side of MSNK carry up to 0.7 mA, so their
    # strips are 0.6 wide and their bars 2.0.  MSNK shares the bottom edge of
    # MSNL, because a step between the two kit cells leaves a notch in their
    # thick-oxide layer that fails hvi.2a.
    set items SL
    for {set k 0} {$k < 5} {incr k} {
        lappend items {2 VSL} DRAIN {2 VSL} SL
    }
    guard::strip MSNL n 68.7 $sink_y0 25 $items bottom
    guard::strip MSNK n 92.7 $sink_y0 20 {VSS {1 ODS} SL {1 ODS} VSS} top
    foreach name {MSNL MSNK} {
        set y1 [dict get $guard::columns $name y1]
        set y2 [dict get $guard::columns $name y2]
        foreach column [dict get $guard::columns $name list] {
            set x [lindex $column 0]
            rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        }
    }
    foreach y {114.3 114.9 115.5} {
        guard::bar {MSNL MSNK} SL $y
    }
    guard::hbar [expr {[lindex [guard::column_x MSNL SL] 0] - 0.3}] \
        [expr {[lindex [guard::column_x MSNK SL] 0] + 0.3}] 115.0 2.0
    foreach y {135.8 136.4 137.0} {
        guard::bar MSNL DRAIN $y
    }
    guard::hbar [expr {[lindex [guard::column_x MSNL DRAIN] 0] - 0.3}] \
        [expr {[lindex [guard::column_x MSNL DRAIN] end] + 0.3}] 136.5 2.0
    foreach y {130.8 131.4 132.0} {
        guard::bar MSNK VSS $y
    }
    guard::hbar [expr {[lindex [guard::column_x MSNK VSS] 0] - 0.3}] $width 131.5 2.0
    via1_field [expr {$vss_right - 0.4}] 130.5 [expr {$vss_right + 0.4}] 132.5
    guard::bus_gate MSNL VSL
    guard::bus_gate MSNK ODS

    # p-tap under the sink, tied down to the VSS rail of the tails
    tap mvpsd 68.5 112.2 $upper_end 112.49
    mcon_pad 95.5 112.345
    guard::vwire 95.5 94.4 112.345
    via1_pad 95.5 94.4

    # ------------------------------------------------------------------------
    # Cell ring, supply and input columns
    # ------------------------------------------------------------------------
    tap_ring mvpsd 0 0 $width $ring_top
    rect m1 0 0 0.45 $ring_top
    rect mcon 0.06 0.5 0.23 [expr {$ring_top - 0.5}]
    rect m1 [expr {$vss_right - 0.4}] 0 $width $ring_top
    rect mcon [expr {$width - 0.23}] 0.5 [expr {$width - 0.06}] [expr {$ring_top - 0.5}]

    guard::vwire $vin_mid $top_tap $via_top 0.6
    guard::vwire $fb_x 113.1 $via_top
    guard::vwire $ref_x 112.5 $via_top
    guard::draw_bus $bus_pins $via_top

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    set pin_list [list [list FB $fb_x 0.6] [list REF $ref_x 0.6] [list VSS 5.5 2.0] \
        [list VIN $vin_x 2.0] [list VIN $vin_mid 2.0] [list DRAIN 80.5 2.0] \
        [list VSS 94.0 2.0]]
    foreach net $bus_pins {
        lappend pin_list [list $net [dict get $guard::bus $net] 0.6]
    }

    # Narrow pins meet their m1 columns through a via1 under the pin band;
    # the wide ones run down in m2 onto the ring or their bars.
    foreach entry $pin_list {
        lassign $entry net x size
        if {$size < 1.0 || $net eq "VIN"} {
            via1_pad $x $via_top
            rect m2 [expr {$x - 0.16}] $via_top [expr {$x + 0.16}] [expr {$height - 2.0}]
        }
    }
    mcon_pad 5.5 [expr {$ring_top - 0.145}]
    via1_pad 5.5 [expr {$ring_top - 0.145}]
    rect m2 4.5 [expr {$ring_top - 0.6}] 6.5 [expr {$height - 2.0}]
    guard::hbar 0 6.5 [expr {$ring_top - 0.4}] 0.4
    via1_pad $vss_left [expr {$ring_top - 0.4}]
    rect m2 79.5 135.5 81.5 [expr {$height - 2.0}]
    rect m2 93.0 130.5 95.0 [expr {$height - 2.0}]

    set pin_list [lsort -real -index 1 $pin_list]
    foreach entry $pin_list {
        pin {*}$entry $height
    }

    select clear
    set ::liptrak_pins($cell) $pin_list
    set ::liptrak_size($cell) [list [format %.3f $width] [format %.3f $height]]
}
