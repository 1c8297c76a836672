namespace eval leaf::precharge {}

proc leaf::precharge::schematic {sizes} {
    dict with sizes {}
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        ".subckt precharge BL BLB PCH_B VPWR" \
        "XP1 BL PCH_B VPWR VPWR $p w=$precharge_w l=$length" \
        "XP2 BLB PCH_B VPWR VPWR $p w=$precharge_w l=$length" \
        "XP3 BL PCH_B BLB VPWR $p w=$equalizer_w l=$length" \
        ".ends precharge"] \n]
}
