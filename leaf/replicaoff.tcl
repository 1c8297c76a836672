namespace eval leaf::replicaoff {
    variable ports {
        {RBL  inout m2 signal}
        {RBLB inout m2 signal}
        {VPWR inout m2 power}
        {VGND inout m2 ground}
    }
}

# A replica cell held off, with its access gates on VGND. It loads RBL as an
# unselected cell loads BL.
proc leaf::replicaoff::schematic {sizes} {
    mim::leaf::load_script replica
    return [leaf::replica::cell_schematic replicaoff VGND]
}

proc leaf::replicaoff::layout {sizes} {
    mim::leaf::load_script bitcell
    leaf::bitcell::layout [mim::leaf::sizes bitcell] replicaoff
}
