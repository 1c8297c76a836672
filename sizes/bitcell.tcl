# hand sizes from the plan's first cell, until mimsize bitcell writes this file
return {
    pull_down_w 0.84
    pull_down_l 0.15
    access_w    0.42
    access_l    0.15
    pull_up_w   0.42
    pull_up_l   0.15
}
