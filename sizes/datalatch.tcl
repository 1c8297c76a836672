# hand sizes for the data input latch
return {
    nmos_w      0.42
    pmos_w      0.42
    length      0.15
}
