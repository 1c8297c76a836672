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
| NAND PMOS, three in parallel | 0.42 | 1 |
| driver NMOS | 0.84 | 1 |
| driver PMOS | 1.78 | 2 |

The driver PMOS rests off and is on the read edge, so it stays lvt and is kept to the least width that meets the word line's rise time (DR-14). `mimsize replica` searches for it against a 10 to 90 % rise of 0.5 ns into 12 cells' access gates and the extracted metal3 of 12 columns, and finds 1.78 um, with 0.498 ns at ss and 85 C, the slowest point. The NAND devices and the driver NMOS are hand sizes kept in sizes/replica.tcl.

The standby leakage of one slice is 1.12 uA at fs and 85 C and 4.5 nA at tt and 27 C, with WLEN low and either both predecoded lines low or both high, from a schematic operating point of the committed slice (ngspice, 2026-12-20). Nearly all of it is the off driver PMOS, so the 16 slices take about 17.8 uA of the 25 uA stretch bound, and the Q drivers come on top (DR-14). replicabot with one replica cell leaks 0.55 uA at fs and 85 C in the same run, mostly through the detector's off PMOS, which was 0.92 um wide then. The 1.68 um detector has not been run for leakage.

## Timing replica

The replica column holds 16 replica cells on one replica bitline RBL, which is the BL track, with the array's tap rows. A replica cell is the bitcell drawn from its own plan with QB tied to VPWR, so it always reads a 0. The k cells nearest the detector take their access gates from RWL, and the rest have them on VGND, so that RBL carries a real bitline's load. The BLB track is tied to VPWR. Below the column, `replicabot` holds the RBL precharge (the precharge leaf's device, gate PCH_B) and the detector, an lvt inverter that raises DONE. The real word lines cross the column on metal3, and RWL runs up it on metal1 and hops to metal2 across each tap row's VGND strap.

replicabot is 3.235 by 2.445 um, and its height is fixed by the floorplan, because rowslice's array rows must line up with the columns' rows and the control leaf below has a fixed height. Its PMOS strip holds the precharge and the detector's PMOS fingers side by side, and the first finger shares the precharge's VPWR column. Each finger is at most as tall as the 1.0 um precharge device, and a third finger would not fit the width, so the detector PMOS can be up to 2.0 um. The NMOS is one device under the DONE pin, at most 0.42 um. RBL reaches the joined detector gates on li across the gap between the two strips, and DONE crosses the gap on li from the PMOS drain to the NMOS drain. A wider detector is split as in the decoder slice, into as few equal fingers on the 5 nm grid as fit, and the schematic lists each finger (XP2A, XP2B).

| device | W (um) | fingers |
|---|---|---|
| RBL precharge PMOS | 1.0 | 1 |
| detector NMOS | 0.42 | 1 |
| detector PMOS | 1.68 | 2 of 0.84 |

RWL is driven from the pulse start, ahead of the decoder, so the replica leads the selected word line by the NAND and driver delay. That lead offsets the lag of the detector and the SAE buffer, while the real bitlines keep falling.

### Sizing

`mimsize replica` chooses k, and the detector's switching point if k alone cannot fit the window, so that the least bitline split at SAE over the ten corner temperatures is at least 150 mV and the greatest at most 250 mV.

- The hand estimate takes the cell's read current from the alpha-power fits of `mimsize model`, the bitline's wiring from the extracted colslice, and the stage delays from the lvt fits. The word line rises as a ramp, and the cell current follows it through the access device, so the real bitline starts late while the replica starts at the pulse.
- ngspice then runs one schematic deck at each point: one column reading a 0 from row 0 through one decoder slice, the replica column, eleven more bitcells on the word line and eleven more sense amplifiers on SAE, with the extracted wiring added as capacitors. PCH_B, WLEN and RWL rise together. The split is V(SAOB) - V(SAO) when SAE crosses 50 %.
- SAE and ISO are driven by the control block's own saen, sae and iso gates at the widths of sizes/control.tcl, with 91.8 fF on SAE.
- The search starts from the committed detector at the k whose hand split sits nearest the middle of the window and steps k while the runs ask for it. A candidate first runs at the two points where the hand puts its extremes, and at the other eight only when those fit.

The table is the output of `bin/mimsize replica -vdd 1.2 -corners 'tt ss ff sf fs' -temp '0 85' -split '150 250'` on the tree of commit 33eb5c3 (2026-12-20), with the detector PMOS folded into two fingers in the deck as in the layout. Its result is the committed sizes/replica.tcl: k = 2 with a detector of 0.42 um NMOS and 1.68 um PMOS, which leaves 19.4 mV above the floor and 18.4 mV under the ceiling. Times are from the control edge at 50 %.

| corner | C | hand split (mV) | split (mV) | WL at 50 % (ns) | WL rise (ns) | DONE (ns) | SAE (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 173.1 | 197.3 | 0.372 | 0.389 | 0.299 | 0.699 |
| tt | 85 | 185.7 | 211.3 | 0.406 | 0.426 | 0.302 | 0.754 |
| ss | 0 | 167.3 | 182.3 | 0.456 | 0.477 | 0.387 | 0.863 |
| ss | 85 | 187.9 | 204.2 | 0.485 | 0.498 | 0.383 | 0.909 |
| ff | 0 | 176.3 | 224.0 | 0.314 | 0.333 | 0.232 | 0.578 |
| ff | 85 | 179.6 | 216.6 | 0.348 | 0.377 | 0.239 | 0.637 |
| sf | 0 | 191.4 | 175.7 | 0.421 | 0.493 | 0.283 | 0.720 |
| sf | 85 | 215.6 | 231.6 (greatest) | 0.435 | 0.497 | 0.286 | 0.765 |
| fs | 0 | 161.3 | 204.3 | 0.365 | 0.351 | 0.346 | 0.760 |
| fs | 85 | 155.3 | 169.4 (least) | 0.410 | 0.408 | 0.339 | 0.809 |

The split spreads by about 62 mV over the corners, so the 100 mV window leaves little room. That run started from the committed k = 2 and 1.68 um detector, ran it at all ten points and 2.52 um at the two extreme points (137.2 to 176.4 mV), and kept it, in 36 ngspice runs. `make` runs the same command for the [[rebuilt]] check and writes the same sizes.

That start came from two earlier runs of the same command, both from the 0.92 um detector:

- On the tree of commit bd9ad61 it walks from a hand k of 8 down to k = 4 and writes k = 4 with a 1.0 um detector, 125.1 to 237.8 mV, without a fit. Both of those detectors are single fingers, so folding does not change that walk.
- With `-k 2` added and the folded replicabot of commit 33eb5c3, the detector steps gave 254.3 to 311.0 mV at 0.92 um, 240.8 to 288.9 mV at 1.0 um and 199.7 to 287.1 mV at 1.26 um (at the extreme points), then 169.4 to 231.6 mV at 1.68 um at all ten points.
- No detector of 1.0 um or less fits at k = 2, 3 or 4 (Control block note, section Replica with the control block's gates).
- The same 1.68 um detector as one device gave 170.0 to 231.1 mV on the tree of commit d9ec13c (Control block note, section Replica with the control block's gates), so folding moves the split by less than 1 mV.

The hand split is 0.79 to 1.09 times the ngspice split, highest at sf and 0 C and lowest at ff and 0 C. At ss and 85 C the word line reaches 50 % 0.485 ns after WLEN and rises in 0.498 ns, and SAE fires 0.909 ns after the pulse start.

tests/replica.test holds the hand split at ss and 85 C against one ngspice run of the same deck within a factor of 1.5 either way, which catches a factor of 2 (DR-2), the hand DONE and SAE times against the same run, and the hand word line rise and delay against one run of the rise deck, all in the same way.

## Checks

rowslice passes drc, lvs, pex and lef in signoff, with 244 devices and 30 ports matched, by `signoff run signoff/colbuf16x12.toml --only drc,lvs,pex,lef -j 2` at commit e51df17. It is 16.335 by 38.125 um with the 1.68 um detector. The committed lef/rowslice.lef and sizes/replica.tcl are [[rebuilt]] views, so `make` builds both again on a clean clone and signoff compares them.
