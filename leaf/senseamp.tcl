namespace eval leaf::senseamp {}

proc leaf::senseamp::schematic {sizes} {
    return [mim::latch::schematic senseamp $sizes]
}
