namespace eval leaf::senseamp {
    variable ports {
        {BL   inout  m2 signal}
        {BLB  inout  m2 signal}
        {ISO  input  m3 signal}
        {SAE  input  m3 signal}
        {SAO  output m1 signal}
        {SAOB output m1 signal}
        {VPWR inout  m2 power}
        {VGND inout  m2 ground}
    }
}

proc leaf::senseamp::schematic {sizes} {
    return [mim::latch::schematic senseamp $sizes]
}

proc leaf::senseamp::layout {sizes} {
    mim::leaf::load_script column
    set plan [leaf::column::plan]
    namespace import -force ::mim::draw::*
    set latch [mim::latch::layout $sizes $plan]
    dict with latch {}
    set column_width [dict get $plan width]

    # Tracks and ports
    leaf::column::tracks $plan $bl_end $height {bl blb}
    leaf::column::tracks $plan 0 $height {vgnd vpwr}
    leaf::column::track_pin $plan BL $bl_end $height
    leaf::column::track_pin $plan BLB $bl_end $height
    leaf::column::line $plan ISO $iso_y
    leaf::column::line $plan SAE $sae_y
    foreach {name x} [list SAO $sao_x SAOB $saob_x] {
        pin $name m1 [expr {$x - $m1_half}] [expr {$out_y - $m1_end}] [expr {$x + $m1_half}] [expr {$out_y + $m1_end}]
    }
    leaf::column::track_pin $plan VPWR 0 $height
    leaf::column::track_pin $plan VGND 0 $height
    fixed_box $column_width $height
}
