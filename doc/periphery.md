# Column periphery

## Design

Each column of colbuf16x12 ends in four leaves below its bottom tap row. From the array down they are the precharge, the write driver, the latch sense amplifier and the output latch with its Q driver. They are drawn at the bitcell pitch of 3.235 um, carry BL, BLB, VGND and VPWR through on the column's metal2 tracks, and take their control lines on metal3 across the full width, so that the columns of the macro join by abutment.

| leaf | devices | control | notes |
|---|---|---|---|
| precharge | 3 `pfet_01v8_lvt`, W 1.0, L 0.35 | PCH_B | two precharge devices and the equaliser in one strip, in the nwell that the column's pull-ups use |
| writedriver | 4 `nfet_01v8_lvt`, W 1.4, L 0.5, and a standard-Vt data inverter | WEN, D, WGND | one two-device stack on each bitline to WGND, gated by WEN and by D or its complement |
| senseamp | latch style, all lvt at L 0.35 | ISO, SAE | PMOS isolation from the bitlines, cross-coupled inverters, NMOS tail on SAE, with its own well tap and substrate tap |
| outlatch | two NAND gates and an inverter, all lvt at L 0.35 | | NAND latch set by SAOB and reset by SAO, Q driver of W 1.0 and 2.0 um |

The write driver's stacks rest off, so they use L = 0.5 um (DR-9), and the data inverter is standard Vt. The sense amplifier is drawn by the latch generator (`mim::latch::layout`) from sizes/senseamp.tcl. Its isolation gate ISO is a separate control from SAE. ISO must stay high and SAE low for the whole of a write, so that the driven bitlines never reach the amplifier and Q keeps the last word read (DR-1). The control block of the macro will drive it that way, and the writetrip bench holds it so.

The sense amplifier hands SAO and SAOB to the output latch on metal2, on the BL track's place and beside the VPWR track, where the bitlines have ended. Between reads both outputs rest high, so the latch holds the last word read. The Q driver is on the read edge and stays lvt at L 0.35 um.

## Ports of colslice

| port | layer | function |
|---|---|---|
| BL, BLB | metal2 | bitlines, for the benches |
| WL0 to WL15 | metal3 | word lines |
| Q0, QB0 | metal1 | storage nodes of row 0 |
| PCH_B | metal3 | precharge, active low |
| WEN | metal3 | write enable |
| D | metal1 | write data |
| WGND | metal3 | foot rail of the write driver |
| ISO | metal3 | isolation of the sense amplifier, high isolates |
| SAE | metal3 | sense enable |
| SAO, SAOB | metal1 | sense amplifier outputs, SAO follows BL |
| Q | metal1 | read data |
| VPWR, VGND | metal2 | supplies |

colslice is 3.235 by 63.775 um (206.31 um2 by signoff's figure), of which the periphery takes 28.1 um in height.

## Write driver sizing

`mimsize writedriver` sizes the driver last, with the sized cell and the whole column around it. It runs copy A of the writetrip bench on the column's schematic, finds the worst corner, and bisects the driver width for the least width whose margin holds 240 mV plus a 10 mV guard band. The column matters, because the off precharge and isolation devices leak into BL against the driver at fs and 85 C. Sized on the cell and driver alone, the driver came out at 1.1 um, and the extracted column then gave only 236.6 mV at fs and 85 C.

| corner | 0 C (mV) | 27 C (mV) | 85 C (mV) |
|---|---|---|---|
| tt | 392.7 | 386.8 | 369.8 |
| ss | 362.7 | 357.9 | 344.6 |
| ff | 432.0 | 424.3 | 400.2 |
| sf | 519.5 | 510.3 | 488.1 |
| fs | 276.0 | 270.9 | 250.9 (worst) |

The table is the schematic-level output of `make` at commit 4e702a3. With the driver halved to 0.7 um the worst margin falls to 196.2 mV at fs and 85 C, a step of 54.7 mV against the 10 mV guard band, so the fault `write_driver_halved` can be caught (DR-4).

## Write trip margin after extraction

The writetrip bench stores a 1 in row 0, holds PCH_B and ISO high, SAE low and BLB at VDD through its port, raises WL0 and WEN with D low, and lets WGND fall from VDD to 0 in 2 us. The margin is the WGND level at which Q0 and QB0 cross. A second copy with its driver off and an ideal source on BL gives the cell's own trip point. The ramp replaces the DC sweep that we first used, because under the kit's HSPICE compatibility mode, which signoff sets, a DC sweep of the whole column fell back to gmin stepping at many points and sometimes landed in the written state. The ramp's lag lowers the figures by about 3 to 4 mV against a DC sweep (2.8 mV at tt and 27 C, measured against `mim::bitcell::check` in tests/writedriver.test).

| corner | margin 0 C (mV) | margin 85 C (mV) | cell trip 0 C (mV) | cell trip 85 C (mV) |
|---|---|---|---|---|
| tt | 390.98 | 368.64 | 408.49 | 409.98 |
| ss | 360.76 | 342.81 | 375.64 | 378.62 |
| ff | 430.34 | 398.58 | 450.96 | 449.39 |
| sf | 516.27 | 486.31 | 528.71 | 520.57 |
| fs | 274.81 | 249.15 (worst) | 299.24 | 307.32 |

These are the extracted figures of `signoff run signoff/colbuf16x12.toml -v` at commit b0d151c. The worst margin, 249.15 mV at fs and 85 C, meets the specification's 240 mV. The driver drops between 12 and 58 mV, most at fs and 85 C, where the off devices on BL leak most. With the driver halved, the same run's fault copy gives 195.1 mV there.

## Sense amplifier sizing and offset

`mimsize senseamp` gives a hand offset by Pelgrom's law with the kit's per-device constants (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`), sqrt(2) times that for a pair, with the PMOS pair included (DR-8). It then runs 40 mismatch samples with seeds 7 to 46 and bisects the NMOS pair width until 6 sigma of the offset fits in the 120 mV least split, less a 2 mV guard on sigma.

| sizes | NMOS pair (um) | PMOS pair (um) | hand sigma (mV) | 40-sample sigma (mV) | mean (mV) | tau (ps) |
|---|---|---|---|---|---|---|
| hand start | 2.0 | 1.0 | 27.62 | 8.73 | 1.62 | 88.7 |
| sized | 0.48 | 0.42 | 44.36 | 17.89 | 3.26 | 128.6 |

The PMOS term makes the hand figure about three times the sampled one. The nodes of this latch start near VDD, so the PMOS pair is off while the NMOS pair decides. The NMOS pair alone gives 9.22 mV against 8.73 mV sampled. The test that holds the full hand figure to the samples is kept and listed as a known miss. The sized pair meets the target by 0.1 mV, which is less than the 11% uncertainty of a 40-sample sigma. The tool's table states that the search stopped before it settled between 0.46 and 0.48 um.

The saoffset bench bisects the signed bitline differential over plus and minus VDD/2 in one run and prints no figure when the decision does not flip (DR-3). signoff runs it for 40 samples at tt.

| netlist | sigma (mV) | mean (mV) | run |
|---|---|---|---|
| schematic | 17.21 | -0.53 | `signoff sim ... saoffset --schematic` at commit 626bc71 |
| extracted | 17.61 | 9.42 | `signoff run ... -v` at commit b0d151c |

The mean of 9.42 mV after extraction is a systematic imbalance of the wiring, not of the devices. In the extracted netlist SAOB carries 4.35 fF and SAO 4.13 fF, and most of the difference is SAOB's coupling to the latch node hold_b (0.55 fF against 0.22 fF), where SAOB's li joint passes under the hold_b route in the output latch. A first layout, in which SAO's track was about 4 um shorter than SAOB's, gave a mean of about 20 mV, and SAO's track now runs to the same depth. Against the least split of 120 mV that the replica aims for, 9.42 + 6 x 17.61 = 115.1 mV, which leaves little room in the goal split_over_offset_budget. The pattern bench will measure the real split.
