# hand sizes for the precharge and equaliser
return {
    precharge_w 1.0
    equalizer_w 0.5
    length      0.35
}
