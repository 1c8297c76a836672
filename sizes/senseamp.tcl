# hand sizes, until mimsize senseamp writes this file
return {
    style       latch
    pair_n_w    2.0
    pair_n_l    0.35
    pair_p_w    1.0
    pair_p_l    0.35
    isolation_w 1.0
    isolation_l 0.35
    tail_w      2.0
    tail_l      0.35
}
