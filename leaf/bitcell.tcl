namespace eval leaf::bitcell {
    variable ports {
        {BL   inout m2 signal}
        {BLB  inout m2 signal}
        {WL   input m3 signal}
        {Q    inout m1 signal}
        {QB   inout m1 signal}
        {VPWR inout m2 power}
        {VGND inout m2 ground}
    }
}

# PLAN
# The nmos devices sit in one vertical diffusion (BL, access, Q, pull-down,
# VGND, pull-down, QB, access, BLB) and the pull-ups in a second one inside
# the nwell. Gates run horizontally. Rows are mirrored, so the BL and BLB
# contacts on the bottom and top edges are shared with the next row.
proc leaf::bitcell::plan {sizes} {
    foreach {key value} $::leaf::rules { set $key $value }
    dict with sizes {}
    set half [expr {$licon / 2.0}]
    set gate_pitch_extra [expr {2 * $licon_to_gate + $licon}]

    # VERTICAL STACK
    set access1_bot [expr {$half + $licon_to_gate}]
    set access1_top [expr {$access1_bot + $access_l}]
    set wide_bot [expr {$access1_top + $poly_to_diff}]
    set gate1_mid [expr {max($wide_bot + $diff_overhang + $pull_down_l / 2.0,
                             $access1_top + $gate_pitch_extra + max($pull_down_l, $pull_up_l) / 2.0)}]
    set gate1_mid [mim::draw::snap $gate1_mid]
    set gate_half [expr {max($pull_down_l, $pull_up_l) / 2.0}]
    set q_mid [mim::draw::snap [expr {($access1_top + $gate1_mid - $gate_half) / 2.0}]]
    set vgnd_mid [expr {$gate1_mid + $gate_half + $licon_to_gate + $half}]
    set height [mim::draw::snap [expr {2 * $vgnd_mid}]]

    # HORIZONTAL PLACES
    set wl_x 0.185
    set link_right [expr {$wl_x + $licon / 2.0 + $poly_over_licon}]
    set link_left [expr {$link_right - $poly_width}]
    set nmos_left [expr {$link_right + $poly_spacing + $poly_endcap}]
    set nmos_right [expr {$nmos_left + $pull_down_w}]
    set contact_x [expr {$nmos_right - $access_w / 2.0}]
    set cross_a [expr {$nmos_right + $polycont_to_diff + $half}]
    set pad_half [expr {$half + $poly_over_licon_end}]
    set cross_b [expr {$cross_a + 2 * $pad_half + $poly_spacing}]
    set pmos_left [expr {$cross_b + $half + $polycont_to_pdiff}]
    set pmos_right [expr {$pmos_left + $pull_up_w}]
    set vpwr_x [expr {($pmos_left + $pmos_right) / 2.0}]
    set width [mim::draw::snap [expr {$pmos_right + $nwell_over_pdiff}]]

    # Columns abut, so the pull-up gate ends face the next cell's word line
    # pad. The pull-ups move in from the right edge until that gap is a poly
    # space, which the li between the cross-coupling contacts leaves room for.
    set wl_pad_left [expr {$wl_x - $half - $poly_over_licon}]
    set gate_end [expr {min($pmos_right + $poly_endcap, $width - $poly_spacing + $wl_pad_left)}]
    set pmos_right [mim::draw::snap [expr {$gate_end - $poly_endcap}]]
    set pmos_left [expr {$pmos_right - $pull_up_w}]
    set cross_b [expr {$pmos_left - $half - $polycont_to_pdiff}]
    if {$cross_b - $cross_a < $li_width + $li_spacing} {
        return -code error "bitcell plan: the cross-coupling contacts are [format %.3f [expr {$cross_b - $cross_a}]] um apart, under the li pitch"
    }
    set pcontact_x [expr {($pmos_left + $pmos_right) / 2.0}]
    set nwell_left [expr {min($pmos_left - $nwell_over_pdiff, $width - $nwell_width)}]

    # METAL2 TRACKS
    set track [expr {$via1 + $m2_spacing}]
    set bl_x [expr {$wl_x + $via2 / 2.0 + $via2_end + $m2_spacing + $via1 / 2.0}]
    set vgnd_x [expr {$bl_x + $track}]
    set blb_x [expr {$vgnd_x + $track}]

    set plan {}
    foreach name {height width access1_bot access1_top wide_bot gate1_mid gate_half
                  q_mid vgnd_mid wl_x link_left link_right nmos_left nmos_right contact_x
                  cross_a cross_b pmos_left pmos_right pcontact_x nwell_left
                  bl_x vgnd_x blb_x vpwr_x} {
        dict set plan $name [set $name]
    }
    return $plan
}

# SCHEMATIC
proc leaf::bitcell::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    return [join [list \
        [mim::leaf::subckt bitcell] \
        "XPD1 Q QB VGND VGND $n w=$pull_down_w l=$pull_down_l" \
        "XPD2 QB Q VGND VGND $n w=$pull_down_w l=$pull_down_l" \
        "XPG1 BL WL Q VGND $n w=$access_w l=$access_l" \
        "XPG2 BLB WL QB VGND $n w=$access_w l=$access_l" \
        "XPU1 Q QB VPWR VPWR $p w=$pull_up_w l=$pull_up_l" \
        "XPU2 QB Q VPWR VPWR $p w=$pull_up_w l=$pull_up_l" \
        ".ends bitcell"] \n]
}

# LAYOUT
# VARIANT is bitcell, or replica or replicaoff for the replica column. The
# replica cells tie QB to VPWR and stop at metal1 over the word line contact,
# because the array's word lines cross them on metal3 and the replica word
# line runs up the column on metal1 at wl_x.
proc leaf::bitcell::layout {sizes {variant bitcell}} {
    if {$variant ni {bitcell replica replicaoff}} {
        return -code error "bitcell layout: unknown variant '$variant'"
    }
    foreach {key value} $::leaf::rules { set $key $value }
    dict with sizes {}
    set geometry [plan $sizes]
    dict with geometry {}
    namespace import -force ::mim::draw::rect ::mim::draw::cut ::mim::draw::pin
    set half [expr {$licon / 2.0}]
    set access_left [expr {$nmos_right - $access_w}]
    set top_mirror [expr {$height}]

    # Contact rows, bottom to top
    set gate2_mid [expr {$height - $gate1_mid}]
    set qb_mid [expr {$height - $q_mid}]
    set rows [list 0 $q_mid $vgnd_mid $qb_mid $height]

    # Nmos diffusion
    set diff_end [expr {$half + $diff_over_licon}]
    rect ndiff $access_left [expr {-$diff_end}] $nmos_right [expr {$height + $diff_end}]
    rect ndiff $nmos_left $wide_bot $nmos_right [expr {$height - $wide_bot}]

    # Pmos diffusion and nwell
    set pdiff_bot [expr {min($q_mid - $half - $diff_over_licon, $gate1_mid - $gate_half - $diff_overhang)}]
    rect pdiff $pmos_left $pdiff_bot $pmos_right [expr {$height - $pdiff_bot}]
    rect nwell $nwell_left 0 $width $height

    # Gates
    set access2_bot [expr {$height - $access1_top}]
    set access2_top [expr {$height - $access1_bot}]
    set poly_right [expr {$nmos_right + $poly_endcap}]
    rect poly $link_left $access1_bot $poly_right $access1_top
    rect poly $link_left $access2_bot $poly_right $access2_top
    rect poly $link_left $access1_bot $link_right $access2_top
    foreach mid [list $gate1_mid $gate2_mid] {
        rect poly [expr {$nmos_left - $poly_endcap}] [expr {$mid - $pull_down_l / 2.0}] \
            [expr {$cross_b}] [expr {$mid + $pull_down_l / 2.0}]
        rect poly [expr {$cross_a}] [expr {$mid - $pull_up_l / 2.0}] \
            [expr {$pmos_right + $poly_endcap}] [expr {$mid + $pull_up_l / 2.0}]
    }

    # Diffusion contacts
    foreach mid $rows {
        cut ndc $licon $contact_x $mid
    }
    foreach mid [list $q_mid $vgnd_mid $qb_mid] {
        cut pdc $licon $pcontact_x $mid
    }

    # Cross-coupling
    set pad [expr {$half + $poly_over_licon_end}]
    set pad_side [expr {$half + $poly_over_licon}]
    foreach {x mid} [list $cross_a $gate2_mid $cross_b $gate1_mid] {
        rect poly [expr {$x - $pad}] [expr {$mid - $pad_side}] [expr {$x + $pad}] [expr {$mid + $pad_side}]
        cut pc $licon $x $mid
    }
    set li_end [expr {$half + $li_over_licon_end}]
    rect li [expr {$contact_x - $li_end}] [expr {$q_mid - $half}] [expr {$cross_a + $half}] [expr {$q_mid + $half}]
    rect li [expr {$cross_a - $half}] [expr {$q_mid - $half}] [expr {$cross_a + $half}] [expr {$gate2_mid + $li_end}]
    rect li [expr {$cross_b - $half}] [expr {$qb_mid - $half}] [expr {$pcontact_x + $li_end}] [expr {$qb_mid + $half}]
    rect li [expr {$cross_b - $half}] [expr {$gate1_mid - $li_end}] [expr {$cross_b + $half}] [expr {$qb_mid + $half}]
    foreach mid [list 0 $vgnd_mid $height] {
        rect li [expr {$contact_x - $half}] [expr {$mid - $li_end}] [expr {$contact_x + $half}] [expr {$mid + $li_end}]
    }
    foreach mid [list $q_mid $vgnd_mid] {
        rect li [expr {$pcontact_x - $li_end}] [expr {$mid - $half}] [expr {$pcontact_x + $li_end}] [expr {$mid + $half}]
    }
    rect li [expr {$contact_x - $li_end}] [expr {$qb_mid - $half}] [expr {$contact_x + $li_end}] [expr {$qb_mid + $half}]

    # Storage node straps
    set m1_half [expr {$mcon / 2.0 + $m1_over_mcon}]
    set m1_end [expr {$mcon / 2.0 + $m1_over_mcon_end}]
    foreach mid [list $q_mid $qb_mid] {
        cut mcon $mcon $contact_x $mid
        cut mcon $mcon $pcontact_x $mid
        rect m1 [expr {$contact_x - $m1_end}] [expr {$mid - $m1_half}] [expr {$pcontact_x + $m1_end}] [expr {$mid + $m1_half}]
    }

    # Bitline and supply vias
    set via_half [expr {$via1 / 2.0}]
    foreach {x mid} [list $bl_x 0 $vgnd_x $vgnd_mid $blb_x $height] {
        cut mcon $mcon $contact_x $mid
        set left [expr {min($x - $via_half - $via1_end, $contact_x - $m1_end)}]
        set right [expr {max($x + $via_half + $via1_end, $contact_x + $m1_end)}]
        rect m1 $left [expr {$mid - $via_half}] $right [expr {$mid + $via_half}]
        cut via1 $via1 $x $mid
    }
    cut mcon $mcon $pcontact_x $vgnd_mid
    rect m1 [expr {min($vpwr_x - $via_half, $pcontact_x - $mcon / 2.0 - $m1_over_mcon)}] \
        [expr {$vgnd_mid - $via_half - $via1_end}] \
        [expr {$vpwr_x + $via_half}] [expr {$vgnd_mid + $via_half + $via1_end}]
    cut via1 $via1 $vpwr_x $vgnd_mid

    # Word line stack
    set wl_mid $vgnd_mid
    rect poly [expr {$wl_x - $pad_side}] [expr {$wl_mid - $pad}] [expr {$wl_x + $pad_side}] [expr {$wl_mid + $pad}]
    cut pc $licon $wl_x $wl_mid
    rect li [expr {$wl_x - $half}] [expr {$wl_mid - $li_end}] [expr {$wl_x + $half}] [expr {$wl_mid + $li_end}]
    switch $variant {
        bitcell {
            set m3_half [expr {$via2 / 2.0 + $m3_over_via2}]
            cut mcon $mcon $wl_x $wl_mid
            rect m1 [expr {$wl_x - $via_half - $via1_end}] [expr {$wl_mid - $via_half}] \
                [expr {$wl_x + $via_half + $via1_end}] [expr {$wl_mid + $via_half}]
            cut via1 $via1 $wl_x $wl_mid
            set via2_half [expr {$via2 / 2.0}]
            rect m2 [expr {$wl_x - $via2_half - $via2_end}] [expr {$wl_mid - $via2_half}] \
                [expr {$wl_x + $via2_half + $via2_end}] [expr {$wl_mid + $via2_half}]
            cut via2 $via2 $wl_x $wl_mid
            rect m3 0 [expr {$wl_mid - $m3_half}] $width [expr {$wl_mid + $m3_half}]
        }
        replica {
            cut mcon $mcon $wl_x $wl_mid
            set rwl_end [mim::draw::snap [expr {$m1_area / (4 * $m1_half)}]]
            set rwl_pad [list [expr {$wl_x - $m1_half}] [expr {$wl_mid - $rwl_end}] \
                [expr {$wl_x + $m1_half}] [expr {$wl_mid + $rwl_end}]]
            rect m1 {*}$rwl_pad
        }
        replicaoff {
            rect li [expr {$wl_x - $half}] [expr {$wl_mid - $half}] [expr {$contact_x + $half}] [expr {$wl_mid + $half}]
        }
    }

    # QB tie of the replica cells
    if {$variant ne "bitcell"} {
        rect m1 [expr {$vpwr_x - $via_half}] [expr {$qb_mid - $via_half - $via1_end}] \
            [expr {$vpwr_x + $via_half}] [expr {$qb_mid + $via_half + $via1_end}]
        cut via1 $via1 $vpwr_x $qb_mid
    }

    # Metal2 tracks
    foreach x [list $bl_x $vgnd_x $blb_x $vpwr_x] {
        set overhang [expr {$via_half + $via1_end}]
        rect m2 [expr {$x - $via_half}] [expr {-$overhang}] [expr {$x + $via_half}] [expr {$height + $overhang}]
    }

    # PORTS
    lassign [expr {$variant eq "bitcell" ? {BL BLB} : {RBL RBLB}}] bl_name blb_name
    pin $bl_name m2 [expr {$bl_x - $via_half}] 0 [expr {$bl_x + $via_half}] $height
    pin $blb_name m2 [expr {$blb_x - $via_half}] 0 [expr {$blb_x + $via_half}] $height
    if {$variant eq "bitcell"} {
        pin WL m3 0 [expr {$wl_mid - $m3_half}] $width [expr {$wl_mid + $m3_half}]
        pin Q m1 $contact_x [expr {$q_mid - $m1_half}] $pcontact_x [expr {$q_mid + $m1_half}]
        pin QB m1 $contact_x [expr {$qb_mid - $m1_half}] $pcontact_x [expr {$qb_mid + $m1_half}]
    } elseif {$variant eq "replica"} {
        pin RWL m1 {*}$rwl_pad
    }
    pin VPWR m2 [expr {$vpwr_x - $via_half}] 0 [expr {$vpwr_x + $via_half}] $height
    pin VGND m2 [expr {$vgnd_x - $via_half}] 0 [expr {$vgnd_x + $via_half}] $height
    mim::draw::fixed_box $width $height
}
