# written by mimsize writedriver -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 27 85}
return {
    driver_w    1.4
    driver_l    0.5
    inverter_w  0.42
    inverter_l  0.15
}
