namespace eval leaf::column {}

# Tracks and width shared by every leaf of a column, from the bitcell plan.
proc leaf::column::plan {} {
    mim::leaf::load_script bitcell
    set cell [leaf::bitcell::plan [mim::leaf::sizes bitcell]]
    set plan {}
    foreach key {width nwell_left wl_x bl_x vgnd_x blb_x vpwr_x} {
        dict set plan $key [dict get $cell $key]
    }
    return $plan
}

# Metal2 tracks through a leaf from Y0 to Y1, for the names given.
proc leaf::column::tracks {plan y0 y1 names} {
    set half [expr {[mim::draw::rule via1] / 2.0}]
    foreach name $names {
        set x [dict get $plan ${name}_x]
        mim::draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
}

proc leaf::column::track_pin {plan name y0 y1} {
    set half [expr {[mim::draw::rule via1] / 2.0}]
    set x [dict get $plan [string tolower $name]_x]
    mim::draw::pin $name m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# A horizontal metal3 control line across the leaf, centred on Y.
proc leaf::column::line {plan name y} {
    set half [expr {[mim::draw::rule via2] / 2.0 + [mim::draw::rule m3_over_via2]}]
    set width [dict get $plan width]
    mim::draw::rect m3 0 [expr {$y - $half}] $width [expr {$y + $half}]
    mim::draw::pin $name m3 0 [expr {$y - $half}] $width [expr {$y + $half}]
}
