namespace eval leaf::outlatch {}

# A NAND latch set by SAOB and reset by SAO, both active low, holds the word
# between reads. The Q driver is on the read edge, so it stays lvt at 0.35 um.
proc leaf::outlatch::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        ".subckt outlatch SAO SAOB Q VPWR VGND" \
        "XP1 hold SAOB VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP2 hold hold_b VPWR VPWR $p w=$nand_p_w l=$length" \
        "XN1 hold SAOB set_mid VGND $n w=$nand_n_w l=$length" \
        "XN2 set_mid hold_b VGND VGND $n w=$nand_n_w l=$length" \
        "XP3 hold_b SAO VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP4 hold_b hold VPWR VPWR $p w=$nand_p_w l=$length" \
        "XN3 hold_b SAO reset_mid VGND $n w=$nand_n_w l=$length" \
        "XN4 reset_mid hold VGND VGND $n w=$nand_n_w l=$length" \
        "XP5 Q hold_b VPWR VPWR $p w=$driver_p_w l=$length" \
        "XN5 Q hold_b VGND VGND $n w=$driver_n_w l=$length" \
        ".ends outlatch"] \n]
}
