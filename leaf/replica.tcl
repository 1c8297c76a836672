namespace eval leaf::replica {
    variable ports {
        {RBL  inout m2 signal}
        {RBLB inout m2 signal}
        {RWL  input m1 signal}
        {VPWR inout m2 power}
        {VGND inout m2 ground}
    }
}

# A bitcell whose QB is tied to VPWR, so that it always reads a 0 onto RBL
# when RWL is high. It is drawn from the bitcell's plan and sizes.
proc leaf::replica::schematic {sizes} {
    return [cell_schematic replica RWL]
}

proc leaf::replica::cell_schematic {name gate} {
    set sizes [mim::leaf::sizes bitcell]
    dict with sizes {}
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    return [join [list \
        [mim::leaf::subckt $name] \
        "XPD1 q VPWR VGND VGND $n w=$pull_down_w l=$pull_down_l" \
        "XPD2 VPWR q VGND VGND $n w=$pull_down_w l=$pull_down_l" \
        "XPG1 RBL $gate q VGND $n w=$access_w l=$access_l" \
        "XPG2 RBLB $gate VPWR VGND $n w=$access_w l=$access_l" \
        "XPU1 q VPWR VPWR VPWR $p w=$pull_up_w l=$pull_up_l" \
        "XPU2 VPWR q VPWR VPWR $p w=$pull_up_w l=$pull_up_l" \
        ".ends $name"] \n]
}

proc leaf::replica::layout {sizes} {
    mim::leaf::load_script bitcell
    leaf::bitcell::layout [mim::leaf::sizes bitcell] replica
}
