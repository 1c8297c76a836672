# Bitcell and colslice

## Cell

The bitcell is a 6T cell of `nfet_01v8` and `pfet_01v8`, drawn under the kit's logic rules by leaf/bitcell.tcl from the sizes in sizes/bitcell.tcl. `mimsize bitcell` writes that file.

| device | W (um) | L (um) |
|---|---|---|
| pull-down | 0.84 | 0.15 |
| access | 0.58 | 0.15 |
| pull-up | 0.42 | 0.30 |

The nmos devices share one vertical diffusion. From the bottom edge it holds the BL contact, the first access gate, Q, the first pull-down, the VGND contact, the second pull-down, QB, the second access gate and the BLB contact. The diffusion is as wide as the pull-downs under their gates and narrows to the access width under the access gates. The pull-ups sit in a second diffusion inside the nwell, on the same two gate lines, which widen where they cross it when the pull-up is longer. The storage nodes are tied across the cell on metal1, and each gate line is contacted to the other node in the gap between the wells.

The two access gates are joined by a poly link on the left edge, which carries the word line contact up to metal3. BL, BLB, VGND and VPWR run vertically on metal2, and the word line horizontally on metal3. Rows are mirrored, so neighbours share their BL and BLB contacts. The nwell is one vertical strip through the column, which lets the tap rows tie every pull-up's well.

The cell is 3.235 by 2.020 um (6.53 um2). The plan's area table assumed 9 um2.

## Ports

| port | layer | leaf |
|---|---|---|
| BL, BLB | metal2, vertical | bitcell, tap row |
| WL | metal3, horizontal | bitcell |
| Q, QB | metal1 | bitcell |
| VPWR, VGND | metal2, vertical | bitcell, tap row |

colslice brings out BL, BLB, WL0 to WL15, Q0 and QB0 of row 0, VPWR and VGND. BL, BLB and the supplies are labelled at the bottom tap row, and each word line at the left edge of its row.

## Tap rows

`mimtile column` places a tap row below row 0, after row 7 and above row 15. Each tap row ties the substrate to VGND and the nwell strip to VPWR. The BL contacts of the rows on either side reach into the tap row, so it is 1.12 um tall to keep the substrate tap one diffusion space from both. With 2.02 um rows no device is more than about 8.1 um from a tap.

## Sizing

`mimsize bitcell` keeps the pull-down at 0.84 um and the pull-up at the least width, and chooses the access width and the pull-up length. The hand step solves both half cells with the alpha-power fits of tests/cases/models, each with a soft threshold that follows the kit's subthreshold slope and a threshold that rises as the drain voltage falls. Without those two terms the half cells of this kit switch in weak inversion, where a plain alpha-power law gives no current, and the hand SNM came out about 40% high. The hand step takes the shortest pull-up with table data, 0.15 or 0.30 um, that can be written at every corner, and the narrowest access on it. ngspice then checks every corner, bisects the access width at the worst write corner, and checks every corner again.

The targets carry a guard band of 20 mV. The write trip point, with an ideal source on BL, must reach 300 mV, which is the specification's 240 mV for the write trip margin, 40 mV for the drop across the write driver, and the guard band.

| corner | temp (C) | SNM hand (mV) | SNM ngspice (mV) | trip hand (mV) | trip ngspice (mV) |
|---|---|---|---|---|---|
| tt | 0 | 224.8 | 238.9 | 381.6 | 413.5 |
| tt | 27 | 227.3 | 240.9 | 385.0 | 413.6 |
| tt | 85 | 226.8 | 243.9 | 386.6 | 413.6 |
| ss | 0 | 236.2 | 251.9 | 364.8 | 381.5 |
| ss | 27 | 238.3 | 254.0 | 368.6 | 381.6 |
| ss | 85 | 239.1 | 258.0 | 371.9 | 382.6 |
| ff | 0 | 212.0 | 217.2 | 396.3 | 455.6 |
| ff | 27 | 214.4 | 219.3 | 398.3 | 454.6 |
| ff | 85 | 212.9 | 221.5 | 398.7 | 452.6 |
| sf | 0 | 199.8 | 187.1 (worst read) | 461.0 | 539.5 |
| sf | 27 | 197.5 | 188.2 | 463.9 | 534.5 |
| sf | 85 | 194.5 | 190.5 | 467.0 | 525.6 |
| fs | 0 | 248.0 | 286.8 | 302.2 | 302.6 (worst write) |
| fs | 27 | 249.6 | 288.7 | 304.5 | 305.6 |
| fs | 85 | 251.1 | 291.0 | 304.5 | 310.6 |

The table is what `mimsize bitcell -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 27 85}` printed on the tree of commit 2af1fd1 (schematic-level ngspice). The hand figures lie within 15% of ngspice at every corner. The write trip binds at fs and 0 C. The plan's first cell (access 0.42 um, pull-up L 0.15 um) gives only 166.6 mV there and 168.6 mV at fs and 85 C in `mim::bitcell::check` at the same commit, which matches the plan's 168 mV.

## Read margin after extraction

The butterfly bench holds BL, BLB and WL0 at VDD and records the two halves of the butterfly on the extracted colslice. Our own script takes the side of the largest square in the smaller lobe.

| corner | 0 C (mV) | 27 C (mV) | 85 C (mV) |
|---|---|---|---|
| tt | 238.8 | 240.8 | 243.9 |
| ss | 251.9 | | 258.0 |
| ff | 217.2 | | 221.5 |
| sf | 187.1 | | 190.4 |
| fs | 286.8 | | 291.0 |

These come from run B of doc/run_budget.md. The worst corner is sf at 0 C with 187.1 mV, against the specification's 80 mV. The tt figure at 27 C is 240.8 mV against 120 mV.

With the access devices widened to a cell ratio of 1, the same bench gives 159.3 mV at sf and 0 C and 215.0 mV at tt and 27 C, on the schematic and on the extracted colslice alike, so the read rows cannot catch that fault (DR-4).
