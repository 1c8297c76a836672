namespace eval leaf::datalatch {
    variable ports {
        {D    input  m2 signal}
        {CLK  input  m3 signal}
        {DI   output m4 signal}
        {VPWR inout  m2 power}
        {VGND inout  m2 ground}
    }
}

# A clocked-inverter latch, transparent while CLK is low. The input stage
# inverts D into data_b and the output inverter restores it, so DI follows D.
# Nothing here is on the read edge, so every device is standard Vt (DR-9).
proc leaf::datalatch::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    return [join [list \
        [mim::leaf::subckt datalatch] \
        "XN0 clock_b CLK VGND VGND $n w=$nmos_w l=$length" \
        "XP0 clock_b CLK VPWR VPWR $p w=$pmos_w l=$length" \
        "XN1 pass_n clock_b VGND VGND $n w=$nmos_w l=$length" \
        "XN2 data_b D pass_n VGND $n w=$nmos_w l=$length" \
        "XP1 pass_p CLK VPWR VPWR $p w=$pmos_w l=$length" \
        "XP2 data_b D pass_p VPWR $p w=$pmos_w l=$length" \
        "XN3 data_b DI keep_n VGND $n w=$nmos_w l=$length" \
        "XN4 keep_n CLK VGND VGND $n w=$nmos_w l=$length" \
        "XP3 data_b DI keep_p VPWR $p w=$pmos_w l=$length" \
        "XP4 keep_p clock_b VPWR VPWR $p w=$pmos_w l=$length" \
        "XN5 DI data_b VGND VGND $n w=$nmos_w l=$length" \
        "XP5 DI data_b VPWR VPWR $p w=$pmos_w l=$length" \
        ".ends datalatch"] \n]
}

# A poly pad long in x, with its li pad long in DIRECTION.
proc leaf::datalatch::gate_contact {x y {direction horizontal}} {
    namespace import -force ::mim::draw::*
    set half [expr {[rule licon] / 2.0}]
    set end [expr {$half + [rule poly_over_licon_end]}]
    set side [expr {$half + [rule poly_over_licon]}]
    set li_end [expr {$half + [rule li_over_licon_end]}]
    rect poly [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    if {$direction eq "horizontal"} {
        rect li [expr {$x - $li_end}] [expr {$y - $half}] [expr {$x + $li_end}] [expr {$y + $half}]
    } else {
        rect li [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
    }
    cut pc [rule licon] $x $y
}

# LAYOUT
# The nmos and the pmos stand in two vertical strips, the pmos under the VPWR
# track, with the gates running across between them. From the bottom: clock_b,
# the CLK inverter, the input stage, data_b, the feedback stage and the output
# inverter with DI, then a row of well and substrate taps. The clock gates of
# both stages are split between the strips. CLK, clock_b and D run on metal2
# between the supply tracks.
proc leaf::datalatch::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set endcap [rule poly_endcap]
    set li_end [expr {$half + [rule li_over_licon_end]}]
    set pad_end [expr {$half + [rule poly_over_licon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set m1_half [expr {$half + [rule m1_over_mcon]}]
    set m1_end [expr {$half + [rule m1_over_mcon_end]}]
    set vgnd_x [dict get $plan vgnd_x]
    set vpwr_x [dict get $plan vpwr_x]

    # HORIZONTAL PLACES
    # The nmos keep clear of the next latch's well, which ends at the edge,
    # and their implant an implant width from the next latch's pmos implant.
    # A narrower gap is bridged by both implants where the tap row swaps them.
    set p_x $vpwr_x
    set p_left [expr {$p_x - $pmos_w / 2.0}]
    set p_right [expr {$p_x + $pmos_w / 2.0}]
    set p_implant_margin [expr {$column_width - $p_right - [rule sdm_over_diff]}]
    set n_left [snap [expr {max([rule ndiff_to_nwell], [rule sdm_width] - $p_implant_margin + [rule sdm_over_diff])}]]
    set n_right [expr {$n_left + $nmos_w}]
    set n_x [expr {($n_left + $n_right) / 2.0}]
    # The well stops 0.4 um short of the output latch's first nmos strip above.
    set nwell_left [expr {$p_left - 0.435}]
    set near_n [snap [expr {$n_right + [rule polycont_to_diff] + $half}]]
    set near_p [expr {$p_left - [rule polycont_to_pdiff] - $half - 0.015}]
    set track_pitch [expr {($vpwr_x - $vgnd_x) / 4.0}]
    set clk_x [snap [expr {$vgnd_x + $track_pitch}]]
    set clock_b_x [snap [expr {$vgnd_x + 2 * $track_pitch}]]
    set d_x [snap [expr {$vgnd_x + 3 * $track_pitch}]]
    set link_x [expr {$near_n + $pad_end + [rule poly_spacing] + $half + [rule poly_over_licon] + 0.05}]
    set data_b_x [expr {$near_n + 2 * $half + [rule li_spacing]}]
    set di_contact_x [expr {$data_b_x + 2 * $half + [rule li_spacing]}]
    set di_stack_x $clk_x            ;# above the end of the CLK line

    # VERTICAL PLACES
    set row_to_gate [expr {$half + [rule licon_to_gate] + $length / 2.0}]
    set series [expr {$length + [rule series_gate_spacing]}]
    set bottom 0.2
    set r0 [expr {$bottom + [rule diff_over_licon] + $half}]
    set g1 [expr {$r0 + $row_to_gate}]
    set r1 [expr {$g1 + $row_to_gate}]
    set g2 [expr {$r1 + $row_to_gate}]
    set g3 [expr {$g2 + $series}]
    # data_b's bar keeps a metal1 space above D's via.
    set r2 [expr {$g3 + 0.4}]
    set g4 [expr {$r2 + $row_to_gate}]
    set g5 [expr {$g4 + $series}]
    # g5 and g6 are far enough apart that their pads need not be staggered.
    set r3 [expr {$g5 + 0.25}]
    set g6 [expr {$r3 + 0.25}]
    set r4 [expr {$g6 + $row_to_gate}]
    set top [expr {$r4 + $half + [rule diff_over_licon]}]
    set tap_half_x [expr {$half + [rule tap_over_licon_end]}]
    set tap_half_y [expr {$half + [rule diff_over_licon]}]
    set tap_y [expr {$top + [rule diff_spacing] + $tap_half_y}]
    set height [snap [expr {$tap_y + $tap_half_y + 0.2}]]

    # Wells and strips
    rect nwell $nwell_left 0 $column_width $height
    rect ndiff $n_left $bottom $n_right $top
    rect pdiff $p_left $bottom $p_right $top
    foreach y [list $g1 $g2 $g3 $g4 $g5 $g6] {
        rect nfet $n_left [expr {$y - $length / 2.0}] $n_right [expr {$y + $length / 2.0}]
        rect pfet $p_left [expr {$y - $length / 2.0}] $p_right [expr {$y + $length / 2.0}]
    }
    foreach y [list $r0 $r1 $r2 $r3 $r4] {
        foreach {x cut} [list $n_x ndc $p_x pdc] {
            cut $cut $licon $x $y
            rect li [expr {$x - $li_end}] [expr {$y - $half}] [expr {$x + $li_end}] [expr {$y + $half}]
        }
    }

    # Gates. g2 and g5 are split: the nmos part of g2 and the pmos part of g5
    # take clock_b, the others CLK.
    set left_end [expr {$n_left - $endcap}]
    set right_end [expr {$p_right + $endcap}]
    foreach y [list $g1 $g3 $g4 $g6] {
        rect poly $left_end [expr {$y - $length / 2.0}] $right_end [expr {$y + $length / 2.0}]
    }
    set link_left [expr {$link_x - $half - [rule poly_over_licon]}]
    foreach {y n_end p_start} [list $g2 [expr {$near_n + $pad_end}] $link_left \
            $g5 [expr {$near_n + $pad_end}] [expr {$near_p - $pad_end}]] {
        rect poly $left_end [expr {$y - $length / 2.0}] $n_end [expr {$y + $length / 2.0}]
        rect poly $p_start [expr {$y - $length / 2.0}] $right_end [expr {$y + $length / 2.0}]
    }

    # Joins of the strips on metal1: clock_b, data_b and DI
    foreach {y bar_half} [list $r0 $via_half $r2 $m1_half $r4 $via_half] {
        foreach x [list $n_x $p_x] {
            cut mcon [rule mcon] $x $y
        }
        rect m1 [expr {$n_x - $m1_end}] [expr {$y - $bar_half}] [expr {$p_x + $m1_end}] [expr {$y + $bar_half}]
    }

    # Supplies, the nmos to the VGND track on metal2 stubs
    foreach y [list $r1 $r3] {
        stack $n_x $y m2
        rect m2 $n_x [expr {$y - $via_half}] $vgnd_x [expr {$y + $via_half}]
        stack $p_x $y m2
    }

    # CLK: g1 and the pmos part of g2 join through a poly link between them,
    # and a metal2 line takes CLK up to the nmos part of g5 and across to the
    # metal3 line.
    polycont $link_x $r1 vertical
    cut mcon [rule mcon] $link_x $r1
    rect m1 [expr {$clk_x - $via_half - [rule via1_end]}] [expr {$r1 - $via_half}] \
        [expr {$link_x + $m1_end}] [expr {$r1 + $via_half}]
    cut via1 [rule via1] $clk_x $r1
    gate_contact $near_n $g5 vertical
    cut mcon [rule mcon] $near_n $g5
    rect m1 [expr {$near_n - $m1_end}] [expr {$g5 - $m1_half}] $clk_x [expr {$g5 + $m1_half}]
    set pad_long [expr {$via_half + [rule via1_end]}]
    rect m1 [expr {$clk_x - $via_half}] [expr {$g5 - $pad_long}] [expr {$clk_x + $via_half}] [expr {$g5 + $pad_long}]
    cut via1 [rule via1] $clk_x $g5
    rect m2 [expr {$clk_x - $via_half}] [expr {$r1 - $pad_long}] [expr {$clk_x + $via_half}] [expr {$g5 + $pad_long}]
    set clk_y $r2
    set via2_half [expr {[rule via2] / 2.0}]
    rect m2 [expr {$clk_x - $via2_half}] [expr {$clk_y - $via2_half - [rule via2_end]}] \
        [expr {$clk_x + $via2_half}] [expr {$clk_y + $via2_half + [rule via2_end]}]
    cut via2 [rule via2] $clk_x $clk_y
    leaf::column::line $plan CLK $clk_y

    # clock_b: the nmos part of g2 drops on li to the clock_b bar, and a
    # metal2 line takes the bar up to the pmos part of g5.
    gate_contact $near_n $g2 vertical
    rect li [expr {$near_n - $half}] [expr {$r0 - $half}] [expr {$near_n + $half}] $g2
    cut mcon [rule mcon] $near_n $r0
    cut via1 [rule via1] $clock_b_x $r0
    gate_contact $near_p $g5
    cut mcon [rule mcon] $near_p $g5
    rect m1 $clock_b_x [expr {$g5 - $m1_half}] [expr {$near_p + $m1_end}] [expr {$g5 + $m1_half}]
    rect m1 [expr {$clock_b_x - $via_half}] [expr {$g5 - $pad_long}] [expr {$clock_b_x + $via_half}] [expr {$g5 + $pad_long}]
    cut via1 [rule via1] $clock_b_x $g5
    rect m2 [expr {$clock_b_x - $via_half}] [expr {$r0 - $pad_long}] [expr {$clock_b_x + $via_half}] [expr {$g5 + $pad_long}]

    # D: from g3 down to the bottom edge on metal2
    gate_contact $near_p $g3
    cut mcon [rule mcon] $near_p $g3
    rect m1 [expr {$near_p - $m1_end}] [expr {$g3 - $via_half}] [expr {$d_x + $pad_long}] [expr {$g3 + $via_half}]
    cut via1 [rule via1] $d_x $g3
    rect m2 [expr {$d_x - $via_half}] 0 [expr {$d_x + $via_half}] [expr {$g3 + $pad_long}]

    # data_b: from its bar up to g6 on li
    gate_contact $data_b_x $g6 vertical
    rect li [expr {$data_b_x - $half}] [expr {$r2 - $half}] [expr {$data_b_x + $half}] $g6
    cut mcon [rule mcon] $data_b_x $r2

    # DI: from g4 up to its bar on li, then up to metal4, which leaves over
    # the VGND track. There its coupling to SAO and SAOB in the leaves above
    # comes out equal, which keeps the sense amplifier's offset where it was.
    gate_contact $di_contact_x $g4 vertical
    rect li [expr {$di_contact_x - $half}] $g4 [expr {$di_contact_x + $half}] [expr {$r4 + $half}]
    cut mcon [rule mcon] $di_contact_x $r4
    lassign [stack $di_stack_x $r4 m4 vertical m1] m4_pad_x m4_pad_y
    set m4_half 0.2
    set di_x $vgnd_x
    rect m4 [expr {$di_x - $m4_half}] [expr {$r4 - $m4_pad_y}] [expr {$di_stack_x + $m4_pad_x}] [expr {$r4 + $m4_pad_y}]
    rect m4 [expr {$di_x - $m4_half}] $r4 [expr {$di_x + $m4_half}] $height

    # Taps
    rect psd [expr {$n_x - $tap_half_x}] [expr {$tap_y - $tap_half_y}] [expr {$n_x + $tap_half_x}] [expr {$tap_y + $tap_half_y}]
    cut psc $licon $n_x $tap_y
    rect li [expr {$n_x - $li_end}] [expr {$tap_y - $half}] [expr {$vgnd_x + $half}] [expr {$tap_y + $half}]
    stack $vgnd_x $tap_y m2
    # The next column's output latch starts its nmos 0.25 um in, just across
    # the corner from the well tap. Magic bridges implant gaps under an
    # implant width in x or y alike, so the tap moves left until the gap in x
    # is one.
    set outlatch_implant [expr {0.25 - [rule sdm_over_diff]}]
    set ntap_right [expr {$column_width - [rule sdm_width] + $outlatch_implant - [rule sdm_over_diff]}]
    set ntap_x [snap [expr {min($p_x, $ntap_right - $tap_half_x)}]]
    rect nsd [expr {$ntap_x - $tap_half_x}] [expr {$tap_y - $tap_half_y}] [expr {$ntap_x + $tap_half_x}] [expr {$tap_y + $tap_half_y}]
    cut nsc $licon $ntap_x $tap_y
    rect li [expr {$ntap_x - $li_end}] [expr {$tap_y - $half}] [expr {$p_x + $li_end}] [expr {$tap_y + $half}]
    stack $p_x $tap_y m2

    # Tracks and ports
    leaf::column::tracks $plan 0 $height {vgnd vpwr}
    pin D m2 [expr {$d_x - $via_half}] 0 [expr {$d_x + $via_half}] [expr {$r0 + $via_half}]
    pin DI m4 [expr {$di_x - $m4_half}] [expr {$height - 0.5}] [expr {$di_x + $m4_half}] $height
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
