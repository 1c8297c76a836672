# Control block

## Design

The control block turns the clock and the latched inputs into the timed lines of one access. The six input latches below it (datalatch leaves, transparent while CLK is low) hand it CSL, WEL and AL0 to AL3. Its gate list is leaf/control.tcl, and every width comes from sizes/control.tcl.

The buffered clock LCLK, the latched CS and the end latch's complement end_b make the pulse p_b (active low). WLEN, RWL and PCH_B follow the pulse, and WEN is the pulse ANDed with WEL. DONE from the replica sets the end latch on a read, or on a write after the write delay, and the latch clears while LCLK is low. SAE is DONE ANDed with the latched read, and ISO is SAE OR WEL, so a write never reaches the sense amplifiers (DR-1).

| gate | type | flavour | role |
|---|---|---|---|
| ck1, ck2 | inverters | lvt | clock buffer, ck2 drives LCLK to the control block and to all 18 data latches |
| ia0 to ia3 | inverters | std | complements of the latched address |
| pa0 to pa3, pb0 to pb3 | NOR2 | std | 2-to-4 predecoders, PA from A1 A0 and PB from A3 A2 |
| pg | NAND3 | lvt | the pulse p_b from LCLK, CSL and end_b |
| wlen, rwl | inverters | lvt | word line enable and replica word line |
| pd1, pd2 | inverters | std, L restore_l | restore delay of the precharge |
| pch | NAND2 | lvt | PCH_B, high from the pulse start until the restore delay after its end |
| pi, wenn, wen | inverter, NAND2, inverter | std | WEN, the pulse ANDed with WEL |
| rd | inverter | std | rd_l, the latched read |
| saen, sae | NAND2, inverter | lvt | SAE, DONE ANDed with rd_l |
| iso | NAND2 | lvt | ISO, SAE OR WEL |
| wd1, wd2 | inverters | std, L write_delay_l | write delay, DONE to done_d |
| fin | AOI22 | lvt | sets the end latch from DONE on a read or done_d on a write |
| el1, el2 | NAND2 | lvt | end latch, cleared by LCLK low |

## Sizing

`mimsize control` sizes every driver of a line that crosses the twelve columns or the sixteen rows from its counted load, at a stage effort of 4, and then each pre-driver from the sized inputs of its own loads. The load is the gate capacitance of every device on the line, taken from the leaf schematics of the committed sizes with the replica's gate model (8.3 fF/um2 over the channel and 0.4 fF/um of width), plus the wiring of the extracted colslice (once per column) and rowslice. The wiring inside the control block and between the input latches is not drawn yet and is not counted.

Each gate is given balanced widths for its type, with the pmos scaled by the nmos-to-pmos drive ratio of the alpha-power fits at ss and 85 C (1.94 for lvt at L 0.35, 2.50 for std at L 0.15). The widths are then made whole copies of the gate as the layout folds it (nmos fingers up to 1.0 um, pmos up to 2.0 um), with no finger under 0.42 um. The predecoder NOR2 gates share one pair of keys and are sized for the line with the greatest load. saen is timed on its falling output only, because only DONE rising is on the read edge, so its pmos fingers are the narrowest and DONE carries less load.

| driver | drives | counted load (fF) | nmos, pmos (um) |
|---|---|---|---|
| ck2 | LCLK: 18 data latch clocks, pg and el2, 12 column wires | 122.1 | 3.12, 6.08 |
| ck1 | clk_b | 30.4 | 0.78, 1.52 |
| pa0 (all eight) | PA0: 4 decoder A inputs, rowslice wire | 35.6 | 1.68, 7.72 |
| wlen | WLEN: 16 decoder enables, rowslice wire | 96.4 | 2.49, 4.83 |
| rwl | RWL: 2 replica cells, rowslice wire | 6.3 | 0.42, 0.42 |
| pch | PCH_B: 12 precharges, the replica precharge, wires | 138.6 | 7.12, 6.96 |
| pd2 | pd_b: the pch input | 46.5 | 0.73, 1.83 |
| pi | p: the wenn input | 13.6 | 0.59, 1.48 |
| wenn | wen_b: the wen input | 42.4 | 3.68, 4.6 |
| wen | WEN: 12 write drivers, wires | 169.3 | 7.4, 18.4 |
| rd | rd_l: saen, iso and fin inputs | 48.8 | 2.13, 5.28 |
| saen | sae_b: sae and iso inputs | 55.4 | 2.85, 1.26 |
| sae | SAE: 12 sense amplifier tails, wires | 91.8 | 2.37, 4.59 |
| iso | ISO: 24 isolation gates, wires | 96.8 | 4.95, 4.85 |
| pg | p_b: wlen, rwl, pd1, pch and pi inputs | 80.7 | 6.23, 4.06 |
| el2 | end_b: pg and el1 inputs | 38.3 | 1.96, 1.92 |
| el1 | end: the el2 input | 12.8 | 0.66, 0.64 |
| fin | fin_b: the el1 input | 4.3 | 0.42, 0.43 |

The widths are those of the committed sizes/control.tcl, written by `bin/mimsize control -vdd 1.2 -corner ss -temp 85` at commit a590b6a, whose comment lines give each count in parts. The restore delay length (0.5 um) and the lvt length (0.35 um) are hand values. The gate list had pi, pd2, rd, el1 and el2 at the narrowest width. Each of them drives a sized gate, so they now read their widths from keys of their own (pi_n, restore_n, read_n, latch_n, end_n and their pmos). At the narrowest width pd2 took more than 4 ns to swing the pch input at tt, so the precharge was still off in the next cycle, DONE stayed high, SAE fired in the low phase and the next pulse never started. The logic of the gate list is unchanged.

The gates add up to about 340 um of device width in the control block, of which the eight predecoders take 150 um. This is far more than the hand sizes, and the control leaf's planned 19.41 by 25.65 um may not hold it.

tests/control.test holds the WLEN count against a hand count (16 enables of nand_n_w + nand_p_w at L 0.35 plus the rowslice wire) and the hand delay of the WLEN driver against ngspice. A step of the pmos current of the fit into the counted load and the driver's own drains gives 0.253 ns at ss and 85 C, against 0.328 ns from p_b falling to WLEN rising in the write deck, a ratio of 0.77. The test accepts 0.67 to 1.5, which catches a factor of 2.

## Write delay

The write delay is the chain wd1 to wd2 (an even count, so done_d follows DONE) of std inverters at 0.42 um and length write_delay_l. `mimsize control` runs a write of 1 into row 0 of one column at ss and 85 C on a slice deck: the control block, rowslice and one colslice at schematic level, the leaves of the other eleven columns on the shared lines, and the extracted wiring of both slices as capacitors. CLK stays high, so that only the chain ends the pulse. The cell has regenerated when Q0 is above 90 % and QB0 below 10 % of VDD. The margin is the time from then to the selected word line falling through 50 %, and it must be at least 100 ps. The length is bisected on a 0.05 um grid from 0.15 to 1.0 um, and the stage count moves by two when the ends of that range miss or both pass.

| figure | ss, 85 C |
|---|---|
| word line at 50 % after CLK | 1.776 ns |
| cell regenerated after CLK | 2.624 ns |
| word line falls after CLK, with 2 stages at 0.15 um | 4.331 ns |
| margin | 1706.8 ps |

The least chain, two stages at 0.15 um, already leaves 1.7 ns, so it was chosen. The margin does not come from the chain. The end path after DONE (fin, the end latch, pg, wlen, the decoder and the word line driver) takes about 2.1 ns at ss and 85 C, and the cell regenerates 0.85 ns after the word line rises, most of it spent charging the floating high bitline through the cell's pull-up. Note that the word line then falls 4.3 ns after CLK, after CLK has fallen (3.846 ns at 130 MHz). The first run below shows the same on reads at ss and 85 C, where the word line is high for 2.35 ns. A faster end path would shorten the read pulse, which DR-10 asks for. The chain would then need its length again.

The sizing takes 47 s on two cores (three ngspice runs of the write deck and one operating point).

## Leakage

The standby leakage of the control block alone, from an operating point of its schematic at fs and 85 C with CLK low and DONE low, is 24.08 uA with every input low and 18.43 uA with CSL, WEL and AL0 to AL3 high (`bin/mimsize control -vdd 1.2 -corner ss -temp 85`, commit a590b6a, which runs this deck and prints both). Nearly all of it is lvt pmos that rests off at about 0.58 uA per um: ck2 (6.08 um), wlen (4.83 um), pch (13.9 um), sae (4.59 um) and iso (9.7 um). With WEL high ISO rests high, so the iso pmos are on. This alone is about the stretch bound of 25 uA for the whole macro (DR-9, DR-14). PCH_B and ISO are not on the read edge in the way the word line is, so their pull-ups are the first candidates for L = 0.5 um or standard Vt, which would need the gate list to allow it.

## Replica with the control block's gates

The replica sizing deck now takes SAE and ISO from the control block's own saen, sae and iso gates of sizes/control.tcl, and also carries fin and wd1, so that DONE sees its full load. SAE and ISO are separate lines, each with the wiring of eleven more columns. Before, one stand-in NAND2 and inverter drove SAE and ISO together.

| point | split before (mV) | split after (mV) | DONE after (ns) | SAE after (ns) |
|---|---|---|---|---|
| tt 0 | 199.5 | 199.6 | 0.299 | 0.698 |
| tt 85 | 215.9 | 214.4 | 0.304 | 0.757 |
| ss 0 | 168.4 | 174.8 | 0.383 | 0.856 |
| ss 85 | 196.9 | 200.9 | 0.382 | 0.905 |
| ff 0 | 234.7 | 228.5 | 0.235 | 0.581 |
| ff 85 | 232.0 | 225.4 | 0.244 | 0.643 |
| sf 0 | 163.1 | 170.0 | 0.280 | 0.715 |
| sf 85 | 223.1 | 231.1 | 0.286 | 0.764 |
| fs 0 | 199.5 | 210.3 | 0.349 | 0.760 |
| fs 85 | 168.0 | 176.5 | 0.344 | 0.813 |

The before column is `bin/mimsize replica -vdd 1.2 -corners 'tt ss ff sf fs' -temp '0 85' -split '150 250'` on commit 9c10606 (k = 2, detector 0.42 by 0.92 um). The after column is the same command on commit d9ec13c, started from k = 2 and a 0.42 by 1.68 um detector, which it keeps (170.0 to 231.1 mV, 20 mV inside the floor and 19 mV under the ceiling). DONE carries 18 fF now against 12 fF with the stand-in, so it rises later and spreads more over the corners.

- From the committed 0.92 um detector the same command walked from a hand k of 8 down to k = 4 and wrote k = 4 with a 1.0 um detector, 125.1 to 237.8 mV, without a fit.
- With `-k 2` it found the 1.68 um detector. The committed sizes are the default command's own output from that start, and make rebuilds them unchanged.
- No detector of 1.0 um or less fits at k = 2, 3 or 4 (k = 3 with 0.92 um gives 176.4 to 297.5 mV).
- replicabot grows with a detector pmos wider than its 1.0 um precharge device, so rowslice is now 16.335 by 38.805 um, 0.68 um taller than the floorplan's 38.125 um. lef/rowslice.lef is rebuilt to match.

## Power-up and idle cycles

Two slice decks at ss and 85 C, tests control-9.1 and control-9.2, each about 20 s:

- A whole 130 MHz cycle with CS low raises no line. The highest of WLEN, RWL, WEN, SAE, PCH_B and the 16 word lines is 0.56 mV (RWL).
- With CLK high and CSL high from the start and the end latch cleared by .ic (RBL starts precharged), WLEN starts at 1.2 V. DONE rises 0.21 ns in, WLEN falls at 2.05 ns and word line 0 at 2.89 ns, 0.95 ns before CLK falls.

## First transistor-level run

`mim::control::first_run` writes the deck from the macro's schematic and a list of operations, runs it at each corner and reads the figures back. The schematic used here is a scratch assembly of build/colslice/colslice.spice, build/rowslice/rowslice.spice, build/leaf/datalatch.spice and the control block's schematic, by the shared net contract, because `mimtile macro` is not built yet. The run is schematic level, CLK at 130 MHz with 100 ps edges and 50 % duty, 10 fF on each Q, inputs changing at the falling edge, `.option klu`, and only the measured nodes saved. The output latches start with Q = 000 and every written cell with the opposite of its data, both by .ic.

The cycles are idle, idle, write word 3 = A5C, write word 12 = 5A3, read word 3, read word 12. Q is sampled 0.1 ns before every rising edge, and a written cell has flipped when both storage nodes are within 10 % of their rails at the end of its cycle.

| figure | tt, 27 C | ss, 85 C |
|---|---|---|
| Q words against the plan | all right | all right |
| clock to Q, worst (Q2, read of word 3) | 2.041 ns | 2.571 ns |
| word line above 50 %, write of word 3 / 12 | 1.874 / 1.872 ns | 2.420 / 2.417 ns |
| word line above 50 %, read of word 3 / 12 | 1.782 / 1.781 ns | 2.345 / 2.346 ns |
| SAE at 50 % after CLK | 1.443 ns | 1.811 ns |
| least split at SAE, read of word 3 / 12 | 977.6 / 969.1 mV | 951.6 / 946.3 mV |
| written cells | all flipped, within 0.1 mV of the rails | all flipped |
| idle cycles, highest word line | 0.0 mV | 0.1 mV |

Both corners ran as one call with two ngspice jobs on two cores in 63 s (commit a590b6a).

The split at SAE is four to five times the 150 to 250 mV that the replica aims for, because a schematic has no wiring. A bitline there carries about 10 fF of junctions against 22 fF with its extracted wire, so it falls twice as fast while the detector and SAE path keep their delay. We ran the tt deck once more with the extracted wiring of both slices added as capacitors on the macro's nets and on the replica bitline (by its hierarchical name). The data were right, clock to Q was 2.471 ns, and the least split was 393.4 mV, still well above the replica deck's 214 mV at tt. In the macro RWL is driven by the narrowest inverter and WLEN by a large one, while the replica deck raises both from ideal sources, so the replica's lead is smaller in the macro. The replica deck should take RWL and WLEN from the control block's own drivers, as it now does for SAE. The pattern bench on the extracted macro will give the figure that counts.
