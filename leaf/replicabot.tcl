namespace eval leaf::replicabot {
    variable ports {
        {RBL   inout  m2 signal}
        {PCH_B input  m3 signal}
        {DONE  output m2 signal}
        {VPWR  inout  m2 power}
        {VGND  inout  m2 ground}
    }
    variable done_x 2.41                ;# DONE pin, placed by the macro's floorplan
    variable strap_rise 0.46            ;# straps over the pmos edge, which keeps RBL's pin where it was
}

# PLAN
# The nmos strip is as tall as the narrowest lvt device, because the RBL gate
# contact and PCH_B's line are placed from its top. The pmos sit beside the
# precharge and are no taller than it. A wider detector is split into fingers
# on the manufacturing grid as in the decoder slice.
proc leaf::replicabot::plan {sizes} {
    mim::leaf::load_script decoder
    dict with sizes {}
    set precharge [mim::leaf::sizes precharge]
    set nmos_room 0.42
    set pmos_room [dict get $precharge width]
    return [dict create nmos_room $nmos_room pmos_room $pmos_room \
        detector_n [leaf::decoder::fingers $detector_n_w $nmos_room] \
        detector_p [leaf::decoder::fingers $detector_p_w $pmos_room]]
}

# SCHEMATIC
# The replica bitline's precharge and the detector that raises DONE when RBL
# falls through its switching point. The replica's BLB track is tied to VPWR
# here.
proc leaf::replicabot::schematic {sizes} {
    set plan [plan $sizes]
    dict with sizes {}
    set precharge [mim::leaf::sizes precharge]
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    set lines [list [mim::leaf::subckt replicabot] \
        "XP1 RBL PCH_B VPWR VPWR $p w=[dict get $precharge width] l=[dict get $precharge length]"]
    foreach {name key model supply} [list XN2 detector_n $n VGND XP2 detector_p $p VPWR] {
        set widths [dict get $plan $key]
        foreach w $widths suffix [leaf::decoder::suffixes $widths] {
            lappend lines "$name$suffix DONE RBL $supply $supply $model w=$w l=$detector_l"
        }
    }
    lappend lines ".ends replicabot"
    return [join $lines \n]
}

# LAYOUT
# From the bottom: the detector nmos, a gap that carries RBL to the detector
# gates on li, then one pmos strip in an nwell band that joins the tap row's
# well above. The strip holds the precharge and the detector's fingers, which
# share the precharge's VPWR column. PCH_B is contacted under the precharge,
# below the RBL li, and DONE crosses the gap on li to the nmos drain under its
# pin. Metal1 stays right of wl_x + 0.26 um, because the replica word line
# runs up the column on metal1 at wl_x.
proc leaf::replicabot::layout {sizes} {
    variable done_x
    variable strap_rise
    mim::leaf::load_script column
    set plan [plan $sizes]
    set column [leaf::column::plan]
    set precharge [mim::leaf::sizes precharge]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $column width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set to_gate [rule licon_to_gate]
    set m1_end [expr {[rule mcon] / 2.0 + [rule m1_over_mcon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set via_long [expr {$via_half + [rule via1_end]}]
    set precharge_w [dict get $precharge width]
    set precharge_l [dict get $precharge length]
    set bl_x [dict get $column bl_x]
    set vgnd_x [dict get $column vgnd_x]
    set blb_x [dict get $column blb_x]
    set vpwr_x [dict get $column vpwr_x]
    set rwl_clear [expr {[dict get $column wl_x] + 0.26}]

    # FINGERS
    # One nmos under the DONE pin, and at most two pmos fingers, because a
    # third would run past the leaf's right edge.
    set nmos_room [dict get $plan nmos_room]
    set pmos_room [dict get $plan pmos_room]
    set nmos [dict get $plan detector_n]
    set pmos [dict get $plan detector_p]
    if {[llength $nmos] > 1} {
        return -code error "replicabot: detector_n_w $detector_n_w is wider than the nmos room of $nmos_room um"
    }
    if {[llength $pmos] > 2} {
        return -code error "replicabot: detector_p_w $detector_p_w does not split into two fingers of at most\
            $pmos_room um, so it must be [expr {2 * $pmos_room}] um or less"
    }
    set nmos_w [lindex $nmos 0]

    # HORIZONTAL PLACES
    set rbl_contact [expr {$rwl_clear + $m1_end}]
    set precharge_x [expr {$rbl_contact - $half - [rule diff_over_licon]}]
    set pchb_x [expr {$rwl_clear + $via_half}]
    set nmos_x [expr {$done_x - $half - 2 * $to_gate - $detector_l - $licon - [rule diff_over_licon]}]

    # VERTICAL PLACES
    set n_y 0.25
    set n_mid [expr {$n_y + $nmos_w / 2.0}]
    set gap_mid [expr {$n_y + $nmos_room + [rule polycont_to_diff] + $half}]
    set p_y [expr {$gap_mid + $half + [rule polycont_to_pdiff]}]
    set pchb_y [expr {$gap_mid - $licon - [rule li_spacing]}]
    set strap_y [expr {$p_y + $strap_rise}]
    set height [snap [expr {$p_y + $pmos_room + [rule nwell_over_pdiff]}]]

    # Precharge and detector pmos
    set terminals {RBL VPWR}
    set lengths [list $precharge_l]
    foreach finger $pmos index [lsearch -all $pmos *] {
        lappend terminals [expr {$index % 2 ? "VPWR" : "DONE"}]
        lappend lengths $detector_l
    }
    rect nwell 0 [expr {$p_y - [rule nwell_over_pdiff]}] $column_width $height
    set strip [leaf::decoder::row pfetlvt $precharge_x $p_y $terminals $lengths [list $precharge_w {*}$pmos]]
    set gates [dict get $strip gates]
    lassign [lindex $gates 0] pre_left pre_right
    lassign [lsearch -inline -index 0 [dict get $strip columns] DONE] - done_p done_height
    set vpwr_columns [lsearch -all -inline -index 0 [dict get $strip columns] VPWR]

    # Detector nmos
    set n [strip nfetlvt $nmos_x $n_y $nmos_w {VGND DONE} [list $detector_l]]
    lassign [dict get $n columns] - n_vgnd
    lassign [lindex [dict get $n gates] 0] gate_left gate_right

    # Detector gates joined across the gap, RBL onto them on li
    set bar_left [expr {min([lindex $gates 1 0], $gate_left)}]
    set bar_right [expr {max([lindex $gates end 1], $gate_right)}]
    rect poly $bar_left [expr {$n_y + $nmos_w + [rule poly_to_diff]}] $bar_right [expr {$p_y - [rule poly_to_diff]}]
    set rbl_gate [expr {$done_p - $licon - [rule li_spacing] - [rule li_over_licon_end]}]
    polycont $rbl_gate $gap_mid
    rect li [expr {$rbl_contact - $half}] [expr {$gap_mid - $half}] [expr {$rbl_gate + $half}] [expr {$gap_mid + $half}]
    rect li [expr {$rbl_contact - $half}] [expr {$gap_mid - $half}] [expr {$rbl_contact + $half}] [expr {$p_y + $precharge_w / 2.0}]

    # PCH_B under the precharge
    polycont $pchb_x $pchb_y
    rect poly $pre_left [expr {$pchb_y - $half - [rule poly_over_licon]}] $pre_right $p_y
    stack $pchb_x $pchb_y m3 vertical
    leaf::column::line $column PCH_B $pchb_y

    # DONE, from the pmos drain across the gap to the nmos drain, and down to the bottom edge
    rect li [expr {$done_p - $half}] [expr {$gap_mid - $half}] [expr {$done_p + $half}] [expr {$p_y + $done_height / 2.0}]
    rect li [expr {min($done_p, $done_x) - $half}] [expr {$gap_mid - $half}] [expr {max($done_p, $done_x) + $half}] [expr {$gap_mid + $half}]
    rect li [expr {$done_x - $half}] $n_mid [expr {$done_x + $half}] [expr {$gap_mid + $half}]
    stack $done_x $n_mid m2 vertical
    rect m2 [expr {$done_x - $via_half}] 0 [expr {$done_x + $via_half}] $n_mid

    # VGND to its track
    cut mcon [rule mcon] $n_vgnd $n_mid
    rect m1 [expr {$vgnd_x - $via_long}] [expr {$n_mid - $via_half}] [expr {$n_vgnd + $m1_end}] [expr {$n_mid + $via_half}]
    cut via1 [rule via1] $vgnd_x $n_mid

    # VPWR strap: the pmos sources, the track and the BLB stub
    foreach entry $vpwr_columns {
        lassign $entry - x column_height
        rect li [expr {$x - $half}] [expr {min($strap_y, $p_y + $column_height / 2.0) - $half}] \
            [expr {$x + $half}] [expr {$strap_y + $half}]
        cut mcon [rule mcon] $x $strap_y
    }
    set first_vpwr [lindex $vpwr_columns 0 1]
    rect m1 [expr {$first_vpwr - $m1_end}] [expr {$strap_y - $via_half}] [expr {$vpwr_x + $via_long}] [expr {$strap_y + $via_half}]
    cut via1 [rule via1] $vpwr_x $strap_y
    cut via1 [rule via1] $blb_x $strap_y

    # RBL from its track
    cut mcon [rule mcon] $rbl_contact $strap_y
    rect m1 $rwl_clear [expr {$strap_y - $via_half}] [expr {$bl_x + $via_long}] [expr {$strap_y + $via_half}]
    cut via1 [rule via1] $bl_x $strap_y

    # Tracks and ports
    set stub_bottom [expr {$strap_y - $via_long}]
    leaf::column::tracks $column 0 $height {vgnd vpwr}
    leaf::column::tracks $column $stub_bottom $height {bl blb}
    pin RBL m2 [expr {$bl_x - $via_half}] $stub_bottom [expr {$bl_x + $via_half}] $height
    pin DONE m2 [expr {$done_x - $via_half}] 0 [expr {$done_x + $via_half}] [expr {$n_mid + $via_long}]
    leaf::column::track_pin $column VPWR 0 $height
    leaf::column::track_pin $column VGND 0 $height
    fixed_box $column_width $height
}
