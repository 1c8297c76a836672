namespace eval leaf::decoder {}

# A NAND3 of the two predecoded lines and the word line enable, and the word
# line driver. EN arrives last, so its device sits next to the output. The
# driver's pmos rests off and is on the read edge, so it stays lvt at the
# least width that meets the word line's rise time (DR-14).
proc leaf::decoder::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        ".subckt decoder A B EN WL VPWR VGND" \
        "XN1 wl_b EN stack_a VGND $n w=$nand_n_w l=$length" \
        "XN2 stack_a A stack_b VGND $n w=$nand_n_w l=$length" \
        "XN3 stack_b B VGND VGND $n w=$nand_n_w l=$length" \
        "XP1 wl_b A VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP2 wl_b B VPWR VPWR $p w=$nand_p_w l=$length" \
        "XP3 wl_b EN VPWR VPWR $p w=$nand_p_w l=$length" \
        "XN4 WL wl_b VGND VGND $n w=$driver_n_w l=$length" \
        "XP4 WL wl_b VPWR VPWR $p w=$driver_p_w l=$length" \
        ".ends decoder"] \n]
}
