# hand sizes, until mimsize writedriver writes this file
return {
    driver_w    1.0
    driver_l    0.5
    inverter_w  0.42
    inverter_l  0.15
}
