namespace eval leaf::precharge {
    variable ports {
        {BL    inout m2 signal}
        {BLB   inout m2 signal}
        {PCH_B input m3 signal}
        {VPWR  inout m2 power}
        {VGND  inout m2 ground}
    }
}

# The two precharge devices and the equaliser share one strip: VPWR, BL, BLB
# and VPWR again, with PCH_B on all three gates.
proc leaf::precharge::schematic {sizes} {
    dict with sizes {}
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        [mim::leaf::subckt precharge] \
        "XP1 BL PCH_B VPWR VPWR $p w=$width l=$length" \
        "XP2 BLB PCH_B VPWR VPWR $p w=$width l=$length" \
        "XP3 BL PCH_B BLB VPWR $p w=$width l=$length" \
        ".ends precharge"] \n]
}

proc leaf::precharge::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]

    # VERTICAL PLACES
    set supply_y 0.3
    set strip_y [expr {$supply_y + $half + [rule li_spacing] + 0.08}]
    set bar_y [expr {$strip_y + $width + [rule poly_to_diff]}]
    set contact_y [expr {$strip_y + $width + [rule polycont_to_pdiff] + $half + 0.05}]
    set height [snap [expr {$contact_y + 0.5}]]

    # Well and devices
    rect nwell 0 0 $column_width $height
    set strip [strip pfetlvt 0.3 $strip_y $width {VPWR BL BLB VPWR} [list $length $length $length]]
    lassign [dict get $strip columns] - vpwr_left - bl - blb - vpwr_right

    # Gates tied above the strip
    set gates [dict get $strip gates]
    set gate_top [expr {$contact_y + $half + [rule poly_over_licon]}]
    rect poly [lindex $gates 0 0] $bar_y [lindex $gates end 1] [expr {$bar_y + [rule poly_width]}]
    set contact_x [expr {([lindex $gates end 1] + [dict get $plan vpwr_x]) / 2.0 - 0.15}]
    rect poly [lindex $gates end 0] $bar_y [expr {$contact_x}] [expr {$bar_y + [rule poly_width]}]
    rect poly [expr {$contact_x - $half - [rule poly_over_licon]}] $bar_y \
        [expr {$contact_x + $half + [rule poly_over_licon]}] $gate_top
    polycont $contact_x $contact_y vertical
    stack $contact_x $contact_y m3 vertical

    # Supply under the strip
    set li_half [expr {$half}]
    rect li [expr {$vpwr_left - $half}] [expr {$supply_y - $li_half}] \
        [expr {[dict get $plan vpwr_x] + $half}] [expr {$supply_y + $li_half}]
    foreach x [list $vpwr_left $vpwr_right] {
        rect li [expr {$x - $half}] [expr {$supply_y - $li_half}] [expr {$x + $half}] [expr {$strip_y + $width / 2.0}]
    }
    stack [dict get $plan vpwr_x] $supply_y m2 vertical

    # Bitlines to their tracks
    set upper [expr {$strip_y + $width - 0.2}]
    set lower [expr {$strip_y + 0.2}]
    foreach {x track y} [list $bl [dict get $plan bl_x] $upper $blb [dict get $plan blb_x] $lower] {
        cut mcon [rule mcon] $x $y
        set m1_half [expr {[rule via1] / 2.0}]
        rect m1 [expr {min($x, $track) - $m1_half - [rule via1_end]}] [expr {$y - $m1_half}] \
            [expr {max($x, $track) + $m1_half + [rule via1_end]}] [expr {$y + $m1_half}]
        cut via1 [rule via1] $track $y
    }

    # Tracks and ports
    leaf::column::tracks $plan 0 $height {bl vgnd blb vpwr}
    leaf::column::track_pin $plan BL 0 $height
    leaf::column::track_pin $plan BLB 0 $height
    leaf::column::line $plan PCH_B $contact_y
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
