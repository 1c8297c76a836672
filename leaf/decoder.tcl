namespace eval leaf::decoder {
    variable ports {
        {A    input  m1 signal}
        {B    input  m1 signal}
        {EN   input  m1 signal}
        {WL   output m3 signal}
        {VPWR inout  m1 power}
        {VGND inout  m1 ground}
    }
}

# PLAN
# One slice per bitcell row. The nmos sit on the VGND side, below an nwell
# band along the VPWR edge, and the pmos in a body of nwell that hangs from
# the band but keeps half the well space from the VGND edge, because mirrored
# rows meet there. Each strip is as tall as these leave room for, and a wider
# device is split into fingers on the manufacturing grid.
proc leaf::decoder::plan {sizes} {
    foreach {key value} $::leaf::rules { set $key $value }
    dict with sizes {}
    mim::leaf::load_script bitcell
    set height [dict get [leaf::bitcell::plan [mim::leaf::sizes bitcell]] height]
    set tap_half [expr {$licon / 2.0 + $diff_over_licon}]

    # VERTICAL PLACES
    set nmos_bottom [expr {$poly_spacing / 2.0 + $poly_endcap}]
    set band_top [expr {$height + $tap_half + $nwell_over_tap}]
    set band_bottom [expr {$band_top - $nwell_width}]
    set nmos_top [expr {$band_bottom - $ndiff_to_nwell}]
    set pmos_bottom [expr {$nwell_spacing / 2.0 + $nwell_over_pdiff}]
    set pmos_top [expr {$height - $poly_spacing / 2.0 - $poly_endcap}]

    set plan [dict create height $height band_bottom $band_bottom band_top $band_top \
        nmos_bottom $nmos_bottom nmos_top $nmos_top pmos_bottom $pmos_bottom pmos_top $pmos_top]
    set nmos_room [expr {$nmos_top - $nmos_bottom}]
    set pmos_room [expr {$pmos_top - $pmos_bottom}]
    set least 0.42                  ;# the kit has no narrower lvt device
    foreach {name width room most} [list nand_n $nand_n_w $nmos_room 2 nand_p $nand_p_w $pmos_room 2 \
            driver_n $driver_n_w $nmos_room 2 driver_p $driver_p_w $pmos_room 8] {
        set widths [fingers $width $room]
        if {[llength $widths] > $most || [tcl::mathfunc::min {*}$widths] < $least} {
            return -code error "decoder: ${name}_w $width does not split into at most $most fingers\
                of $least um or more, each under $room um"
        }
        dict set plan $name $widths
    }
    return $plan
}

# WIDTH split into as few fingers as fit ROOM, on the manufacturing grid.
proc leaf::decoder::fingers {width room} {
    set grid [mim::draw::rule grid]
    set units [expr {round($width / $grid)}]
    set count [expr {int(ceil($width / $room - 1e-9))}]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {$units / $count + ($index < $units % $count)}]
        lappend widths [number [expr {$share * $grid}]]
    }
    return $widths
}

proc leaf::decoder::number {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# SCHEMATIC
# A NAND3 of the two predecoded lines and the word line enable, and the word
# line driver. EN arrives last, so its device sits next to the output. The
# driver's pmos rests off and is on the read edge, so it stays lvt at the
# least width that meets the word line's rise time (DR-14). A folded NAND
# stack is two stacks side by side, each with its own inner nodes.
proc leaf::decoder::schematic {sizes} {
    set plan [plan $sizes]
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    set lines [list [mim::leaf::subckt decoder]]

    set widths [dict get $plan nand_n]
    foreach w $widths suffix [suffixes $widths] index [lsearch -all $widths *] {
        set inner [expr {[llength $widths] == 1 ? "" : $index + 1}]
        lappend lines \
            "XN1$suffix wl_b EN stack_a$inner VGND $n w=$w l=$length" \
            "XN2$suffix stack_a$inner A stack_b$inner VGND $n w=$w l=$length" \
            "XN3$suffix stack_b$inner B VGND VGND $n w=$w l=$length"
    }
    set widths [dict get $plan nand_p]
    foreach {name gate} {XP1 A XP2 B XP3 EN} {
        foreach w $widths suffix [suffixes $widths] {
            lappend lines "$name$suffix wl_b $gate VPWR VPWR $p w=$w l=$length"
        }
    }
    foreach {name key model supply} [list XN4 driver_n $n VGND XP4 driver_p $p VPWR] {
        set widths [dict get $plan $key]
        foreach w $widths suffix [suffixes $widths] {
            lappend lines "$name$suffix WL wl_b $supply $supply $model w=$w l=$length"
        }
    }
    lappend lines ".ends decoder"
    return [join $lines \n]
}

# Instance suffixes of a device's fingers: none for one, A, B, ... for more.
proc leaf::decoder::suffixes {widths} {
    if {[llength $widths] == 1} {
        return {{}}
    }
    return [lrange {A B C D E F G H} 0 [llength $widths]-1]
}

# LAYOUT HELPERS
# Contact rows of a strip of WIDTH whose lower edge is Y, as the strip
# helper places them.
proc leaf::decoder::contact_rows {y width} {
    set licon [mim::draw::rule licon]
    set pitch [expr {$licon + [mim::draw::rule licon_spacing]}]
    set count [expr {max(1, int(floor(($width - 2 * [mim::draw::rule diff_over_licon] - $licon) / $pitch + 1e-9)) + 1)}]
    set span [expr {($count - 1) * $pitch}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [expr {$y + $width / 2.0 - $span / 2.0 + $index * $pitch}]
    }
    return $rows
}

# A strip like mim::draw::strip whose gates may differ in width, one of
# HEIGHTS per gate, all from the lower edge Y. Where two neighbours differ,
# their shared column is widened: the taller diffusion keeps its poly space
# from the shorter gate's end cap and its own overhang, and carries contacts
# over its whole height. Every region is contacted. Returns the columns as
# {terminal x height}, the gates as {left right height} and the right edge.
proc leaf::decoder::row {device x y terminals lengths heights} {
    namespace import -force ::mim::draw::*
    set type [dict get {nfetlvt ndiff pfetlvt pdiff} $device]
    set cut [dict get {ndiff ndc pdiff pdc} $type]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set to_gate [rule licon_to_gate]
    set enclosure [rule diff_over_licon]
    set step [expr {max(2 * $to_gate + $licon, [rule poly_to_diff] + [rule diff_overhang],
        [rule poly_to_diff] + [rule diff_over_licon_side] + $licon + $to_gate)}]
    set last [expr {[llength $terminals] - 1}]

    # Columns and gates, left to right
    set columns {}
    set gates {}
    set edge $x
    foreach terminal $terminals index [lsearch -all $terminals *] {
        set left [expr {$index > 0 ? [lindex $heights $index-1] : {}}]
        set right [expr {$index < $last ? [lindex $heights $index] : {}}]
        if {$index == 0} {
            set centre [expr {$x + $enclosure + $half}]
            set next [expr {$centre + $half + $to_gate}]
        } elseif {$index == $last || $left == $right} {
            set centre [expr {$edge + $to_gate + $half}]
            set next [expr {$edge + 2 * $to_gate + $licon}]
        } elseif {$left < $right} {
            set centre [expr {$edge + $step - $to_gate - $half}]
            set next [expr {$edge + $step}]
        } else {
            set centre [expr {$edge + $to_gate + $half}]
            set next [expr {$edge + $step}]
        }
        lappend columns [list $terminal $centre [expr {max($left eq "" ? 0 : $left, $right eq "" ? 0 : $right)}]]
        if {$index < $last} {
            set length [lindex $lengths $index]
            lappend gates [list $next [expr {$next + $length}] $right]
            set edge [expr {$next + $length}]
        }
    }
    set end [expr {[lindex $columns end 1] + $half + $enclosure}]

    # Diffusion of each gate, over its neighbouring columns
    set spacing [rule poly_to_diff]
    foreach gate $gates index [lsearch -all $gates *] {
        lassign $gate gate_left gate_right height
        if {$index == 0} {
            set low $x
        } else {
            lassign [lindex $gates $index-1] - previous_right previous_height
            set low [expr {$previous_height < $height ? $previous_right + $spacing : $previous_right}]
        }
        if {$index == [llength $gates] - 1} {
            set high $end
        } else {
            lassign [lindex $gates $index+1] next_left - next_height
            set high [expr {$next_height < $height ? $next_left - $spacing : $next_left}]
        }
        rect $type $low $y $high [expr {$y + $height}]
    }

    # Gates
    set endcap [rule poly_endcap]
    foreach gate $gates {
        lassign $gate gate_left gate_right height
        rect poly $gate_left [expr {$y - $endcap}] $gate_right [expr {$y + $height + $endcap}]
        rect $device $gate_left $y $gate_right [expr {$y + $height}]
    }

    # Contact columns
    set li_end [rule li_over_licon_end]
    foreach column $columns {
        lassign $column terminal centre height
        set rows [contact_rows $y $height]
        foreach row $rows {
            cut $cut $licon $centre $row
        }
        rect li [expr {$centre - $half}] [expr {[lindex $rows 0] - $half - $li_end}] \
            [expr {$centre + $half}] [expr {[lindex $rows end] + $half + $li_end}]
    }
    return [dict create columns $columns gates $gates right $end]
}

# A via from metal1 to metal2 centred on X Y, with its pads.
proc leaf::decoder::via {x y} {
    set half [expr {[mim::draw::rule via1] / 2.0}]
    set long [expr {$half + [mim::draw::rule via1_end]}]
    mim::draw::rect m1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    mim::draw::cut via1 [mim::draw::rule via1] $x $y
    mim::draw::rect m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
}

# An mcon on li centred on X Y with its metal1 pad, long in y.
proc leaf::decoder::mcon {x y} {
    set half [expr {[mim::draw::rule mcon] / 2.0 + [mim::draw::rule m1_over_mcon]}]
    set long [expr {[mim::draw::rule mcon] / 2.0 + [mim::draw::rule m1_over_mcon_end]}]
    mim::draw::cut mcon [mim::draw::rule mcon] $x $y
    mim::draw::rect m1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
}

# A tap of TYPE (psd or nsd) centred on X Y, with li and an mcon.
proc leaf::decoder::tap {type x y} {
    set licon [mim::draw::rule licon]
    set half [expr {$licon / 2.0}]
    set half_x [expr {$half + [mim::draw::rule tap_over_licon_end]}]
    set half_y [expr {$half + [mim::draw::rule diff_over_licon]}]
    set li_end [expr {$half + [mim::draw::rule li_over_licon_end]}]
    mim::draw::rect $type [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    mim::draw::cut [dict get {psd psc nsd nsc} $type] $licon $x $y
    mim::draw::rect li [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
    mim::draw::cut mcon [mim::draw::rule mcon] $x $y
}

# LAYOUT
# From the left: the NAND nmos strip under the input pins, the pmos strip
# with the NAND pmos and the driver pmos sharing a VPWR column, and the
# driver nmos. Input gates are contacted above the nmos and below the pmos.
# The inputs reach their nmos gates on metal1 and their pmos gates on
# metal2 tracks, wl_b runs on metal1 above the pmos, and WL on metal3.
proc leaf::decoder::layout {sizes} {
    set plan [plan $sizes]
    dict with plan {}
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set li_end [expr {$half + [rule li_over_licon_end]}]
    set pad [expr {$half + [rule poly_over_licon]}]
    set wire [expr {[rule m1_width] / 2.0}]
    set m1_half [expr {[rule mcon] / 2.0 + [rule m1_over_mcon]}]
    set via_half [expr {[rule via1] / 2.0}]
    set gap [expr {[rule ndiff_to_nwell] + [rule nwell_over_pdiff]}]
    set folded [expr {[llength $nand_n] > 1}]
    set nand_n_h [lindex $nand_n 0]
    set driver_n_h [lindex $driver_n 0]

    # VERTICAL PLACES
    # Pins 0.46 um apart, a little over the row tiler's 0.45 um, and B high
    # enough to take its gate contact on its own line.
    set rail_half 0.15              ;# rails 0.3 um wide
    set pin_b [expr {$height - 0.5}]
    set pin_a [expr {$pin_b - 0.46}]
    set pin_en [expr {$pin_a - 0.46}]
    set wl_y [expr {$height / 2.0}]
    set nand_top [expr {$nmos_bottom + $nand_n_h}]
    set driver_top [expr {$nmos_bottom + $driver_n_h}]
    # The contacts above the NAND nmos clear the li of its top contact row
    # by a full li space, whatever the strip's height.
    set nand_contact [expr {$nand_top + [rule polycont_to_diff] + $half + 0.025}]
    set pmos_contact [expr {$pmos_bottom - [rule polycont_to_pdiff] - $half}]
    set wl_b_y [expr {$nmos_top + [rule polycont_to_diff] + $half}]

    # NAND NMOS
    set lengths [lrepeat [expr {$folded ? 6 : 3}] $length]
    set terminals [expr {$folded ? {VGND {} {} wl_b {} {} VGND} : {VGND {} {} wl_b}}]
    set nand_left 0.1
    set nand [strip nfetlvt $nand_left $nmos_bottom $nand_n_h $terminals $lengths]
    set nand_right [dict get $nand right]
    set centres {}
    foreach gate [dict get $nand gates] {
        lappend centres [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
    }
    lassign $centres b_x a_x en_x en2_x a2_x b2_x
    set wl_b_x [lindex [dict get $nand columns] 3]

    # PMOS
    set pmos_left [expr {$nand_right + $gap}]
    set nand_p_count [llength $nand_p]
    if {$nand_p_count == 1} {
        set terminals {wl_b VPWR wl_b VPWR}
    } else {
        set terminals {VPWR wl_b VPWR wl_b VPWR wl_b VPWR}
    }
    set heights [lrepeat [expr {3 * $nand_p_count}] [lindex $nand_p 0]]
    foreach finger $driver_p index [lsearch -all $driver_p *] {
        lappend terminals [expr {$index % 2 ? "VPWR" : "WL"}]
        lappend heights $finger
    }
    set pmos [row pfetlvt $pmos_left $pmos_bottom $terminals [lrepeat [llength $heights] $length] $heights]
    set pmos_right [dict get $pmos right]
    set pmos_gates [dict get $pmos gates]
    set pmos_columns [dict get $pmos columns]

    # DRIVER NMOS
    set driver_left [expr {$pmos_right + $gap}]
    set terminals [expr {[llength $driver_n] == 1 ? {WL VGND} : {VGND WL VGND}}]
    set driver [strip nfetlvt $driver_left $nmos_bottom $driver_n_h $terminals \
        [lrepeat [llength $driver_n] $length]]
    # Only WL's metal3 comes nearer the right edge than the clearance that the
    # replica column needs, so the last VGND column's mcon sets the width.
    set clearance 0.2
    set width [snap [expr {[dict get $driver right] - [rule diff_over_licon] + [rule m1_over_mcon] + $clearance}]]

    # Wells
    rect nwell 0 $band_bottom $width $band_top
    rect nwell [expr {$pmos_left - [rule nwell_over_pdiff]}] [expr {$pmos_bottom - [rule nwell_over_pdiff]}] \
        [expr {$pmos_right + [rule nwell_over_pdiff]}] $band_bottom

    # Rails and taps
    set rail_end [expr {$width - $clearance}]
    rect m1 0 [expr {-$rail_half}] $rail_end $rail_half
    rect m1 0 [expr {$height - $rail_half}] $rail_end [expr {$height + $rail_half}]
    set substrate_x [expr {$nand_right + [rule diff_spacing] + $half + [rule tap_over_licon_end]}]
    tap psd $substrate_x 0
    # The row tiler flips odd rows about their bounding box, so the substrate
    # tap's li reaches as far below the VGND edge as the nwell band reaches
    # above the VPWR edge.
    rect li [expr {$substrate_x - $half}] [expr {$height - $band_top}] [expr {$substrate_x + $half}] 0
    tap nsd [expr {[rule nwell_over_tap] + $half + [rule tap_over_licon_end]}] $height

    # Supply columns to their rails
    foreach {strip strip_height} [list $nand $nand_n_h $driver $driver_n_h] {
        set first_row [lindex [contact_rows $nmos_bottom $strip_height] 0]
        foreach {terminal x} [dict get $strip columns] {
            if {$terminal eq "VGND"} {
                rect li [expr {$x - $half}] [expr {-$li_end}] [expr {$x + $half}] $first_row
                cut mcon [rule mcon] $x 0
            }
        }
    }
    foreach column $pmos_columns {
        lassign $column terminal x
        if {$terminal eq "VPWR"} {
            rect li [expr {$x - $half}] $pmos_bottom [expr {$x + $half}] [expr {$height + $li_end}]
            cut mcon [rule mcon] $x $height
        }
    }

    # B on its pin height, A and EN above the strip
    set gate_tops [list $pin_b $nand_contact $nand_contact]
    foreach gate [lrange [dict get $nand gates] 0 2] top $gate_tops x [list $b_x $a_x $en_x] {
        rect poly [lindex $gate 0] $nand_top [lindex $gate 1] $top
        polycont $x $top
    }
    stack $b_x $pin_b m2 vertical
    rect m1 0 [expr {$pin_b - $wire}] $b_x [expr {$pin_b + $wire}]
    mcon $a_x $nand_contact
    rect m1 [expr {$a_x - $via_half}] [expr {min($pin_a, $nand_contact)}] [expr {$a_x + $via_half}] [expr {max($pin_a, $nand_contact)}]
    rect m1 0 [expr {$pin_a - $wire}] $a_x [expr {$pin_a + $wire}]
    via $a_x $pin_a
    # EN's riser leans away from the wl_b column beside the gate, which
    # takes an mcon at the same height.
    set en_riser [expr {$wl_b_x - $m1_half - [rule m1_spacing] - $via_half}]
    mcon $en_x $nand_contact
    rect m1 [expr {$en_riser - $via_half}] $pin_en [expr {$en_riser + $via_half}] $nand_contact
    rect m1 0 [expr {$pin_en - $wire}] $en_riser [expr {$pin_en + $wire}]
    via $en_riser $pin_en

    # Second NAND stack: EN and A joined by poly bars over the wl_b column,
    # B from its metal2 track
    if {$folded} {
        set gates [dict get $nand gates]
        rect poly [lindex $gates 3 0] $nand_top [lindex $gates 3 1] $nand_contact
        rect poly [lindex $gates 2 0] [expr {$nand_contact - $pad}] [lindex $gates 3 1] [expr {$nand_contact + $pad}]
        set bar_bottom [expr {$nand_contact + $pad + [rule poly_spacing]}]
        set bar_top [expr {$bar_bottom + [rule poly_width]}]
        foreach index {1 4} {
            rect poly [lindex $gates $index 0] $nand_top [lindex $gates $index 1] $bar_top
        }
        rect poly [lindex $gates 1 0] $bar_bottom [lindex $gates 4 1] $bar_top
        rect poly [lindex $gates 5 0] $nand_top [lindex $gates 5 1] $pin_b
        polycont $b2_x $pin_b
        stack $b2_x $pin_b m2 vertical
    }

    # INPUTS TO THE PMOS
    # Each input drops from its metal2 track to its pmos gate, lowest track
    # leftmost, so that no drop crosses a track.
    set tracks [list $pin_en $en_riser $pin_a $a_x $pin_b $b_x]
    foreach {track start} $tracks index {0 1 2} {
        if {$nand_p_count == 1} {
            set gate [lindex $pmos_gates $index]
            set x [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
            rect poly [lindex $gate 0] [expr {$pmos_contact - $pad}] [lindex $gate 1] $pmos_bottom
        } else {
            set first [lindex $pmos_gates [expr {2 * $index}]]
            set second [lindex $pmos_gates [expr {2 * $index + 1}]]
            set x [lindex $pmos_columns [expr {2 * $index + 1}] 1]
            rect poly [lindex $first 0] [expr {$pmos_contact - $pad}] [lindex $second 1] \
                [expr {$pmos_bottom - [rule poly_to_diff]}]
        }
        polycont $x $pmos_contact
        stack $x $pmos_contact m2 vertical
        rect m2 [expr {$x - $wire}] $pmos_contact [expr {$x + $wire}] [expr {$track + $wire}]
        rect m2 $start [expr {$track - $wire}] [expr {$x + $wire}] [expr {$track + $wire}]
    }

    # WL_B
    # From the NAND nmos drain through the first gap, over the pmos on
    # metal1 to the NAND pmos drains, then down the second gap to the driver
    # pmos gates and on to the driver nmos gates.
    set drain_y [lindex [contact_rows $nmos_bottom $nand_n_h] end]
    set first_riser [expr {$nand_right + $gap / 2.0}]
    mcon $wl_b_x $drain_y
    rect m1 $wl_b_x [expr {$drain_y - $m1_half}] [expr {$first_riser + $wire}] [expr {$drain_y + $m1_half}]
    rect m1 [expr {$first_riser - $wire}] [expr {$drain_y - $m1_half}] [expr {$first_riser + $wire}] [expr {$wl_b_y + $m1_half}]
    foreach column $pmos_columns {
        lassign $column terminal x
        if {$terminal eq "wl_b"} {
            rect li [expr {$x - $half}] $pmos_bottom [expr {$x + $half}] [expr {$wl_b_y + $half}]
            mcon $x $wl_b_y
        }
    }
    set second_riser [expr {$driver_left - [rule polycont_to_diff] - $half}]
    set first_driver [lindex $pmos_gates [expr {3 * $nand_p_count}]]
    rect poly [lindex $first_driver 0] [expr {$pmos_contact - $half - [rule poly_over_licon_end]}] [expr {$second_riser + $pad}] \
        [expr {$pmos_bottom - [rule poly_to_diff]}]
    foreach gate [lrange $pmos_gates [expr {3 * $nand_p_count}] end] {
        rect poly [lindex $gate 0] [expr {$pmos_contact - $pad}] [lindex $gate 1] $pmos_bottom
    }
    polycont $second_riser $pmos_contact vertical
    mcon $second_riser $pmos_contact
    rect m1 [expr {$second_riser - $wire}] $pmos_contact [expr {$second_riser + $wire}] $wl_b_y

    set driver_gates [dict get $driver gates]
    set driver_x [expr {([lindex $driver_gates 0 0] + [lindex $driver_gates 0 1]) / 2.0}]
    foreach gate $driver_gates {
        rect poly [lindex $gate 0] $driver_top [lindex $gate 1] $wl_b_y
    }
    if {[llength $driver_gates] > 1} {
        rect poly [lindex $driver_gates 0 0] [expr {$wl_b_y - [rule poly_width] / 2.0}] \
            [lindex $driver_gates end 1] [expr {$wl_b_y + [rule poly_width] / 2.0}]
    }
    polycont $driver_x $wl_b_y
    mcon $driver_x $wl_b_y
    rect m1 [expr {$first_riser - $wire}] [expr {$wl_b_y - $m1_half}] [expr {$driver_x + $m1_half}] [expr {$wl_b_y + $m1_half}]

    # WL
    set wl_columns {}
    foreach column $pmos_columns {
        lassign $column terminal x
        if {$terminal eq "WL"} {
            lappend wl_columns $x
        }
    }
    foreach {terminal x} [dict get $driver columns] {
        if {$terminal eq "WL"} {
            lappend wl_columns $x
            rect li [expr {$x - $half}] $nmos_bottom [expr {$x + $half}] [expr {$wl_y + $half}]
        }
    }
    foreach x $wl_columns {
        rect li [expr {$x - $half}] [expr {$wl_y - $half}] [expr {$x + $half}] [expr {$wl_y + $half}]
        stack $x $wl_y m3 vertical
    }
    set m3_half [expr {[rule via2] / 2.0 + [rule m3_over_via2]}]
    set wl_left [expr {[lindex $wl_columns 0] - $m3_half}]
    rect m3 $wl_left [expr {$wl_y - $m3_half}] $width [expr {$wl_y + $m3_half}]

    # PORTS
    foreach {name y} [list A $pin_a B $pin_b EN $pin_en] {
        pin $name m1 0 [expr {$y - $wire}] 0.3 [expr {$y + $wire}]
    }
    pin WL m3 $wl_left [expr {$wl_y - $m3_half}] $width [expr {$wl_y + $m3_half}]
    pin VPWR m1 0 [expr {$height - $rail_half}] $rail_end [expr {$height + $rail_half}]
    pin VGND m1 0 [expr {-$rail_half}] $rail_end $rail_half
    fixed_box $width $height
}
