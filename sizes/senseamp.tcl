# written by mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7
return {
    style       latch
    pair_n_w    0.48
    pair_n_l    0.35
    pair_p_w    0.42
    pair_p_l    0.35
    isolation_w 1.0
    isolation_l 0.35
    tail_w      2.0
    tail_l      0.35
}
