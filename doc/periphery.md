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

The saoffset bench bisects the signed bitline differential over plus and minus VDD/2 in one run, in 11 steps to within 1 mV, and prints no figure when the decision does not flip (DR-3). signoff runs it for 40 samples at tt. `signoff sim signoff/colbuf16x12.toml saoffset --corner tt --samples 40 -j 3` gives the same mean and sigma as the spec check of `signoff run signoff/colbuf16x12.toml -v -j 3` (both gave 0.94 and 17.71 mV at commit 118ea41), in about 3 minutes against 13 for the whole run, because it runs no other bench.

| netlist | sigma (mV) | mean (mV) | run |
|---|---|---|---|
| schematic | 17.20 | -0.54 | `signoff sim signoff/colbuf16x12.toml saoffset --schematic --corner tt --samples 40 -j 3` at commit 118ea41 |
| extracted, first routing | 17.60 | 9.40 | `signoff sim signoff/colbuf16x12.toml saoffset --corner tt --samples 40 -j 3` at commit 14f5332 |
| extracted, balanced pair | 17.71 | 0.94 | the same command at commit 118ea41 |

The mean must come from the devices, not from the wiring. In the first routing SAOB carried 0.22 fF more than SAO, mostly its coupling to the latch node hold_b (0.55 fF against 0.22 fF), because SAOB's li joint passed under the hold_b route in the output latch. That gave a mean of 9.40 mV. An earlier layout, in which SAO's track was about 4 um shorter than SAOB's, gave about 20 mV.

SAO and SAOB are now routed as a balanced pair:

- Each leaves the amplifier on metal2 beside a supply track (SAO beside VGND, SAOB beside VPWR) and joins its NAND input in the output latch through one via and a metal1 joint.
- hold_b reaches the first NAND on li through the well tap band, and the Q driver on metal2, so no latch node crosses either joint.
- SAO's track runs on 0.65 um below SAOB's via. The stub makes up for SAOB's longer metal1 joint, and the two totals agree within 0.01 fF.
- The ISO contact sits over SAOB's column, clear of the BLB and VPWR tracks, and a second ISO contact up to metal1 mirrors it over SAO's column. SAE's vias sit beside SAOB's track, and a via2 pad on the SAE line mirrors them beside SAO's track.

| coupling | SAO, first (fF) | SAOB, first (fF) | SAO, balanced (fF) | SAOB, balanced (fF) |
|---|---|---|---|---|
| total | 4.13 | 4.35 | 4.28 | 4.28 |
| hold_b | 0.22 | 0.55 | 0.23 | 0.24 |
| hold | 0.15 | 0.13 | 0.15 | 0.19 |
| ISO | 0.043 | 0.071 | 0.068 | 0.073 |
| SAE | 0.087 | 0.100 | 0.119 | 0.109 |
| amplifier tail | 0.031 | 0.048 | 0.031 | 0.048 |

The capacitances are from `make colslice` and `signoff extract signoff/colbuf16x12.toml colslice`, at commit 14f5332 for the first routing and 118ea41 for the balanced pair. Most of the rest of each total is the supply beside the track.

The small couplings to ISO, SAE and the tail matter because those nodes switch as the decision starts. We ran the saoffset deck with mismatch off on the extracted netlist of commit 118ea41, adding one capacitor to SAOB at a time (each run resolves 0.6 mV). A static load of 0.1 fF, whether to VGND or to hold_b, moves the offset by +1.8 mV, because the latch nodes hold still during the decision. Only 0.05 fF moves it by +5.9 mV when it couples SAOB to ISO or SAE, and by -2.9 mV when it couples SAOB to the tail. The tail imbalance comes from the cross-coupled layout, so it is left, and it is worth about -1 mV. Without mismatch the offset is -0.29 mV on the schematic, 6.74 mV on the first routing (commit 14f5332) and -1.46 mV on the balanced pair (commit 118ea41).

Note that the 40-sample mean on the extracted colslice sits about 2.5 mV above its offset without mismatch (2.66 mV on the first routing, 2.40 mV on the balanced pair), while on the schematic the two agree within 0.3 mV. The shift stays when every coupling of SAO and SAOB except their mutual one is removed from the first routing's netlist by hand (-0.29 mV without mismatch, 2.24 mV over the 40 samples). It depends instead on the order of the devices in the netlist, which decides how the fixed seeds fall on them: the balanced pair's netlist with its device lines reversed gives a mean of -2.29 mV against 0.94 mV. The standard error of a 40-sample mean is 2.8 mV, so the 3 mV limit on the extracted mean is about one standard error, and a change of the extraction's device order can move the mean by that much with the wiring unchanged.

Against the least split of 120 mV that the replica aims for, 0.94 + 6 x 17.71 = 107.2 mV, which leaves 12.8 mV in the goal split_over_offset_budget. The pattern bench will measure the real split.
