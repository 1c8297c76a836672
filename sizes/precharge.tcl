# hand sizes for the precharge and equaliser, drawn in one strip of one width
return {
    width   1.0
    length  0.35
}
