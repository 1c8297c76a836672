# written by mimsize replica -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 85} -split {150 250} -k 2
return {
    k           2
    detector_n_w 0.42
    detector_p_w 1.68
    detector_l  0.35
    nand_n_w    0.84
    nand_p_w    0.84
    driver_n_w  0.84
    driver_p_w  1.79
    length      0.35
}
