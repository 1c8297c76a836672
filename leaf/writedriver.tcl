namespace eval leaf::writedriver {}

# Each bitline has its own stack to WGND, enabled by WEN and by the data or
# its complement. The drivers rest off, so they use L = 0.5 um (DR-9), and
# the data inverter is standard Vt.
proc leaf::writedriver::schematic {sizes} {
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8_lvt
    return [join [list \
        ".subckt writedriver BL BLB WEN D WGND VPWR VGND" \
        "XN0 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=$inverter_w l=$inverter_l" \
        "XP0 DB D VPWR VPWR sky130_fd_pr__pfet_01v8 w=$inverter_w l=$inverter_l" \
        "XN1 BL WEN bl_foot VGND $n w=$driver_w l=$driver_l" \
        "XN2 bl_foot DB WGND VGND $n w=$driver_w l=$driver_l" \
        "XN3 BLB WEN blb_foot VGND $n w=$driver_w l=$driver_l" \
        "XN4 blb_foot D WGND VGND $n w=$driver_w l=$driver_l" \
        ".ends writedriver"] \n]
}
