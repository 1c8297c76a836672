# written by mimsize bitcell -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 27 85}
return {
    pull_down_w 0.84
    pull_down_l 0.15
    access_w    0.58
    access_l    0.15
    pull_up_w   0.42
    pull_up_l   0.3
}
