# hand start for mimsize replica
return {
    k           4
    detector_n_w 0.42
    detector_p_w 0.84
    detector_l  0.35
}
