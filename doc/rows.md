# Row side

## Design

The row side of colbuf16x12 is one test cell, `rowslice`, the twin of colslice. It holds the 16 row decoder slices, the timing replica column and the vertical lines that feed them. From left to right it has a bus of eleven metal2 lines (VGND, VPWR, the predecoded lines PA0 to PA3 and PB0 to PB3, and the word line enable WLEN), the decoder slices at the bitcell's row pitch, and the replica column at the bitcell's width. The replica column stands where the array's first column would, so its rows and tap rows sit at the array's heights, and every word line leaves rowslice on metal3 at its right edge to meet the bitcells' word line track by abutment.

Row r takes PA(r mod 4) and PB(r / 4), so the low address bits pick PA and the high bits PB. The tiler wires each slice's inputs from the bus on metal1 with one via each, and joins the slices' metal1 rails to the bus's VGND and VPWR lines. In each tap row a metal1 strap ties the bus's VGND line to the replica column's substrate tap, and a metal3 strap ties VPWR to the column's VPWR track.

| port | layer | function |
|---|---|---|
| PA0 to PA3, PB0 to PB3 | metal2 | predecoded address lines, one of each set high |
| WLEN | metal2 | word line enable, the pulse |
| RWL | metal1 | replica word line, driven from the pulse start |
| PCH_B | metal3 | precharge of the replica bitline, active low |
| WL0 to WL15 | metal3 | word lines, at the right edge |
| DONE | metal2 | replica detector output, rises when the replica bitline has fallen |
| VPWR, VGND | metal2 | supplies |

rowslice is 16.335 by 38.125 um (622.77 um2 by signoff's figure). The plan's estimate for the decoder slices and the replica column was 466 um2. The bus takes 5.19 um of the width and replicabot 2.445 um of the height.

## Decoder slice

Each slice is a NAND3 of its two predecoded lines and WLEN, and the word line driver, all `nfet_01v8_lvt` and `pfet_01v8_lvt` at L = 0.35 um. EN drives the device of the NMOS stack next to the output, because it arrives last. The slice is 7.91 by 2.02 um, one slice per row, flipped on odd rows like the bitcells so that neighbours share their rails and the nwell band. Each slice has its own well tap and substrate tap under its rails.

| device | W (um) | fingers |
|---|---|---|
| NAND NMOS, three in series | 0.84 | 1 |
| NAND PMOS, three in parallel | 0.84 | 1 |
| driver NMOS | 0.84 | 1 |
| driver PMOS | 1.79 | 2 |

The NAND PMOS went from 0.42 to 0.84 um for issue 15. It raises the driver's input when WLEN falls, and at 0.42 um that edge took 0.80 ns of the pulse end at ss and 85 C on the slice deck (Control block note, section Pulse end) and 1.08 ns on the extracted macro (Control block note, section Stage tables).

The driver PMOS rests off and is on the read edge, so it stays lvt and is kept to the least width that meets the word line's rise time (DR-14). `mimsize replica` searches for it against a 10 to 90 % rise of 0.5 ns into 12 cells' access gates and the extracted metal3 of 12 columns, and finds 1.79 um, with 0.498 ns at ss and 85 C, the slowest point. The NAND devices and the driver NMOS are hand sizes kept in sizes/replica.tcl.

The standby leakage of one slice is 1.12 uA at fs and 85 C and 4.5 nA at tt and 27 C, with WLEN low and either both predecoded lines low or both high, from a schematic operating point of the committed slice (ngspice, 2026-12-20). Nearly all of it is the off driver PMOS, so the 16 slices take about 17.8 uA of the 25 uA stretch bound, and the Q drivers come on top (DR-14). replicabot with one replica cell leaks 0.55 uA at fs and 85 C in the same run, mostly through the detector's off PMOS, which was 0.92 um wide then. The 1.68 um detector has not been run for leakage.

## Timing replica

The replica column holds 16 replica cells on one replica bitline RBL, which is the BL track, with the array's tap rows. A replica cell is the bitcell drawn from its own plan with QB tied to VPWR, so it always reads a 0. The k cells nearest the detector take their access gates from RWL, and the rest have them on VGND, so that RBL carries a real bitline's load. The BLB track is tied to VPWR. Below the column, `replicabot` holds the RBL precharge (the precharge leaf's device, gate PCH_B) and the detector, an lvt inverter that raises DONE. The real word lines cross the column on metal3, and RWL runs up it on metal1 and hops to metal2 across each tap row's VGND strap.

replicabot is 3.235 by 2.445 um, and its height is fixed by the floorplan, because rowslice's array rows must line up with the columns' rows and the control leaf below has a fixed height. Its PMOS strip holds the precharge and the detector's PMOS fingers side by side, and the first finger shares the precharge's VPWR column. Each finger is at most as tall as the 1.0 um precharge device, and a third finger would not fit the width. The NMOS is one device under the DONE pin, at most 0.42 um. RBL reaches the joined detector gates on li across the gap between the two strips, and DONE crosses the gap on li from the PMOS drain to the NMOS drain. A wider detector is split as in the decoder slice, into as few equal fingers on the 5 nm grid as fit, and the schematic lists each finger (XP2A, XP2B).

| device | W (um) | fingers |
|---|---|---|
| RBL precharge PMOS | 1.0 | 1 |
| detector NMOS | 0.42 | 1 |
| detector PMOS | 1.68 | 2 of 0.84 |

Two fingers of 1.0 um break the poly spacing rule, so the detector PMOS is at most 1.68 um.

RWL is driven from the pulse start, ahead of the decoder, so the replica leads the selected word line by the NAND and driver delay. That lead offsets the lag of the detector and the SAE buffer, while the real bitlines keep falling.

### Sizing

`mimsize replica` chooses k, and the detector's switching point if k alone cannot fit the window, so that the least bitline split at SAE over the ten corner temperatures is at least 150 mV and the greatest at most 250 mV.

- The hand estimate takes the cell's read current from the alpha-power fits of `mimsize model`, the bitline's wiring from the extracted colslice, and the stage delays from the lvt fits. The word line rises as a ramp, and the cell current follows it through the access device, so the real bitline starts late while the replica starts at the pulse.
- ngspice then runs the read split on the slice deck of `mimsize control` (`mim::control::read_deck`): the control block, rowslice with the candidate's k and detector, and one colslice at schematic level, reading a 0 from row 0, with the leaves of the other eleven columns on the shared lines. CLK rises at 0.5 ns, so PCH_B, WLEN, RWL, SAE and ISO come from the control block's own gates, as in the macro. Every line takes the wiring of the extracted macro, the control block's own nets as capacitors inside its subcircuit. The split is V(SAOB) - V(SAO) when SAE crosses 50 %.
- The search starts from the committed detector at the k whose hand split sits nearest the middle of the window and steps k while the runs ask for it. A candidate first runs at the two points where the hand puts its extremes, and at the other eight only when those fit.

Before issue 15 the split ran on a deck in which PCH_B, WLEN and RWL rose from ideal sources at one instant, and it gave 168.2 to 219.8 mV where the pattern bench on the extracted macro gave 438.6 to 480.7 mV (DR-15). The slice deck now gives the macro's own order of figures. On it the split grows with k (338.1 to 545.2 mV at k = 5, 397.0 to 576.3 mV at k = 11, with the control block of step 1 in the Control block note), because DONE waits on the detector and its load, and more cells on RWL only slow RWL. The Makefile therefore holds k at 2 (`-k 2`) and lets the search move the detector. Its strongest detector that replicabot can draw is the committed 0.42 by 1.68 um, and the window is missed.

The table is the output of `bin/mimsize replica -vdd 1.2 -corners 'tt ss ff sf fs' -temp '0 85' -split '150 250' -k 2` on the tree of the final step (2026-12-20, 56 s on eight cores), which `make` runs again for the [[rebuilt]] check. Times are from CLK's rise at 50 %.

| corner | C | hand split (mV) | split (mV) | WL at 50 % (ns) | WL rise (ns) | DONE (ns) | SAE (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 147.7 | 415.5 | 1.753 | 0.389 | 1.743 | 2.279 |
| tt | 85 | 149.1 | 397.8 | 1.917 | 0.426 | 1.858 | 2.445 |
| ss | 0 | 148.2 | 448.4 | 2.150 | 0.476 | 2.238 | 2.892 |
| ss | 85 | 156.2 | 445.0 | 2.292 | 0.498 | 2.316 | 3.013 |
| ff | 0 | 146.2 | 393.8 | 1.473 | 0.332 | 1.407 | 1.862 |
| ff | 85 | 139.7 | 358.4 | 1.646 | 0.377 | 1.541 | 2.048 |
| sf | 0 | 188.4 | 444.5 | 1.900 | 0.491 | 1.905 | 2.497 |
| sf | 85 | 197.5 | 452.8 (greatest) | 1.980 | 0.496 | 1.927 | 2.549 |
| fs | 0 | 126.3 | 346.0 | 1.762 | 0.351 | 1.772 | 2.307 |
| fs | 85 | 113.0 | 286.5 (least) | 1.992 | 0.410 | 1.946 | 2.538 |

The split misses the window by 36.5 mV at the least and 202.8 mV at the greatest. A 2.0 um detector (two fingers of 1.0 um) gave 264.2 to 419.0 mV, but it breaks the poly spacing rule (poly.2) in replicabot, so the search no longer offers it. The hand split, which still assumes ideal control edges, is 0.36 to 0.44 of these figures. tests/replica.test holds it against the ideal-edge deck, where it is 0.73 of the run at ss and 85 C.

tests/replica.test holds the hand DONE and SAE times against the ideal-edge deck and the hand word line rise and delay against one run of the rise deck, each within a factor of 1.5 either way.

## Checks

rowslice passes drc, lvs, pex and lef in signoff, with 244 devices and 30 ports matched, by `signoff run signoff/colbuf16x12.toml --only drc,lvs,pex,lef -j 2` at commit e51df17. It is 16.335 by 38.125 um with the 1.68 um detector. The committed lef/rowslice.lef and sizes/replica.tcl are [[rebuilt]] views, so `make` builds both again on a clean clone and signoff compares them.
