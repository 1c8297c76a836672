namespace eval leaf::taprow {
    variable ports {
        {BL   inout m2 signal}
        {BLB  inout m2 signal}
        {VPWR inout m2 power}
        {VGND inout m2 ground}
    }
}

# The bitline contacts of the rows on either side reach into the tap row, so it
# is tall enough to keep the substrate tap a diffusion space from both.
proc leaf::taprow::height {} {
    foreach {key value} $::leaf::rules { set $key $value }
    set contact_reach [expr {$licon / 2.0 + $diff_over_licon}]
    return [mim::draw::snap [expr {2 * ($contact_reach + $diff_spacing + $contact_reach)}]]
}

# The tap row carries the column's metal2 tracks and nwell through, and ties
# the substrate to VGND and the nwell to VPWR.
proc leaf::taprow::schematic {sizes} {
    return "[mim::leaf::subckt taprow]\n.ends taprow"
}

proc leaf::taprow::layout {sizes} {
    set height [height]
    foreach {key value} $::leaf::rules { set $key $value }
    mim::leaf::load_script bitcell
    set cell [leaf::bitcell::plan [mim::leaf::sizes bitcell]]
    foreach key {width nwell_left bl_x vgnd_x blb_x vpwr_x} {
        set $key [dict get $cell $key]
    }
    namespace import -force ::mim::draw::rect ::mim::draw::cut ::mim::draw::pin
    set mid [expr {$height / 2.0}]
    set half [expr {$licon / 2.0}]
    set tap_half_x [expr {$half + $tap_over_licon_end}]
    set tap_half_y [expr {$half + $diff_over_licon}]
    set li_end [expr {$half + $li_over_licon_end}]
    set via_half [expr {$via1 / 2.0}]

    # Wells
    rect nwell $nwell_left 0 $width $height

    # Substrate tap to VGND
    set ptap_x $vgnd_x
    rect psd [expr {$ptap_x - $tap_half_x}] [expr {$mid - $tap_half_y}] [expr {$ptap_x + $tap_half_x}] [expr {$mid + $tap_half_y}]
    cut psc $licon $ptap_x $mid
    rect li [expr {$ptap_x - $li_end}] [expr {$mid - $half}] [expr {$ptap_x + $li_end}] [expr {$mid + $half}]
    cut mcon $mcon $ptap_x $mid
    set pad [expr {$via_half + $via1_end}]
    rect m1 [expr {$ptap_x - $pad}] [expr {$mid - $pad}] [expr {$ptap_x + $pad}] [expr {$mid + $pad}]
    cut via1 $via1 $vgnd_x $mid

    # Well tap to VPWR
    rect nsd [expr {$vpwr_x - $tap_half_x}] [expr {$mid - $tap_half_y}] [expr {$vpwr_x + $tap_half_x}] [expr {$mid + $tap_half_y}]
    cut nsc $licon $vpwr_x $mid
    rect li [expr {$vpwr_x - $li_end}] [expr {$mid - $half}] [expr {$vpwr_x + $li_end}] [expr {$mid + $half}]
    cut mcon $mcon $vpwr_x $mid
    rect m1 [expr {$vpwr_x - $via_half}] [expr {$mid - $via_half - $via1_end}] [expr {$vpwr_x + $via_half}] [expr {$mid + $via_half + $via1_end}]
    cut via1 $via1 $vpwr_x $mid

    # Metal2 tracks
    foreach x [list $bl_x $vgnd_x $blb_x $vpwr_x] {
        rect m2 [expr {$x - $via_half}] 0 [expr {$x + $via_half}] $height
    }

    # PORTS
    pin BL m2 [expr {$bl_x - $via_half}] 0 [expr {$bl_x + $via_half}] $height
    pin BLB m2 [expr {$blb_x - $via_half}] 0 [expr {$blb_x + $via_half}] $height
    pin VPWR m2 [expr {$vpwr_x - $via_half}] 0 [expr {$vpwr_x + $via_half}] $height
    pin VGND m2 [expr {$vgnd_x - $via_half}] 0 [expr {$vgnd_x + $via_half}] $height
    mim::draw::fixed_box $width $height
}
