# hand sizes for the row decoder slice, driver pmos from the word line load
return {
    nand_n_w    0.84
    nand_p_w    0.42
    driver_n_w  0.84
    driver_p_w  1.4
    length      0.35
}
