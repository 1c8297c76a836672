# Macro floorplan

`mimtile macro -words 16 -bits 12 -leaves leaf/ -out build/colbuf16x12` tiles colbuf16x12 from the drawn leaves, colslice and rowslice. Its plan (`mim::tile::macro_plan`) is computed in tclsh from the leaf plans and the slices' LEF, and the same plan writes the layout, the pins and the hierarchical schematic. The figures below are from `make` at commit c5bd050 and the signoff run of drc, lvs, pex and lef on it, which all four cells pass.

## Floorplan

The macro is W + 38.82 um wide and 67.86 um tall, where W is the width of the control leaf. The control leaf takes the width that its gate rows need at the committed sizes, at least the 19.41 um of the six input latches, and with the sizes of sizes/control.tcl it is 38.31 um, so the macro is 77.13 by 67.86 um (68.33 um wide before issue 15 added the pulse clock, rdp and the address inverters' sizes).

| part | x (um) | y (um) | size (um) |
|---|---|---|---|
| input latches CS, WE, A0 to A3 | W - 19.41 + 3.235 i | 0 | 3.235 x 4.085 each |
| control leaf | 0 | 4.085 | W x 25.65 |
| rowslice | W - 16.335 | 29.735 | 16.335 x 38.125 |
| column i (colslice) | W + 3.235 i | 0 | 3.235 x 67.86 |

- The twelve columns join by abutment. Their word lines, PCH_B, WEN, ISO, SAE, WGND and the latch clock cross every column on metal3.
- rowslice stands above the control leaf with its right edge on column 0, so its word lines meet the columns' word lines and its tap rows meet theirs. Its array rows line up with the columns' rows because the latch row and the control leaf together are as tall as colslice's periphery less replicabot (4.085 + 25.65 = 32.18 - 2.445).
- The input latches stand under the right end of the control leaf and abut column 0's data latch, so one metal3 line clocks the 18 latches. LCLK comes down onto it on metal4 from the control leaf.
- The control leaf meets rowslice's bus lines (PA0 to PA3, PB0 to PB3, WLEN, VGND, VPWR), RWL and DONE at its top edge, and column 0's WEN, ISO and SAE lines at its right edge. PCH_B leaves its top edge on metal4 and drops onto replicabot's PCH_B and column 0's PCH_B line with two via3.
- WGND is tied to VGND in column 11, at the macro's right edge, by a via2 from the WGND line onto the column's VGND track.
- Each Q runs down its column on metal4 from the output latch to the bottom edge. VGND and VPWR straps on metal3 cross the latch row under its clock line.
- The space left of rowslice above the control leaf (13.175 by 38.125 um) and left of the latches under it (10.1 by 4.085 um) is empty.

## Leaf changes for abutment

The leaves had been checked one column at a time, and the first tiled macro failed drc where they met their neighbours. We changed four of them, keeping every width, height and shared pin:

- The bitcell's pull-ups moved 0.11 um in from the right edge, so their gate ends keep the 0.21 um poly space from the next column's word line pad (poly.2 at every column boundary and at rowslice). The replica variants follow.
- The data latch's nmos moved 0.11 um right and its well tap 0.195 um left, so no implant piece under 0.38 um is left between two latches or against the next column's output latch (nsdm.2, psdm.2).
- The write driver and the output latch each got a substrate tap, because across the array the sense amplifier and precharge well bands close their pwell in on both sides and the nearest tap was more than 15 um away (LU.2).
- The control leaf's CLK and LCLK pins moved right of latch 0's DI pad, so CLK comes straight down to the bottom edge.

The signoff run of the spec rows at commit c5bd050 gives the same read SNM (187.1 mV worst, 238.8 mV at tt) and write trip margin (249.15 mV) as before, and a sense amplifier offset of 15.81 mV sigma and 1.01 mV mean over 40 samples (20.85 and -7.35 mV before).

## Pins

Every pin is at the bottom edge, in the order of the pin table from left to right.

| pin | layer | place |
|---|---|---|
| CLK | metal4 | under the control's CLK pin, 0.3 um right of latch 0's DI pad |
| CS, WE, A0 to A3 | metal2 | the input latches' D |
| D0 to D11 | metal2 | the columns' data latch D |
| Q0 to Q11 | metal4 | 0.3 um right of each column's DI pad |
| VPWR | metal2 | column 11's VPWR track |
| VGND | metal3 | the end of the VGND strap at the right edge |

Every input (CS, WE, A0 to A3, D0 to D11) must change just after CLK falls and stay stable until CLK falls again, with CLK high for half the cycle. All our benches of the whole macro drive this timing and no other. Setup and hold times are not characterised yet. The input latches are transparent while LCLK is low, and LCLK rises 0.525 ns after CLK at tt and 27 C and 0.657 ns after it at ss and 85 C (Control block note, section Stage tables). The replica starts with the pulse whether the address has arrived or not. An input that changes shortly before CLK rises can therefore reach the decoder after the pulse has started, and one that changes shortly after CLK rises passes the still open latch into the running access. Either can give wrong data at any corner.

tests/macro.test holds the first and last column, rowslice, the latches, CLK, A3, D0, Q11 and VPWR to a hand calculation at control widths of 19.41 and 25.41 um, and the pins to the order of the pin table.

## Area

| part | count | each (um2) | drawn (um2) | plan's estimate (um2) |
|---|---|---|---|---|
| colslice with its data latch | 12 | 219.53 | 2634.3 | 2620 |
| rowslice: bus, 16 decoder slices, replica column and replicabot | 1 | 622.77 | 622.8 | 466 |
| control leaf | 1 | 982.65 | 982.7 | 600, with the input latches |
| input latches | 6 | 13.22 | 79.3 | |
| empty space and routing | | | 915.0 | 400 |
| macro | | | 5234.0 | 4090 |

The macro takes 27.3 um2 per bit against the plan's 21, and 26 percent of the specification's 20000 um2 (`colbuf16x12.area_um2` in signoff, the macro_area row, run W of the Run budget note). The columns came out at the plan's figure. The control block is 1062 um2 against 600, because its drivers are sized from their counted loads (Control block, section Sizing), and rowslice is 623 um2 against 466, because of its bus (Row side). The empty space is the price of keeping the control leaf a rectangle under rowslice. A control leaf that filled the space left of rowslice would save most of it.
