namespace eval mim::latch {
    variable styles {latch strongarm}
}

proc mim::latch::check_style {style} {
    variable styles
    if {$style ni $styles} {
        return -code error -errorcode {MIM LATCH STYLE} \
            "unknown latch style '$style' (known: [join $styles {, }])"
    }
}

# SCHEMATIC
# The latch style is a sense amplifier: PMOS isolation from the bitlines,
# cross-coupled inverters and an NMOS tail on SAE. SAO follows BL.
proc mim::latch::schematic {name sizes} {
    set style [dict get $sizes style]
    check_style $style
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    switch -- $style {
        latch {
            set lines [list \
                ".subckt $name BL BLB ISO SAE SAO SAOB VPWR VGND" \
                "XI1 BL ISO SAO VPWR $p w=$isolation_w l=$isolation_l" \
                "XI2 BLB ISO SAOB VPWR $p w=$isolation_w l=$isolation_l" \
                "XP1 SAO SAOB VPWR VPWR $p w=$pair_p_w l=$pair_p_l" \
                "XP2 SAOB SAO VPWR VPWR $p w=$pair_p_w l=$pair_p_l" \
                "XN1 SAO SAOB tail VGND $n w=$pair_n_w l=$pair_n_l" \
                "XN2 SAOB SAO tail VGND $n w=$pair_n_w l=$pair_n_l" \
                "XT tail SAE VGND VGND $n w=$tail_w l=$tail_l" \
                ".ends $name"]
        }
        strongarm {
            return -code error -errorcode {MIM LATCH STYLE} "the strongarm style is not drawn yet"
        }
    }
    return [join $lines \n]
}
