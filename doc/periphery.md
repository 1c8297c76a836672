# Column periphery

## Design

Each column of colbuf16x12 ends in five leaves below its bottom tap row. From the array down they are the precharge, the write driver, the latch sense amplifier, the output latch with its Q driver and the data input latch. They are drawn at the bitcell pitch of 3.235 um, carry BL, BLB, VGND and VPWR through on the column's metal2 tracks, and take their control lines on metal3 across the full width, so that the columns of the macro join by abutment.

| leaf | devices | control | notes |
|---|---|---|---|
| precharge | 3 `pfet_01v8_lvt`, W 1.0, L 0.35 | PCH_B | two precharge devices and the equaliser in one strip, in the nwell that the column's pull-ups use |
| writedriver | 4 `nfet_01v8_lvt`, W 1.4, L 0.5, and a standard-Vt data inverter | WEN, DI, WGND | one two-device stack on each bitline to WGND, gated by WEN and by DI or its complement |
| senseamp | latch style, all lvt at L 0.35 | ISO, SAE | PMOS isolation from the bitlines, cross-coupled inverters, NMOS tail on SAE, with its own well tap and substrate tap |
| outlatch | two NAND gates and an inverter, all lvt at L 0.35 | | NAND latch set by SAOB and reset by SAO, Q driver of W 1.0 and 2.0 um |
| datalatch | 6 `nfet_01v8` and 6 `pfet_01v8`, W 0.42, L 0.15 | D, CLK | clocked-inverter D latch, transparent while CLK is low, with its own CLK inverter, well tap and substrate tap |

The write driver's stacks rest off, so they use L = 0.5 um (DR-9), and the data inverter is standard Vt. The sense amplifier is drawn by the latch generator (`mim::latch::layout`) from sizes/senseamp.tcl. Its isolation gate ISO is a separate control from SAE. ISO must stay high and SAE low for the whole of a write, so that the driven bitlines never reach the amplifier and Q keeps the last word read (DR-1). The control block of the macro will drive it that way, and the writetrip bench holds it so.

The data input latch is a clocked-inverter latch with its own CLK inverter and an output inverter, so that DI has the sense of D and the write driver is unchanged. Its twelve devices are standard Vt at W 0.42 and L 0.15 um, in two vertical strips with the gates running across between them, and the leaf is 4.085 um high (13.2 um2). DI leaves on metal4, which no other leaf uses, and climbs over the VGND track, across the output latch and the sense amplifier, to a via stack beside the write driver's D contact. At tt and 27 C, DI follows a rising D in 0.51 ns into 10 fF, and test datalatch-2.1 checks that D passes while CLK is low and is held while CLK is high.

At fs and 85 C the latch leaks 10.1 nA at most, with CLK high, DI held high and D low, and 4.8 nA at most with CLK low. The figures come from one operating-point run of the leaf's schematic at commit 1b070b0, with six copies on their own supplies: both levels of D with CLK low, and each held state against both levels of D with CLK high.

The sense amplifier hands SAO and SAOB to the output latch on metal2, on the BL track's place and beside the VPWR track, where the bitlines have ended. Between reads both outputs rest high, so the latch holds the last word read. The Q driver is on the read edge and stays lvt at L 0.35 um.

## Ports of colslice

| port | layer | function |
|---|---|---|
| BL, BLB | metal2 | bitlines, for the benches |
| WL0 to WL15 | metal3 | word lines |
| Q0, QB0 | metal1 | storage nodes of row 0 |
| PCH_B | metal3 | precharge, active low |
| WEN | metal3 | write enable |
| D | metal2 | write data, at the bottom edge, held by the data latch while CLK is high |
| CLK | metal3 | clock of the data latch |
| WGND | metal3 | foot rail of the write driver |
| ISO | metal3 | isolation of the sense amplifier, high isolates |
| SAE | metal3 | sense enable |
| SAO, SAOB | metal1 | sense amplifier outputs, SAO follows BL |
| Q | metal1 | read data |
| VPWR, VGND | metal2 | supplies |

colslice is 3.235 by 67.86 um (219.53 um2 by signoff's figure), of which the periphery takes 32.18 um in height.

## Write driver sizing

`mimsize writedriver` sizes the driver last, with the sized cell and the whole column around it. It runs copy A of the writetrip bench on the column's schematic and searches for the least driver width whose margin holds 240 mV plus a flat 10 mV guard band at the worst corner, then runs every corner at that width. The column matters, because the off precharge and isolation devices leak into BL against the driver at fs and 85 C. Sized on the cell and driver alone, the driver came out at 1.1 um, and the extracted column then gave only 236.6 mV at fs and 85 C.

| corner | 0 C (mV) | 27 C (mV) | 85 C (mV) |
|---|---|---|---|
| tt | 392.7 | 386.9 | 369.7 |
| ss | 362.8 | 357.9 | 344.1 |
| ff | 432.1 | 424.3 | 400.0 |
| sf | 519.5 | 510.3 | 488.1 |
| fs | 276.0 | 271.4 | 250.3 (worst) |

The table is the output of `taskset -c 0,1 bin/mimsize writedriver -vdd 1.2 -corners 'tt ss ff sf fs' -temp '0 27 85' -out /tmp/wd.tcl -work /tmp/wd_work` at commit 96891ac, which gives the committed driver of 1.4 um. `make` at commit 4e702a3 gave 250.9 mV at fs and 85 C. With the data latch in the column's netlist, `make` at commit 1b070b0 gives 250.4 mV there for 1.4 um. Note that the schematic margin moves by a few tenths of a mV with the order of the netlist's lines, which is about one step of the width grid. With the latch's instance ahead of the other leaves, 1.39 um gave 250.2 mV and became the answer, and with it last 1.39 um gives 249.9 mV. The latch is therefore written last in the netlists, which also keeps the devices of the other leaves in their places for fixed Monte Carlo seeds. With the driver halved to 0.7 um the worst margin falls to 195.8 mV at fs and 85 C, a step of 54.5 mV against the 10 mV guard band, so the fault `write_driver_halved` can be caught (DR-4). The halved driver is run at the worst corner only, and at every corner when it still passes there.

### Search from the hand width

At each corner the driver must carry the cell's write current with a drop across its two stacked `nfet_01v8_lvt` devices (L 0.5 um, both gates at VDD) no larger than the room between the cell's write trip point and the target:

    W_hand = I_write / I_stack(V_trip, V_target)

I_stack is the current per um from BL at V_trip to WGND at V_target, with the node between the devices solved from the alpha-power fits of `mimsize model`. V_trip and I_write come from the hand model of the cell, taken where Q, held high by its pull-up, reaches the switching point of the other half. The widest hand width marks the corner where the search runs. At fs and 85 C the cell's hand trip point is 304.5 mV and its hand write current 9.22 uA, and the stack carries 3.88 uA per um at a drop of 54.5 mV, so the hand width is 2.38 um.

The hand width is 1.7 times the answer, because the cell flips long before Q reaches the switching point. In a DC sweep of copy W at fs and 85 C (schematic at commit 14f5332), Q was still at 0.98 V and the cell drew 4.2 uA just before it flipped. The hand width also leaves out the leakage into BL (1.07 uA at fs and 85 C with BL at 0.31 V) and the body effect of the lower device. We therefore use the hand width only for the first run. Its margin gives the current that the column really draws, and the search starts from the width that carries this current with the target's drop. It probes 0.02 um to the side where the runs put the answer, doubling the step until two runs disagree, and bisects between them (`mim::search::least_passing_near`, shared with the other sizings).

| run at fs and 85 C | width (um) | margin (mV) | |
|---|---|---|---|
| hand width | 2.38 | 274.4 | pass |
| start | 1.38 | 249.2 | fail |
| probe | 1.40 | 250.3 | pass |
| bisection | 1.39 | 249.8 | fail |

Each search run prints a progress line with the width, the margin, pass or fail and the runs so far against the most that the sizing can take (139 with the Makefile's options).

### Cell spread

A guard band of three sigma of the cell's spread cannot be met (DR-11), so the driver keeps its flat 10 mV and `mimsize writedriver` holds the worst margin against the spread of the cell's own write trip point instead. At the worst corner of the sized driver it runs 40 mismatch samples of the cell's deck of `mimsize bitcell` (seeds 7 to 46, `-mc` and `-seed`) and reads copy W, whose bitline falls from VDD with BLB at VDD. The margin less six sigma must stay above 0 mV, or the command fails with both figures and writes no sizes. A sample in which the cell does not flip with its bitline at 0 V fails the command too, because that cell cannot be written.

| figure | fs, 85 C | fs, 0 C |
|---|---|---|
| nominal trip point (mV) | 310.6 | 302.6 |
| mean of 40 samples (mV) | 306.8 | 299.5 |
| sigma of 40 samples (mV) | 36.0 | 35.7 |
| worst margin of the sized driver (mV) | 250.3 | 276.0 |
| margin less six sigma (mV) | 34.1 | 61.8 |

The fs and 85 C column is the report of `make` at commit 5e8eda0, and the fs and 0 C column comes from `mim::writedriver::cell_trips` with the same seeds at the same commit. The 35.7 mV at fs and 0 C is the figure of the design review.

The test writedriver-12.3 holds the sampled sigma against Pelgrom's law. Each device's threshold is shifted by plus and minus 20 mV with a source in series with its gate, ngspice gives the change of the trip point, and each device's threshold sigma times that slope is added in quadrature. The threshold sigma is the kit's constant over sqrt(WL) (3.356 mV um for `nfet_01v8`, 5.856 mV um for `pfet_01v8`). Note that the kit's `nfet_01v8` model multiplies its whole threshold shift, mismatch included, by three length and width factors, which come to 3.23 at the access device (0.58 by 0.15 um) and 2.57 at the pull-down. We count these factors, because without them sqrt(WL) alone would give 10.7 mV, a third of the sampled figure.

| device | threshold sigma (mV) | slope (mV/mV) | term (mV) |
|---|---|---|---|
| access, Q side | 36.79 | -0.825 | 30.35 |
| pull-up, Q side | 16.50 | 0.275 | 4.53 |
| pull-down, Q side | 24.33 | 0.000 | 0.00 |
| access, QB side | 36.79 | -0.175 | 6.44 |
| pull-up, QB side | 16.50 | 0.000 | 0.00 |
| pull-down, QB side | 24.33 | 0.175 | 4.26 |

The estimate is 31.6 mV against 36.0 mV sampled at fs and 85 C, a ratio of 0.88, inside the test's bounds of 0.67 to 1.5. The access and pull-up devices alone give 31.4 mV.

### Run cost

| commit | ngspice runs | wall time on two cores (s) |
|---|---|---|
| 14f5332, every corner at the widest driver, then bisection over the whole range | 67 column runs | 174, 150 |
| 96891ac, search from the hand width, with the 40 cell samples | 19 column runs and 41 cell runs | 57, 62 |

Both were measured with the command above under `taskset -c 0,1` on the eight-core machine while it carried a load of 3 to 6 from other jobs. A column run takes 3 to 4.5 s on these cores and a cell run about 0.7 s, most of it ngspice start-up.

## Write trip margin after extraction

The writetrip bench stores a 1 in row 0, holds PCH_B and ISO high, SAE low and BLB at VDD through its port, raises WL0 and WEN with D and CLK low, so that the data latch passes D to the driver, and lets WGND fall from VDD to 0 in 2 us. The margin is the WGND level at which Q0 and QB0 cross. A second copy with its driver off and an ideal source on BL gives the cell's own trip point. The ramp replaces the DC sweep that we first used, because under the kit's HSPICE compatibility mode, which signoff sets, a DC sweep of the whole column fell back to gmin stepping at many points and sometimes landed in the written state. The ramp's lag lowers the figures by about 3 to 4 mV against a DC sweep (2.8 mV at tt and 27 C, measured against `mim::bitcell::check` in tests/writedriver.test).

| corner | margin 0 C (mV) | margin 85 C (mV) | cell trip 0 C (mV) | cell trip 85 C (mV) |
|---|---|---|---|---|
| tt | 390.98 | 368.64 | 408.49 | 409.98 |
| ss | 360.76 | 342.81 | 375.64 | 378.62 |
| ff | 430.34 | 398.58 | 450.96 | 449.39 |
| sf | 516.27 | 486.31 | 528.71 | 520.57 |
| fs | 274.81 | 249.15 (worst) | 299.24 | 307.32 |

These are the extracted figures of `signoff run signoff/colbuf16x12.toml -v` at commit b0d151c. The worst margin, 249.15 mV at fs and 85 C, meets the specification's 240 mV. The driver drops between 12 and 58 mV, most at fs and 85 C, where the off devices on BL leak most. With the driver halved, the same run's fault copy gives 195.1 mV there.

## Sense amplifier sizing and offset

`mimsize senseamp` sizes the NMOS pair so that 6 sigma of the offset fits in a 120 mV split, less a 2 mV guard on sigma, which gives a target of 18 mV. The sizing keeps the 120 mV of the first plan, so the least split of 150 mV that the replica now aims for is about 8.5 sigma. The PMOS pair follows at half the NMOS width and never under 0.42 um.

The hand figure uses Pelgrom's law with the kit's per-device constants (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`), sqrt(2) times that for a pair (DR-8). The input of this latch sits on its own output nodes, so its offset is the difference of the switching points of the two inverters. A threshold error moves a switching point by its device's share of gm_n + gm_p, so each pair's sigma is weighted by its share of the decision and the two weighted terms are added in quadrature. The shares are taken from one ngspice run of the latch without mismatch at the sizing corner (tt, 27 C), with BL 1 mV above BLB. The gm of both pairs are saved through the regeneration, and each gm is weighted by 1/(V(SAO) - V(SAOB)), because mismatch current counts for more while the differential is still small.

The PMOS pair is not off while the latch decides. The ISO and SAE edges first kick both nodes up to about 1.54 V, and the nodes then fall to about 0.65 V within 0.1 ns. The PMOS pair comes on during that fall, and gm_p is about a third of gm_n from about 0.14 ns after SAE starts to rise. By then the differential has grown about eightfold, so the PMOS pair's share of the decision is only 0.074 at the sized widths.

The sizing runs in two stages:

- The NMOS pair width is bisected on the hand figure, without ngspice. The share is then taken again at the width found, and the bisection is repeated until the width stays put, with three latch runs at most.
- 40 mismatch samples (seeds 7 to 46) are run at the hand width, and the width is bisected on the 0.01 um grid within 0.02 um of it. The bracket is doubled only when the samples put the answer outside it. A 40-sample sigma is known to about 11%, so a wider search near the hand width would not be worth its runs. The tool says so when it widens the bracket or stops before the bracket is closed.

| sizes | NMOS pair (um) | PMOS pair (um) | PMOS share | hand, NMOS pair (mV) | hand, PMOS pair (mV) | hand sigma (mV) | 40-sample sigma (mV) | mean (mV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|
| hand start | 2.0 | 1.0 | 0.082 | 9.22 | 26.03 | 8.73 | 8.74 | 1.61 | 88.7 |
| hand width | 0.47 | 0.42 | 0.075 | 19.02 | 40.17 | 17.86 | 18.12 | 3.31 | 129.2 |
| sized | 0.48 | 0.42 | 0.074 | 18.82 | 40.17 | 17.69 | 17.87 | 3.28 | 128.6 |

The hand width and sized rows are the report of `taskset -c 0,1 bin/mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7 -out /tmp/sa.tcl -work /tmp/sa_work` at commit 09b3ccd, which wrote the same sizes as the committed ones. The hand start row was computed at the same commit by `mim::senseamp::share`, `hand_sigma` and `offsets` on the start sizes, which is what test senseamp-6.1 runs. The hand figure over the samples is 0.999 for the start sizes and 0.99 for the sized pair, so senseamp-6.1 passes and is no longer a known miss. With the PMOS pair at full weight, the hand figure of the start sizes was 3.16 times the samples.

The sized pair meets the target by 0.13 mV and 0.47 um misses it by 0.12 mV. Both margins are far inside the uncertainty of a 40-sample sigma.

| sizing | ngspice runs | wall time (s) | run |
|---|---|---|---|
| Monte Carlo from the hand start, bisected over 0.42 to 2.0 um | 320 | 392 on one core | run G of the Run budget note, section Simulation cost |
| Monte Carlo only near the hand width | 124 | 66 on two cores | the command above at commit 09b3ccd, on the eight-core machine shared with other jobs |

The 124 runs are three latch runs for the hand width, 40 samples at each of 0.47, 0.49 and 0.48 um, and one latch run for the share of the sized pair. `mimsize senseamp` prints one progress line for every hand and Monte Carlo step, with the width, its sigma, pass or fail and the runs done out of at most 285.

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

Note that the 40-sample mean on the extracted colslice sits about 2.5 mV above its offset without mismatch (2.66 mV on the first routing, 2.40 mV on the balanced pair), while on the schematic the two agree within 0.3 mV. The shift stays when every coupling of SAO and SAOB except their mutual one is removed from the first routing's netlist (-0.29 mV without mismatch, 2.24 mV over the 40 samples). It depends instead on the order of the devices in the netlist, which decides how the fixed seeds fall on them: the balanced pair's netlist with its device lines reversed gives a mean of -2.29 mV against 0.94 mV. The standard error of a 40-sample mean is 2.8 mV, so the 3 mV limit on the extracted mean is about one standard error, and a change of the extraction's device order can move the mean by that much with the wiring unchanged.

The data latch's metal4 route crosses the leaves of both outputs. Over the VGND track its coupling to SAO and SAOB is 0.062 and 0.081 fF, and the totals of the two nets stay equal (4.348 and 4.349 fF, against 4.281 and 4.279 fF without the latch). Without mismatch the offset on the extracted column moved from -1.51 to -1.45 mV, by the saoffset deck with 22 bisection steps on the netlists of commits 7f6a1de and 1b070b0. The same route in the middle of the column, 0.5 um further right, gave +0.7 mV, because there it couples more to SAOB.

The 40 samples of `signoff run signoff/colbuf16x12.toml -v -j 2` at commit 1b070b0 give a sigma of 20.85 mV and a mean of -7.35 mV, against 17.71 and 0.94 mV from `signoff sim signoff/colbuf16x12.toml saoffset --corner tt --samples 40 -j 2` at commit 7f6a1de. The latch's devices change the order of the extracted netlist, so the fixed seeds fall on other devices. We ran the sample decks of that signoff run in ngspice with signoff's start-up file, on other netlists and seeds:

| netlist | seeds | sigma (mV) | mean (mV) |
|---|---|---|---|
| 7f6a1de | 1 to 40 | 17.71 | 0.94 |
| 7f6a1de | 41 to 120 | 19.27 | -2.87 |
| 7f6a1de | 1 to 120 | 18.77 | -1.60 |
| 1b070b0 | 1 to 40 | 20.85 | -7.35 |
| 1b070b0 | 41 to 120 | 18.33 | -3.16 |
| 1b070b0 | 1 to 120 | 19.22 | -4.56 |
| 1b070b0, device lines reversed | 1 to 40 | 17.65 | 2.39 |

Over 120 seeds the means differ by 2.96 mV, which is 1.2 standard errors, and the sigmas by 2%. The latch therefore leaves the offset where it was, and the 40-sample figures move with the device order, as noted above.

Against the least split of 150 mV that the replica aims for, the figures of commit 1b070b0 give 7.35 + 6 x 20.85 = 132.5 mV, which leaves 17.5 mV in the goal split_over_offset_budget (0.94 + 6 x 17.71 = 107.2 mV at commit 7f6a1de). The pattern bench will measure the real split.
