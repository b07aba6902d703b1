# ==============================================================================
# liptrak_error_amp.tcl   drawn core of the error amplifier
# ==============================================================================
# Run in the build folder by make gds. Each part is its own subcell with
# every outside net on a met2 pin at its top edge. The parts stand in two
# rows with their pin edges facing a channel of met3 tracks, one track per
# net, and a riser joins each pin to its track.

# ------------------------------------------------------------------------------
# Drawing primitives shared by the parts, um
# ------------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# Tap strip 0.29 wide with li on its centre line and contacts away from the ends
proc tap {type x1 y1 x2 y2} {
    set contact [dict get {mvpsd mvpsc mvnsd mvnsc} $type]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect $contact [expr {$x1 + 0.5}] [expr {$yc - 0.085}] \
            [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.5}] \
            [expr {$xc + 0.085}] [expr {$y2 - 0.5}]
    }
}

# Ring given by its outer edge
proc tap_ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.29}]
    tap $type $x1 [expr {$y2 - 0.29}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.29}] $y2
    tap $type [expr {$x2 - 0.29}] $y1 $x2 $y2
}

# via1 with its m1 and m2 pads, centred on x y
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_field {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# mcon with its li and m1 pads, centred on x y
proc mcon_pad {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Row of mcons along the li of a horizontal tap strip, under m1 drawn separately
proc mcon_row {x1 x2 yc} {
    rect mcon $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
}

# The kit's transistor, generated once per parameter set and kept for getcell
set kit_fets [dict create]
proc kit_fet {type w l nf topc botc} {
    global kit_fets
    set key "$type $w $l $nf $topc $botc"
    if {![dict exists $kit_fets $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 kit_fet_tmp \
            w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc viagate 0
        dict set kit_fets $key [instance list celldef kit_fet_tmp]
        select cell kit_fet_tmp
        delete
    }
    return [dict get $kit_fets $key]
}

# Pin of a part: met2, 2 um tall, its top on the part's top edge
proc pin {net x width top} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$top - 2.0}] [expr {$x + $half}] $top
    label $net center m2
    port make
}

set here [file dirname [file normalize [info script]]]
foreach part {trim_dac input_stage clamps overshoot compensation} {
    source [file join $here $part.tcl]
}

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
# Two rows face a channel between them. The overshoot guard, the input
# stage and the compensation stand below it side by side, so that the input
# stage's X2 pin meets the compensation's X2 pin across one gap and C1 stays
# small; the clamps and the trim DACs stand above it upside down.
draw_clamps
draw_guard
draw_trim_dac n
draw_trim_dac p
draw_input_stage
draw_compensation

set lower {
    liptrak_ea_guard   xguard {}
    liptrak_ea_input   xinput {}
    liptrak_ea_comp    xcomp  {}
}
set upper {
    liptrak_ea_clamp   xclamp {}
    liptrak_trim_dac_n xdacn  {TAIL TN SIDE1 A1 SIDE2 A2 TRIM4 TRIMN4 TRIM3 TRIMN3
                               TRIM2 TRIMN2 TRIM1 TRIMN1 TRIM0 TRIMN0}
    liptrak_trim_dac_p xdacp  {TAIL TP SIDE1 B1 SIDE2 B2 TRIM4 TRIMP4 TRIM3 TRIMP3
                               TRIM2 TRIMP2 TRIM1 TRIMP1 TRIM0 TRIMP0}
}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------
set gap          8.0
set channel_gap  1.5
set track_width  0.6
set track_pitch  1.4
set supply_width 4.0
set supplies     {VSS VIN}

# ports of the subcircuit, in its order
set ports {VIN VSS REF FB GATE SENSE IBN1 IBN2 IBN3 IBP1 IBP2 IBP3 BRDY
           TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 DRAIN}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
load liptrak_error_amp -force
select top cell
select area
delete

# A row runs from the left with a gap between parts. Its pins, by core net,
# are known before the row is placed.
proc collect_pins {parts upper} {
    global gap pins
    set x 0.0
    foreach {cell name map} $parts {
        foreach pin $::liptrak_pins($cell) {
            lassign $pin net centre size
            if {[dict exists $map $net]} {
                set net [dict get $map $net]
            }
            dict lappend pins $net [list [expr {$x + $centre}] $size $upper]
        }
        set x [expr {$x + [lindex $::liptrak_size($cell) 0] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Every pin edge lies on the line edge; an upper row is turned upside down,
# so its pins face down onto the channel.
proc place_row {parts edge upper} {
    global gap
    set x 0.0
    foreach {cell name map} $parts {
        lassign $::liptrak_size($cell) width height
        if {$upper} {
            box [um $x] [um [expr {$edge + $height}]] [um $x] [um [expr {$edge + $height}]]
            getcell $cell v child 0 0 parent [um $x] [um [expr {$edge + $height}]]
        } else {
            box [um $x] [um [expr {$edge - $height}]] [um $x] [um [expr {$edge - $height}]]
            getcell $cell child 0 0 parent [um $x] [um [expr {$edge - $height}]]
        }
        identify $name
        select clear
        set x [expr {$x + $width + $gap}]
    }
}

set top 0.0
foreach {cell name map} $lower {
    set top [expr {max($top, [lindex $::liptrak_size($cell) 1])}]
}
set pins {}
set right [expr {max([collect_pins $lower 0], [collect_pins $upper 1])}]
place_row $lower $top 0

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Supplies take the wide tracks next to the row; X2 takes the first signal
# track, so its risers are the shortest.
set order $supplies
lappend order X2
foreach net [lsort [dict keys $pins]] {
    if {$net ni $order} {
        lappend order $net
    }
}

set falling {}
set y [expr {$top + $channel_gap}]
foreach net $order {
    set width [expr {$net in $supplies ? $supply_width : $track_width}]
    set low $y
    set high [expr {$y + $width}]
    set y [expr {$high + $track_pitch - $track_width}]

    set spots [dict get $pins $net]
    set left [tcl::mathfunc::min {*}[lmap spot $spots {
        expr {[lindex $spot 0] - [lindex $spot 1] / 2.0}}]]
    set right_end [tcl::mathfunc::max {*}[lmap spot $spots {
        expr {[lindex $spot 0] + [lindex $spot 1] / 2.0}}]]
    if {$right_end - $left < 4.0} {
        set right_end [expr {$left + 4.0}]
    }
    rect m3 $left $low $right_end $high

    # Risers from the lower row are met2 and those from the upper row met4,
    # so a riser never meets another net's riser where the rows overlap.
    foreach spot $spots {
        lassign $spot centre size flipped
        set x1 [expr {$centre - $size / 2.0}]
        set x2 [expr {$centre + $size / 2.0}]
        if {$flipped} {
            lappend falling [list $x1 $low $x2]
            rect via3 [expr {$x1 + 0.1}] [expr {$low + 0.1}] [expr {$x2 - 0.1}] [expr {$high - 0.1}]
        } else {
            rect m2 $x1 [expr {$top - 0.5}] $x2 $high
            rect via2 [expr {$x1 + 0.1}] [expr {$low + 0.1}] [expr {$x2 - 0.1}] [expr {$high - 0.1}]
        }
    }

    # every net is labelled on its track; the subcircuit's nets are ports
    box [um $left] [um $low] [um [expr {$left + 2.0}]] [um $high]
    label $net center m3
    if {[set index [lsearch -exact $ports $net]] >= 0} {
        port make [expr {$index + 1}]
    }
}

# upper row on the far side of the channel, and the risers down to it
set edge [expr {$y - $track_pitch + $track_width + $channel_gap}]
place_row $upper $edge 1
foreach riser $falling {
    lassign $riser x1 low x2
    set pad_low  [expr {$edge + 0.3}]
    set pad_high [expr {$edge + 1.7}]
    rect m4 $x1 $low $x2 $pad_high
    rect m3 $x1 $pad_low $x2 $pad_high
    rect via2 [expr {$x1 + 0.1}] [expr {$pad_low + 0.1}] [expr {$x2 - 0.1}] [expr {$pad_high - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$pad_low + 0.1}] [expr {$x2 - 0.1}] [expr {$pad_high - 0.1}]
}
set height $edge
foreach {cell name map} $upper {
    set height [expr {max($height, $edge + [lindex $::liptrak_size($cell) 1])}]
}

foreach port $ports {
    if {![dict exists $pins $port]} {
        error "port $port has no pin in any part"
    }
}

select top cell
save liptrak_error_amp
gds write liptrak_error_amp.gds
puts "liptrak_error_amp: [format %.1f $right] um by [format %.1f $height] um"
quit -noprompt
