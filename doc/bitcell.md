# Bitcell and colslice

## Cell

The bitcell is a 6T cell of `nfet_01v8` and `pfet_01v8`, drawn under the kit's logic rules by leaf/bitcell.tcl from the sizes in sizes/bitcell.tcl. Those are the plan's first cell until `mimsize bitcell` writes the file.

| device | W (um) | L (um) |
|---|---|---|
| pull-down | 0.84 | 0.15 |
| access | 0.42 | 0.15 |
| pull-up | 0.42 | 0.15 |

The nmos devices share one vertical diffusion. From the bottom edge it holds the BL contact, the first access gate, Q, the first pull-down, the VGND contact, the second pull-down, QB, the second access gate and the BLB contact. The diffusion is 0.84 um wide under the pull-downs and narrows to the access width under the access gates. The pull-ups sit in a second diffusion inside the nwell, on the same two gate lines. The storage nodes are tied across the cell on metal1, and each gate line is contacted to the other node in the gap between the wells.

The two access gates are joined by a poly link on the left edge, which carries the word line contact up to metal3. BL, BLB, VGND and VPWR run vertically on metal2, and the word line horizontally on metal3. Rows are mirrored, so neighbours share their BL and BLB contacts. The nwell is one vertical strip through the column, which lets the tap rows tie every pull-up's well.

The cell is 3.235 by 1.810 um. It is wider and shorter than the plan's 2.4 by 3.6 um estimate and 35% smaller in area.

## Ports

| port | layer | leaf |
|---|---|---|
| BL, BLB | metal2, vertical | bitcell, tap row |
| WL | metal3, horizontal | bitcell |
| Q, QB | metal1 | bitcell |
| VPWR, VGND | metal2, vertical | bitcell, tap row |

colslice brings out BL, BLB, WL0 to WL15, Q0 and QB0 of row 0, VPWR and VGND. BL, BLB and the supplies are labelled at the bottom tap row, and each word line at the left edge of its row.

## Tap rows

`mimtile column` places a tap row below row 0, after row 7 and above row 15. Each tap row ties the substrate to VGND and the nwell strip to VPWR. With 1.81 um rows, no device is more than about 7.3 um from a tap.

## Read margin

The butterfly bench holds BL, BLB and WL0 at VDD and records the two halves of the butterfly on the extracted colslice. Our own script takes the side of the largest square in the smaller lobe.

| corner | 0 C (mV) | 27 C (mV) | 85 C (mV) |
|---|---|---|---|
| tt | 288.2 | 290.9 | 293.2 |
| ss | 302.8 | | 312.5 |
| ff | 275.8 | | 274.7 |
| sf | 226.4 | | 232.4 |
| fs | 352.6 | | 348.7 |

These come from run B of doc/run_budget.md. The worst corner is sf at 0 C with 226.4 mV, against the specification's 80 mV. The tt figure at 27 C is 290.9 mV against 120 mV. Both agree with the plan's schematic figures for the first cell (290 mV at tt and 226 mV at sf and 0 C).

With the access devices widened to a cell ratio of 1, the same bench gives 183.6 mV at sf and 0 C and 249.6 mV at tt and 27 C, so the read rows cannot catch that fault (DR-4).
