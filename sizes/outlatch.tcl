# hand sizes for the output latch and Q driver
return {
    nand_n_w    0.84
    nand_p_w    0.84
    driver_n_w  1.0
    driver_p_w  2.0
    length      0.35
}
