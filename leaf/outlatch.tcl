namespace eval leaf::outlatch {
    variable ports {
        {SAO  input  m2 signal}
        {SAOB input  m2 signal}
        {Q    output m1 signal}
        {VPWR inout  m2 power}
        {VGND inout  m2 ground}
    }
}

# A NAND latch set by SAOB and reset by SAO, both active low, holds the word
# between reads. The sense amplifier outputs drive the devices next to ground.
# The Q driver is on the read edge, so it stays lvt at 0.35 um.
proc leaf::outlatch::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        [mim::leaf::subckt outlatch] \
        "XP1 hold SAOB VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP2 hold hold_b VPWR VPWR $p w=$nand_p_w l=$length" \
        "XN1 hold hold_b set_mid VGND $n w=$nand_n_w l=$length" \
        "XN2 set_mid SAOB VGND VGND $n w=$nand_n_w l=$length" \
        "XP3 hold_b SAO VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP4 hold_b hold VPWR VPWR $p w=$nand_p_w l=$length" \
        "XN3 hold_b hold reset_mid VGND $n w=$nand_n_w l=$length" \
        "XN4 reset_mid SAO VGND VGND $n w=$nand_n_w l=$length" \
        "XP5 Q hold_b VPWR VPWR $p w=$driver_p_w l=$length" \
        "XN5 Q hold_b VGND VGND $n w=$driver_n_w l=$length" \
        ".ends outlatch"] \n]
}

# LAYOUT
# Three rows from the bottom: the NAND that drives hold, the NAND that drives
# hold_b, mirrored so that both pmos share one nwell band, and the Q driver.
# SAO and SAOB arrive on metal2 from the sense amplifier above, beside VGND
# and VPWR, and each joins its NAND input through one via and a metal1 joint.
# hold climbs on metal1 at the right of the NANDs. hold_b reaches the first
# row on li through the well tap band and the driver on metal2, so that no
# latch node crosses an output's joint.
proc leaf::outlatch::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set endcap [rule poly_endcap]
    set li_pad [expr {$half + [rule li_over_licon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set m1_half [expr {[rule mcon] / 2.0 + [rule m1_over_mcon]}]
    set m1_end [expr {[rule mcon] / 2.0 + [rule m1_over_mcon_end]}]
    set vgnd_x [dict get $plan vgnd_x]
    set vpwr_x [dict get $plan vpwr_x]
    set sao_x [dict get $plan bl_x]
    set saob_x [expr {$vpwr_x - 0.4}]
    set hold_x [expr {$saob_x - 0.4}]
    set hold_b_x [expr {$hold_x - 0.4}]
    set x0 0.25
    set lengths [list $length $length]
    set n_gap [expr {[rule polycont_to_diff] + $licon + [rule polycont_to_pdiff] + 0.1}]
    set band [expr {2 * [rule diff_spacing] + $licon + 2 * [rule diff_over_licon]}]

    # VERTICAL PLACES
    set n1_y 0.3
    set p1_y [expr {$n1_y + $nand_n_w + $n_gap}]
    set p2_y [expr {$p1_y + $nand_p_w + $band}]
    set n2_y [expr {$p2_y + $nand_p_w + $n_gap}]
    set n3_y [expr {$n2_y + $nand_n_w + 0.6}]
    set p3_y [expr {$n3_y + $driver_n_w + $n_gap}]
    set height [snap [expr {$p3_y + $driver_p_w + 0.5}]]
    set gap1 [expr {$n1_y + $nand_n_w + [rule polycont_to_diff] + $half}]
    set gap2 [expr {$n2_y - [rule polycont_to_diff] - $half}]
    set gap3 [expr {$n3_y + $driver_n_w + [rule polycont_to_diff] + $half + 0.1}]
    set band_mid [expr {$p1_y + $nand_p_w + $band / 2.0}]

    # Wells
    rect nwell 0 [expr {$p1_y - [rule nwell_over_pdiff]}] $column_width [expr {$p2_y + $nand_p_w + [rule nwell_over_pdiff]}]
    rect nwell 0 [expr {$p3_y - [rule nwell_over_pdiff]}] $column_width $height

    # NAND driving hold: gates hold_b then SAOB
    set n1 [strip nfetlvt $x0 $n1_y $nand_n_w {hold {} VGND} $lengths]
    set p1 [strip pfetlvt $x0 $p1_y $nand_p_w {hold VPWR hold} $lengths]
    lassign [dict get $n1 columns] - left - n1_ground
    lassign [dict get $p1 columns] - - - middle - right
    lassign [dict get $n1 gates] gate_a gate_b
    set a_x [expr {([lindex $gate_a 0] + [lindex $gate_a 1]) / 2.0}]
    set b_x [expr {([lindex $gate_b 0] + [lindex $gate_b 1]) / 2.0}]
    foreach gate [list $gate_a $gate_b] {
        rect poly [lindex $gate 0] [expr {$n1_y + $nand_n_w}] [lindex $gate 1] $p1_y
    }

    # NAND driving hold_b: gates SAO then hold, pmos below
    set p2 [strip pfetlvt $x0 $p2_y $nand_p_w {hold_b VPWR hold_b} $lengths]
    set n2 [strip nfetlvt $x0 $n2_y $nand_n_w {VGND {} hold_b} $lengths]
    foreach gate [list $gate_a $gate_b] {
        rect poly [lindex $gate 0] [expr {$p2_y + $nand_p_w}] [lindex $gate 1] $n2_y
    }

    # Q driver
    set n3 [strip nfetlvt $x0 $n3_y $driver_n_w {VGND Q} [list $length]]
    set p3 [strip pfetlvt $x0 $p3_y $driver_p_w {VPWR Q} [list $length]]
    set driver_gate [lindex [dict get $n3 gates] 0]
    rect poly [lindex $driver_gate 0] [expr {$n3_y + $driver_n_w}] [lindex $driver_gate 1] $p3_y
    set q_x $middle

    # Row mids
    set n1_mid [expr {$n1_y + $nand_n_w / 2.0}]
    set p1_mid [expr {$p1_y + $nand_p_w / 2.0}]
    set p2_mid [expr {$p2_y + $nand_p_w / 2.0}]
    set n2_mid [expr {$n2_y + $nand_n_w / 2.0}]
    set n3_mid [expr {$n3_y + $driver_n_w / 2.0}]

    # hold: both nand outputs of the first row, up to the second row's gate b
    rect li [expr {$left - $half}] $n1_mid [expr {$left + $half}] $p1_mid
    foreach x [list $left $right] {
        cut mcon [rule mcon] $x $p1_mid
    }
    rect m1 [expr {$left - $m1_end}] [expr {$p1_mid - $m1_half}] [expr {$hold_x + 0.07}] [expr {$p1_mid + $m1_half}]
    rect m1 [expr {$hold_x - 0.07}] [expr {$p1_mid - $m1_half}] [expr {$hold_x + 0.07}] [expr {$gap2 + $m1_half}]
    set hold_contact [expr {$b_x - 0.04}]
    polycont $hold_contact $gap2 vertical
    cut mcon [rule mcon] $hold_contact $gap2
    rect m1 [expr {$hold_contact - $m1_end}] [expr {$gap2 - $m1_half}] [expr {$hold_x + 0.07}] [expr {$gap2 + $m1_half}]

    # hold_b: the second row's outputs, up to the driver on metal2
    rect li [expr {$right - $half}] $p2_mid [expr {$right + $half}] $n2_mid
    foreach x [list $left $right] {
        cut mcon [rule mcon] $x $p2_mid
    }
    rect m1 [expr {$left - $m1_end}] [expr {$p2_mid - $m1_half}] [expr {$right + $m1_end}] [expr {$p2_mid + $m1_half}]
    cut mcon [rule mcon] $right $n2_mid
    set pad [expr {$via_half + [rule via1_end]}]
    rect m1 [expr {min($right - $m1_end, $hold_b_x - $pad)}] [expr {$n2_mid - $pad}] [expr {$hold_b_x + $pad}] [expr {$n2_mid + $pad}]
    cut via1 [rule via1] $hold_b_x $n2_mid
    rect m2 [expr {$hold_b_x - $via_half}] [expr {$n2_mid - $pad}] [expr {$hold_b_x + $via_half}] [expr {$gap3 + $pad}]
    # The contact leans away from the Q column that passes the gap.
    set driver_contact [expr {$a_x - 0.04}]
    polycont $driver_contact $gap3 vertical
    cut mcon [rule mcon] $driver_contact $gap3
    rect m1 [expr {$driver_contact - $m1_end}] [expr {$gap3 - $via_half}] [expr {$hold_b_x + $pad}] [expr {$gap3 + $via_half}]
    cut via1 [rule via1] $hold_b_x $gap3

    # hold_b down to gate a of the first row on li, through the band
    set band_contact [expr {$p1_y + $nand_p_w + [rule polycont_to_pdiff] + $half}]
    rect poly [lindex $gate_a 0] [expr {$p1_y + $nand_p_w}] [lindex $gate_a 1] [expr {$band_contact + $half + [rule poly_over_licon]}]
    polycont $left $band_contact
    rect li [expr {$left - $half}] $band_contact [expr {$left + $half}] $p2_mid

    # SAOB down to gate b of the first row, joined on metal1
    rect m2 [expr {$saob_x - $via_half}] [expr {$gap1 - $pad}] [expr {$saob_x + $via_half}] $height
    polycont $b_x $gap1 vertical
    cut mcon [rule mcon] $b_x $gap1
    rect m1 [expr {$b_x - $m1_end}] [expr {$gap1 - $via_half}] [expr {$saob_x + $pad}] [expr {$gap1 + $via_half}]
    cut via1 [rule via1] $saob_x $gap1

    # SAO down to gate a of the second row. Its track runs on below SAOB's
    # via, so that both outputs carry the same load, and the last 0.65 um makes
    # up for SAOB's longer joint on metal1. Without the stub SAOB carried about
    # 4 um more wire, which gave a mean offset of about 20 mV after extraction.
    set sao_y $gap2
    set sao_end [expr {$gap1 - $pad - 0.65}]
    rect m2 [expr {$sao_x - $via_half}] $sao_end [expr {$sao_x + $via_half}] $height
    polycont $a_x $sao_y vertical
    cut mcon [rule mcon] $a_x $sao_y
    rect m1 [expr {$sao_x - $via_half - [rule via1_end]}] [expr {$sao_y - $via_half}] [expr {$a_x + $m1_end}] [expr {$sao_y + $via_half}]
    cut via1 [rule via1] $sao_x $sao_y

    # Grounds
    foreach {x y} [list $n1_ground $n1_mid $left $n2_mid $left $n3_mid] {
        cut mcon [rule mcon] $x $y
        rect m1 [expr {min($x - $m1_end, $vgnd_x - $via_half - [rule via1_end])}] [expr {$y - $via_half}] \
            [expr {max($x + $m1_end, $vgnd_x + $via_half + [rule via1_end])}] [expr {$y + $via_half}]
        cut via1 [rule via1] $vgnd_x $y
    }

    # Substrate tap beside the driver nmos. In the array the well bands above
    # and below run from column to column, so no other tap reaches them.
    set tap_half_x [expr {$half + [rule tap_over_licon_end]}]
    set tap_half_y [expr {$half + [rule diff_over_licon]}]
    set ptap_x $saob_x
    rect psd [expr {$ptap_x - $tap_half_y}] [expr {$n3_mid - $tap_half_x}] [expr {$ptap_x + $tap_half_y}] [expr {$n3_mid + $tap_half_x}]
    cut psc $licon $ptap_x $n3_mid
    rect li [expr {$ptap_x - $li_pad}] [expr {$n3_mid - $half}] [expr {$ptap_x + $li_pad}] [expr {$n3_mid + $half}]
    cut mcon [rule mcon] $ptap_x $n3_mid
    rect m1 $vgnd_x [expr {$n3_mid - $via_half}] [expr {$ptap_x + $m1_end}] [expr {$n3_mid + $via_half}]

    # Supplies of the shared band, through its well tap
    set tap_x $saob_x
    rect li [expr {$middle - $half}] $p1_mid [expr {$middle + $half}] $p2_mid
    rect li [expr {$middle - $half}] [expr {$band_mid - $half}] [expr {$vpwr_x + $half}] [expr {$band_mid + $half}]
    rect nsd [expr {$tap_x - $tap_half_x}] [expr {$band_mid - $tap_half_y}] [expr {$tap_x + $tap_half_x}] [expr {$band_mid + $tap_half_y}]
    cut nsc $licon $tap_x $band_mid
    stack $vpwr_x $band_mid m2 vertical

    # Driver supply, output and its own well tap
    set p3_high [expr {$p3_y + $driver_p_w - 0.25}]
    set p3_low [expr {$p3_y + 0.25}]
    cut mcon [rule mcon] $left $p3_high
    rect m1 [expr {$left - $m1_end}] [expr {$p3_high - $via_half}] [expr {$vpwr_x + $via_half + [rule via1_end]}] [expr {$p3_high + $via_half}]
    cut via1 [rule via1] $vpwr_x $p3_high
    set top_tap [expr {$p3_y + $driver_p_w / 2.0}]
    rect nsd [expr {$vpwr_x - $tap_half_x}] [expr {$top_tap - $tap_half_y}] [expr {$vpwr_x + $tap_half_x}] [expr {$top_tap + $tap_half_y}]
    cut nsc $licon $vpwr_x $top_tap
    rect li [expr {$vpwr_x - $half}] [expr {$top_tap - $li_pad}] [expr {$vpwr_x + $half}] [expr {$p3_high + $half}]
    cut mcon [rule mcon] $vpwr_x $p3_high
    rect li [expr {$q_x - $half}] $n3_mid [expr {$q_x + $half}] [expr {$p3_y + $driver_p_w / 2.0}]
    cut mcon [rule mcon] $q_x $p3_low
    rect m1 [expr {$q_x - $m1_half}] [expr {$p3_low - $m1_end}] [expr {$q_x + $m1_half}] [expr {$p3_low + 0.25}]

    # Tracks and ports
    leaf::column::tracks $plan 0 $height {vgnd vpwr}
    foreach {name x} [list SAO $sao_x SAOB $saob_x] {
        pin $name m2 [expr {$x - $via_half}] [expr {$height - 0.5}] [expr {$x + $via_half}] $height
    }
    pin Q m1 [expr {$q_x - $m1_half}] [expr {$p3_low - $m1_end}] [expr {$q_x + $m1_half}] [expr {$p3_low + 0.25}]
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
