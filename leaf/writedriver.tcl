namespace eval leaf::writedriver {
    variable ports {
        {BL   inout m2 signal}
        {BLB  inout m2 signal}
        {WEN  input m3 signal}
        {D    input m1 signal}
        {WGND inout m3 signal}
        {VPWR inout m2 power}
        {VGND inout m2 ground}
    }
}

# Each bitline has its own stack to WGND, enabled by WEN and by the data or
# its complement. The drivers rest off, so they use L = 0.5 um (DR-9), and
# the data inverter is standard Vt.
proc leaf::writedriver::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    return [join [list \
        [mim::leaf::subckt writedriver] \
        "XN0 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=$inverter_w l=$inverter_l" \
        "XP0 DB D VPWR VPWR sky130_fd_pr__pfet_01v8 w=$inverter_w l=$inverter_l" \
        "XN1 BL WEN bl_foot VGND $n w=$driver_w l=$driver_l" \
        "XN2 bl_foot DB WGND VGND $n w=$driver_w l=$driver_l" \
        "XN3 BLB WEN blb_foot VGND $n w=$driver_w l=$driver_l" \
        "XN4 blb_foot D WGND VGND $n w=$driver_w l=$driver_l" \
        ".ends writedriver"] \n]
}

# LAYOUT
# From the bottom: the BL stack (WEN, DB), the BLB stack (WEN, D), then the
# data inverter with its pmos in an nwell band along the top edge, which joins
# the precharge's well above.
proc leaf::writedriver::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    dict with sizes {}
    namespace import -force ::mim::draw::*
    set column_width [dict get $plan width]
    set licon [rule licon]
    set half [expr {$licon / 2.0}]
    set endcap [rule poly_endcap]
    set pad [expr {$half + [rule poly_over_licon_end]}]
    set via_half [expr {[rule via1] / 2.0}]
    set x0 [expr {[dict get $plan bl_x] - [rule diff_over_licon] - $half}]

    # VERTICAL PLACES
    set contact_below [expr {$endcap + 2 * $pad + [rule poly_spacing]}]
    set stack_a [expr {0.15 + $contact_below}]
    set gap [expr {2 * $endcap + [rule poly_spacing] + 2 * $pad}]
    set stack_b [expr {$stack_a + $driver_w + $gap}]
    set data_y [expr {$stack_b + $driver_w + $endcap + $pad + 0.1}]
    set inverter_n [expr {$data_y + $pad + 0.2}]
    set inverter_p [expr {$inverter_n + $inverter_w + [rule ndiff_to_nwell] + [rule nwell_over_pdiff] + 0.1}]
    set nwell_bottom [expr {$inverter_p - [rule nwell_over_pdiff]}]
    set height [snap [expr {$inverter_p + $inverter_w + 0.45}]]

    # Driver stacks
    set lengths [list $driver_l $driver_l]
    set a [strip nfetlvt $x0 $stack_a $driver_w {BL {} WGND} $lengths]
    set b [strip nfetlvt $x0 $stack_b $driver_w {BLB {} WGND} $lengths]
    lassign [dict get $a gates] enable_gate data_gate
    set wgnd_x [lindex [dict get $a columns] 3]
    set bl_contact [lindex [dict get $a columns] 1]
    set a_mid [expr {$stack_a + $driver_w / 2.0}]
    set b_mid [expr {$stack_b + $driver_w / 2.0}]

    # WEN joins both first gates and leaves to the left
    set gap_mid [expr {$stack_a + $driver_w + $gap / 2.0}]
    rect poly [lindex $enable_gate 0] [expr {$stack_a + $driver_w}] [lindex $enable_gate 1] $stack_b
    set wen_x 0.185
    rect poly $wen_x [expr {$gap_mid - [rule poly_width] / 2.0}] [lindex $enable_gate 1] [expr {$gap_mid + [rule poly_width] / 2.0}]
    polycont $wen_x $gap_mid
    stack $wen_x $gap_mid m3
    leaf::column::line $plan WEN $gap_mid

    # DB into the first stack from below
    set db_y [expr {$stack_a - $endcap - $pad}]
    set db_x [expr {([lindex $data_gate 0] + [lindex $data_gate 1]) / 2.0}]
    rect poly [lindex $data_gate 0] [expr {$db_y - $pad}] [lindex $data_gate 1] $stack_a
    polycont $db_x $db_y vertical
    cut mcon [rule mcon] $db_x $db_y

    # WGND from both stacks
    rect li [expr {$wgnd_x - $half}] $a_mid [expr {$wgnd_x + $half}] $b_mid
    stack $wgnd_x $a_mid m3
    leaf::column::line $plan WGND $a_mid

    # Bitlines to their tracks
    stack $bl_contact $a_mid m2 vertical
    cut mcon [rule mcon] $bl_contact $b_mid
    set blb_x [dict get $plan blb_x]
    rect m1 [expr {$bl_contact - [rule mcon] / 2.0 - [rule m1_over_mcon_end]}] [expr {$b_mid - $via_half}] \
        [expr {$blb_x + $via_half + [rule via1_end]}] [expr {$b_mid + $via_half}]
    cut via1 [rule via1] $blb_x $b_mid

    # Data inverter
    set gate_x $db_x
    set inverter_x [expr {$gate_x - $inverter_l / 2.0 - [rule licon_to_gate] - $licon - [rule diff_over_licon]}]
    set n [strip nfet $inverter_x $inverter_n $inverter_w {VGND DB} [list $inverter_l]]
    set p [strip pfet $inverter_x $inverter_p $inverter_w {DB VPWR} [list $inverter_l]]
    rect nwell 0 $nwell_bottom $column_width $height
    lassign [dict get $n columns] - n_vgnd - n_db
    lassign [dict get $p columns] - p_db - p_vpwr
    set n_mid [expr {$inverter_n + $inverter_w / 2.0}]
    set p_mid [expr {$inverter_p + $inverter_w / 2.0}]

    # D gate, from the inverter down to the second stack
    rect poly [expr {$gate_x - $inverter_l / 2.0}] [expr {$data_y}] [expr {$gate_x + $inverter_l / 2.0}] $inverter_p
    rect poly [lindex $data_gate 0] [expr {$stack_b + $driver_w}] [lindex $data_gate 1] [expr {$data_y + $pad}]
    polycont $gate_x $data_y
    stack $gate_x $data_y m1

    # DB node and its route down
    set jog [expr {($inverter_n + $inverter_w + $nwell_bottom) / 2.0}]
    rect li [expr {$n_db - $half}] $n_mid [expr {$n_db + $half}] [expr {$jog + $half}]
    rect li [expr {$p_db - $half}] [expr {$jog - $half}] [expr {$n_db + $half}] [expr {$jog + $half}]
    rect li [expr {$p_db - $half}] [expr {$jog - $half}] [expr {$p_db + $half}] $p_mid
    set route_x [expr {[dict get $plan vpwr_x] - 0.15}]
    cut mcon [rule mcon] $n_db $n_mid
    set m1_half [expr {[rule mcon] / 2.0 + [rule m1_over_mcon]}]
    set m1_end [expr {[rule mcon] / 2.0 + [rule m1_over_mcon_end]}]
    rect m1 [expr {$n_db - $m1_end}] [expr {$n_mid - $m1_half}] [expr {$route_x + 0.07}] [expr {$n_mid + $m1_half}]
    rect m1 [expr {$route_x - 0.07}] [expr {$db_y - $m1_half}] [expr {$route_x + 0.07}] [expr {$n_mid + $m1_half}]
    rect m1 [expr {$db_x - $m1_end}] [expr {$db_y - $m1_half}] [expr {$route_x + 0.07}] [expr {$db_y + $m1_half}]

    # Inverter supplies
    set vgnd_x [dict get $plan vgnd_x]
    cut mcon [rule mcon] $n_vgnd $n_mid
    rect m1 [expr {$vgnd_x - $via_half - [rule via1_end]}] [expr {$n_mid - $via_half}] \
        [expr {$n_vgnd + $m1_end}] [expr {$n_mid + $via_half}]
    cut via1 [rule via1] $vgnd_x $n_mid
    set vpwr_x [dict get $plan vpwr_x]
    cut mcon [rule mcon] $p_vpwr $p_mid
    rect m1 [expr {$p_vpwr - $m1_end}] [expr {$p_mid - $via_half}] \
        [expr {$vpwr_x + $via_half + [rule via1_end]}] [expr {$p_mid + $via_half}]
    cut via1 [rule via1] $vpwr_x $p_mid

    # Substrate tap under the first stack. In the array the sense amplifier's
    # and this leaf's well bands run from column to column, so nothing else
    # reaches the drivers within the latch-up distance.
    set tap_half_x [expr {$half + [rule tap_over_licon_end]}]
    set tap_half_y [expr {$half + [rule diff_over_licon]}]
    set tap_y [snap [expr {([rule ptap_to_nwell] + $stack_a - [rule diff_spacing]) / 2.0}]]
    rect psd [expr {$vgnd_x - $tap_half_x}] [expr {$tap_y - $tap_half_y}] [expr {$vgnd_x + $tap_half_x}] [expr {$tap_y + $tap_half_y}]
    cut psc $licon $vgnd_x $tap_y
    set li_end [expr {$half + [rule li_over_licon_end]}]
    rect li [expr {$vgnd_x - $li_end}] [expr {$tap_y - $half}] [expr {$vgnd_x + $li_end}] [expr {$tap_y + $half}]
    stack $vgnd_x $tap_y m2 vertical

    # Tracks and ports
    leaf::column::tracks $plan 0 $height {bl vgnd blb vpwr}
    leaf::column::track_pin $plan BL 0 $height
    leaf::column::track_pin $plan BLB 0 $height
    pin D m1 [expr {$gate_x - $m1_half}] [expr {$data_y - $m1_half}] [expr {$gate_x + $m1_half}] [expr {$data_y + $m1_half}]
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
