namespace eval leaf::replicabot {
    variable ports {
        {RBL   inout  m2 signal}
        {PCH_B input  m3 signal}
        {DONE  output m2 signal}
        {VPWR  inout  m2 power}
        {VGND  inout  m2 ground}
    }
}

# The replica bitline's precharge and the detector that raises DONE when RBL
# falls through its switching point. The replica's BLB track is tied to VPWR
# here.
proc leaf::replicabot::schematic {sizes} {
    dict with sizes {}
    set precharge [mim::leaf::sizes precharge]
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        [mim::leaf::subckt replicabot] \
        "XP1 RBL PCH_B VPWR VPWR $p w=[dict get $precharge width] l=[dict get $precharge length]" \
        "XN2 DONE RBL VGND VGND $n w=$detector_n_w l=$detector_l" \
        "XP2 DONE RBL VPWR VPWR $p w=$detector_p_w l=$detector_l" \
        ".ends replicabot"] \n]
}

# LAYOUT
# From the bottom: the detector nmos, a gap that carries RBL to the detector
# gate on li, then the precharge and the detector pmos side by side in an
# nwell band that joins the tap row's well above. PCH_B is contacted under the
# precharge, below the RBL li. Metal1 stays right of wl_x + 0.26 um, because
# the replica word line runs up the column on metal1 at wl_x.
proc leaf::replicabot::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    set sizes [mim::leaf::sizes replica]
    set precharge [mim::leaf::sizes precharge]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set m1_end [expr {[rule mcon] / 2.0 + [rule m1_over_mcon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set via_long [expr {$via_half + [rule via1_end]}]
    set precharge_w [dict get $precharge width]
    set precharge_l [dict get $precharge length]
    set bl_x [dict get $plan bl_x]
    set vgnd_x [dict get $plan vgnd_x]
    set blb_x [dict get $plan blb_x]
    set vpwr_x [dict get $plan vpwr_x]
    set rwl_clear [expr {[dict get $plan wl_x] + 0.26}]

    # HORIZONTAL PLACES
    set rbl_contact [expr {$rwl_clear + $m1_end}]
    set precharge_x [expr {$rbl_contact - $half - [rule diff_over_licon]}]
    set pchb_x [expr {$rwl_clear + $via_half}]

    # VERTICAL PLACES
    set n_y 0.25
    set n_mid [expr {$n_y + $detector_n_w / 2.0}]
    set gap_mid [expr {$n_y + $detector_n_w + [rule polycont_to_diff] + $half}]
    set p_y [expr {$gap_mid + $half + [rule polycont_to_pdiff]}]
    set pchb_y [expr {$gap_mid - $licon - [rule li_spacing]}]
    set strap_y [expr {$p_y + $detector_p_w / 2.0}]
    set height [snap [expr {$p_y + max($precharge_w, $detector_p_w) + [rule nwell_over_pdiff]}]]

    # Precharge, and the detector beside it
    rect nwell 0 [expr {$p_y - [rule nwell_over_pdiff]}] $column_width $height
    set pre [strip pfetlvt $precharge_x $p_y $precharge_w {RBL VPWR} [list $precharge_l]]
    set detector_x [expr {[dict get $pre right] + [rule diff_spacing]}]
    set p [strip pfetlvt $detector_x $p_y $detector_p_w {VPWR DONE} [list $detector_l]]
    set n [strip nfetlvt $detector_x $n_y $detector_n_w {VGND DONE} [list $detector_l]]
    lassign [dict get $pre columns] - - - pre_vpwr
    lassign [dict get $p columns] - p_vpwr - done_x
    lassign [dict get $n columns] - n_vgnd
    lassign [lindex [dict get $pre gates] 0] pre_left pre_right
    lassign [lindex [dict get $n gates] 0] gate_left gate_right

    # RBL to the detector gate, across the gap on li
    rect poly $gate_left [expr {$n_y + $detector_n_w}] $gate_right $p_y
    set rbl_gate [expr {$done_x - $licon - [rule li_spacing]}]
    polycont $rbl_gate $gap_mid vertical
    rect li [expr {$rbl_contact - $half}] [expr {$gap_mid - $half}] [expr {$rbl_gate + $half}] [expr {$gap_mid + $half}]
    rect li [expr {$rbl_contact - $half}] [expr {$gap_mid - $half}] [expr {$rbl_contact + $half}] [expr {$p_y + $precharge_w / 2.0}]

    # PCH_B under the precharge
    polycont $pchb_x $pchb_y
    rect poly $pre_left [expr {$pchb_y - $half - [rule poly_over_licon]}] $pre_right $p_y
    stack $pchb_x $pchb_y m3 vertical
    leaf::column::line $plan PCH_B $pchb_y

    # DONE, from both drains down to the bottom edge
    rect li [expr {$done_x - $half}] $n_mid [expr {$done_x + $half}] [expr {$p_y + $detector_p_w / 2.0}]
    stack $done_x $n_mid m2 vertical
    rect m2 [expr {$done_x - $via_half}] 0 [expr {$done_x + $via_half}] $n_mid

    # VGND to its track
    cut mcon [rule mcon] $n_vgnd $n_mid
    rect m1 [expr {$vgnd_x - $via_long}] [expr {$n_mid - $via_half}] [expr {$n_vgnd + $m1_end}] [expr {$n_mid + $via_half}]
    cut via1 [rule via1] $vgnd_x $n_mid

    # VPWR strap: both pmos sources, the track and the BLB stub
    foreach x [list $pre_vpwr $p_vpwr] {
        cut mcon [rule mcon] $x $strap_y
    }
    rect m1 [expr {$pre_vpwr - $m1_end}] [expr {$strap_y - $via_half}] [expr {$vpwr_x + $via_long}] [expr {$strap_y + $via_half}]
    cut via1 [rule via1] $vpwr_x $strap_y
    cut via1 [rule via1] $blb_x $strap_y

    # RBL from its track
    cut mcon [rule mcon] $rbl_contact $strap_y
    rect m1 $rwl_clear [expr {$strap_y - $via_half}] [expr {$bl_x + $via_long}] [expr {$strap_y + $via_half}]
    cut via1 [rule via1] $bl_x $strap_y

    # Tracks and ports
    set stub_bottom [expr {$strap_y - $via_long}]
    leaf::column::tracks $plan 0 $height {vgnd vpwr}
    leaf::column::tracks $plan $stub_bottom $height {bl blb}
    pin RBL m2 [expr {$bl_x - $via_half}] $stub_bottom [expr {$bl_x + $via_half}] $height
    pin DONE m2 [expr {$done_x - $via_half}] 0 [expr {$done_x + $via_half}] [expr {$n_mid + $via_long}]
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
