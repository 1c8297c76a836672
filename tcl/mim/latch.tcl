namespace eval mim::latch {
    variable styles {latch strongarm}
}

proc mim::latch::check_style {style} {
    variable styles
    if {$style ni $styles} {
        return -code error -errorcode {MIM LATCH STYLE} \
            "unknown latch style '$style' (known: [join $styles {, }])"
    }
}

# SCHEMATIC
# The latch style is a sense amplifier: PMOS isolation from the bitlines,
# cross-coupled inverters and an NMOS tail on SAE. SAO follows BL.
proc mim::latch::schematic {name sizes} {
    set style [dict get $sizes style]
    check_style $style
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    switch -- $style {
        latch {
            set lines [list \
                [mim::leaf::subckt $name] \
                "XI1 BL ISO SAO VPWR $p w=$isolation_w l=$isolation_l" \
                "XI2 BLB ISO SAOB VPWR $p w=$isolation_w l=$isolation_l" \
                "XP1 SAO SAOB VPWR VPWR $p w=$pair_p_w l=$pair_p_l" \
                "XP2 SAOB SAO VPWR VPWR $p w=$pair_p_w l=$pair_p_l" \
                "XN1 SAO SAOB tail VGND $n w=$pair_n_w l=$pair_n_l" \
                "XN2 SAOB SAO tail VGND $n w=$pair_n_w l=$pair_n_l" \
                "XT tail SAE VGND VGND $n w=$tail_w l=$tail_l" \
                ".ends $name"]
        }
        strongarm {
            return -code error -errorcode {MIM LATCH STYLE} "the strongarm style is not drawn yet"
        }
    }
    return [join $lines \n]
}

# LAYOUT
# From the top: the isolation devices, the cross-coupled pmos, the cross-coupled
# nmos and the tail. The pairs share their gate lines, so both pair lengths
# must be equal. Returns the places of the output pads.
proc mim::latch::layout {sizes plan} {
    set style [dict get $sizes style]
    check_style $style
    if {$style ne "latch"} {
        return -code error -errorcode {MIM LATCH STYLE} "the $style style is not drawn yet"
    }
    dict with sizes {}
    if {$pair_n_l != $pair_p_l} {
        return -code error -errorcode {MIM LATCH SIZES} \
            "the latch draws one gate line for each pair, so pair_n_l ($pair_n_l) must equal pair_p_l ($pair_p_l)"
    }
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set endcap [rule poly_endcap]
    set pad [expr {$half + [rule poly_over_licon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set m1_half [expr {[rule mcon] / 2.0 + [rule m1_over_mcon]}]
    set m1_end [expr {[rule mcon] / 2.0 + [rule m1_over_mcon_end]}]
    set pitch [expr {$licon + 2 * [rule licon_to_gate] + $pair_n_l}]
    set x0 0.82

    # VERTICAL PLACES, BOTTOM UP
    set sae_y [expr {0.15 + $pad}]
    set tail_y [expr {$sae_y + $pad + [rule polycont_to_diff]}]
    set nmos_y [expr {$tail_y + $tail_w + 2 * $endcap + [rule poly_spacing]}]
    set li_pad [expr {$half + [rule li_over_licon_end]}]
    set cross_low [expr {max($nmos_y + $pair_n_w + [rule polycont_to_diff] + $half,
                             $nmos_y + $pair_n_w + [rule li_spacing] + 2 * $li_pad - [rule diff_over_licon])}]
    set cross_high [expr {$cross_low + 2 * ($half + [rule li_over_licon_end]) + [rule li_spacing] - 0.08}]
    set pmos_y [expr {max($cross_high + $half + [rule polycont_to_pdiff],
                          $cross_high + 2 * $li_pad + [rule li_spacing] - [rule diff_over_licon],
                          $nmos_y + $pair_n_w + [rule ndiff_to_nwell] + [rule nwell_over_pdiff])}]
    set nwell_bottom [expr {$pmos_y - [rule nwell_over_pdiff]}]
    set isolation_y [expr {$pmos_y + $pair_p_w + 0.6}]
    set iso_bar [expr {$isolation_y + $isolation_w + [rule poly_to_diff]}]
    set iso_y [expr {$isolation_y + $isolation_w + [rule polycont_to_pdiff] + $half}]
    set height [snap [expr {$iso_y + $pad + 0.4}]]

    # Pairs
    set lengths [list $pair_n_l $pair_n_l]
    set nmos [strip nfetlvt $x0 $nmos_y $pair_n_w {SAO tail SAOB} $lengths]
    set pmos [strip pfetlvt $x0 $pmos_y $pair_p_w {SAO VPWR SAOB} $lengths]
    lassign [dict get $nmos columns] - sao_x - tail_x - saob_x
    lassign [dict get $nmos gates] gate_a gate_b
    foreach gate [list $gate_a $gate_b] {
        rect poly [lindex $gate 0] [expr {$nmos_y + $pair_n_w}] [lindex $gate 1] $pmos_y
    }
    set a_x [expr {([lindex $gate_a 0] + [lindex $gate_a 1]) / 2.0}]
    set b_x [expr {([lindex $gate_b 0] + [lindex $gate_b 1]) / 2.0}]

    # Cross coupling in the gap: gate a takes SAOB, gate b takes SAO. The
    # contacts lean inwards to keep an li space from the output columns.
    set clear [expr {$licon + [rule li_spacing]}]
    set a_contact [expr {max($a_x, $sao_x + $clear)}]
    set b_contact [expr {min($b_x, $saob_x - $clear)}]
    polycont $a_contact $cross_low vertical
    polycont $b_contact $cross_high vertical
    rect li [expr {$a_contact - $half}] [expr {$cross_low - $half}] [expr {$saob_x + $half}] [expr {$cross_low + $half}]
    rect li [expr {$sao_x - $half}] [expr {$cross_high - $half}] [expr {$b_contact + $half}] [expr {$cross_high + $half}]
    set nmos_mid [expr {$nmos_y + $pair_n_w / 2.0}]
    set pmos_mid [expr {$pmos_y + $pair_p_w / 2.0}]
    foreach x [list $sao_x $saob_x] {
        rect li [expr {$x - $half}] $nmos_mid [expr {$x + $half}] $pmos_mid
    }

    # Tail
    set tail [strip nfetlvt [expr {$tail_x - [rule diff_over_licon] - $half}] $tail_y $tail_w {tail VGND} [list $tail_l]]
    lassign [dict get $tail columns] - - - ground_x
    set tail_gate [lindex [dict get $tail gates] 0]
    set tail_mid [expr {$tail_y + $tail_w / 2.0}]
    rect li [expr {$tail_x - $half}] $tail_mid [expr {$tail_x + $half}] $nmos_mid
    set sae_x [expr {([lindex $tail_gate 0] + [lindex $tail_gate 1]) / 2.0}]
    rect poly [lindex $tail_gate 0] [expr {$sae_y - $pad}] [lindex $tail_gate 1] $tail_y
    polycont $sae_x $sae_y
    # SAE's vias sit beside SAOB's track, so a via2 pad on the SAE line
    # mirrors them beside SAO's track, and the sense enable edge couples
    # equally into both outputs. The pad's via must stay inside the line at
    # the column's edge, which sets the distance for both.
    set sao_track [dict get $plan bl_x]
    set saob_track [expr {[dict get $plan vpwr_x] - 0.4}]
    set via2_half [expr {[rule via2] / 2.0}]
    set sae_mirror [expr {[rule m3_over_via2] + $via2_half}]
    set sae_via [expr {$saob_track - $sao_track + $sae_mirror}]
    rect li [expr {$sae_x - $half}] [expr {$sae_y - $half}] [expr {$sae_via + $half}] [expr {$sae_y + $half}]
    stack $sae_via $sae_y m3 vertical
    rect m2 [expr {$sae_mirror - $via2_half}] [expr {$sae_y - $via2_half - [rule via2_end]}] \
        [expr {$sae_mirror + $via2_half}] [expr {$sae_y + $via2_half + [rule via2_end]}]
    cut via2 [rule via2] $sae_mirror $sae_y
    set vgnd_x [dict get $plan vgnd_x]
    cut mcon [rule mcon] $ground_x $tail_mid
    rect m1 [expr {$vgnd_x - $via_half - [rule via1_end]}] [expr {$tail_mid - $via_half}] \
        [expr {$ground_x + $m1_end}] [expr {$tail_mid + $via_half}]
    cut via1 [rule via1] $vgnd_x $tail_mid

    # Substrate tap beside the tail, on the same ground strap
    set tap_x [expr {$vgnd_x - 0.44}]
    set tap_half_x [expr {$half + [rule tap_over_licon_end]}]
    set tap_half_y [expr {$half + [rule diff_over_licon]}]
    rect psd [expr {$tap_x - $tap_half_x}] [expr {$tail_mid - $tap_half_y}] [expr {$tap_x + $tap_half_x}] [expr {$tail_mid + $tap_half_y}]
    cut psc $licon $tap_x $tail_mid
    rect li [expr {$tap_x - $half - [rule li_over_licon_end]}] [expr {$tail_mid - $half}] \
        [expr {$tap_x + $half + [rule li_over_licon_end]}] [expr {$tail_mid + $half}]
    cut mcon [rule mcon] $tap_x $tail_mid
    rect m1 [expr {$tap_x - $m1_end}] [expr {$tail_mid - $via_half}] $vgnd_x [expr {$tail_mid + $via_half}]

    # Pmos supply
    set vpwr_x [dict get $plan vpwr_x]
    cut mcon [rule mcon] $tail_x $pmos_mid
    rect m1 [expr {$tail_x - $m1_end}] [expr {$pmos_mid - $via_half}] \
        [expr {$vpwr_x + $via_half + [rule via1_end]}] [expr {$pmos_mid + $via_half}]
    cut via1 [rule via1] $vpwr_x $pmos_mid

    # Isolation devices
    set iso_lengths [list $isolation_l]
    set left [strip pfetlvt [expr {$sao_x - $half - 2 * [rule licon_to_gate] - $isolation_l - $licon - [rule diff_over_licon]}] \
        $isolation_y $isolation_w {BL SAO} $iso_lengths]
    set right [strip pfetlvt [expr {$saob_x - $half - [rule diff_over_licon]}] $isolation_y $isolation_w {SAOB BLB} $iso_lengths]
    set iso_mid [expr {$isolation_y + $isolation_w / 2.0}]
    foreach x [list $sao_x $saob_x] {
        rect li [expr {$x - $half}] $pmos_mid [expr {$x + $half}] $iso_mid
    }
    set left_gate [lindex [dict get $left gates] 0]
    set right_gate [lindex [dict get $right gates] 0]
    rect poly [lindex $left_gate 0] $iso_bar [lindex $right_gate 1] [expr {$iso_bar + [rule poly_width]}]
    foreach gate [list $left_gate $right_gate] {
        rect poly [lindex $gate 0] [expr {$isolation_y + $isolation_w}] [lindex $gate 1] $iso_bar
    }
    # The ISO contact is clear of the BLB and VPWR tracks, for the pad on
    # metal2, and so sits over SAOB's column. A second contact, up to metal1
    # only, mirrors it over SAO's column.
    set iso_x [expr {([dict get $plan blb_x] + [dict get $plan vpwr_x]) / 2.0}]
    set iso_mirror [expr {$sao_x + $saob_x - $iso_x}]
    foreach x [list $iso_x $iso_mirror] top {m3 m1} {
        rect poly [expr {$x - $half - [rule poly_over_licon]}] $iso_bar \
            [expr {$x + $half + [rule poly_over_licon]}] $iso_y
        polycont $x $iso_y
        stack $x $iso_y $top
    }

    # Bitlines into the isolation devices
    set bl_contact [lindex [dict get $left columns] 1]
    set blb_contact [lindex [dict get $right columns] 3]
    foreach {contact track} [list $bl_contact [dict get $plan bl_x] $blb_contact [dict get $plan blb_x]] {
        cut mcon [rule mcon] $contact $iso_mid
        rect m1 [expr {min($contact, $track) - $via_half - [rule via1_end]}] [expr {$iso_mid - $via_half}] \
            [expr {max($contact, $track) + $via_half + [rule via1_end]}] [expr {$iso_mid + $via_half}]
        cut via1 [rule via1] $track $iso_mid
    }

    # Well and its tap
    rect nwell 0 $nwell_bottom $column_width $height
    rect nsd [expr {$tail_x - $tap_half_x}] [expr {$iso_mid - $tap_half_y}] [expr {$tail_x + $tap_half_x}] [expr {$iso_mid + $tap_half_y}]
    cut nsc $licon $tail_x $iso_mid
    rect li [expr {$tail_x - $half}] $pmos_mid [expr {$tail_x + $half}] \
        [expr {$iso_mid + $half + [rule li_over_licon_end]}]

    # Outputs, down to the bottom edge on metal2 for the output latch
    set out_y [expr {($nmos_y + $pair_n_w + $cross_low) / 2.0}]
    foreach x [list $sao_x $saob_x] track [list $sao_track $saob_track] {
        cut mcon [rule mcon] $x $out_y
        rect m1 [expr {$x - $m1_half}] [expr {$out_y - 0.2}] [expr {$x + $m1_half}] [expr {$out_y + 0.2}]
        rect m1 [expr {min($x - $m1_half, $track - $via_half - [rule via1_end])}] [expr {$out_y - $via_half}] \
            [expr {max($x + $m1_half, $track + $via_half + [rule via1_end])}] [expr {$out_y + $via_half}]
        cut via1 [rule via1] $track $out_y
        rect m2 [expr {$track - $via_half}] 0 [expr {$track + $via_half}] [expr {$out_y + $via_half + [rule via1_end]}]
    }
    return [dict create height $height iso_y $iso_y sae_y $sae_y out_y $out_y sao_x $sao_x saob_x $saob_x \
        bl_end [expr {$iso_mid - $via_half - [rule via1_end]}] m1_half $m1_half m1_end 0.2]
}
