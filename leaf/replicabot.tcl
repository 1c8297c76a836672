namespace eval leaf::replicabot {}

# The replica bitline's precharge and the detector that raises DONE when RBL
# falls through its switching point. The replica's BLB track is tied to VPWR
# here.
proc leaf::replicabot::schematic {sizes} {
    dict with sizes {}
    set precharge [mim::leaf::sizes precharge]
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    return [join [list \
        ".subckt replicabot RBL PCH_B DONE VPWR VGND" \
        "XP1 RBL PCH_B VPWR VPWR $p w=[dict get $precharge width] l=[dict get $precharge length]" \
        "XN2 DONE RBL VGND VGND $n w=$detector_n_w l=$detector_l" \
        "XP2 DONE RBL VPWR VPWR $p w=$detector_p_w l=$detector_l" \
        ".ends replicabot"] \n]
}
