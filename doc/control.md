# Control block

## Design

The control block turns the clock and the latched inputs into the timed lines of one access. The six input latches below it (datalatch leaves, transparent while CLK is low) hand it CSL, WEL and AL0 to AL3. Its gate list is leaf/control.tcl, and every width comes from sizes/control.tcl.

The buffered clock LCLK, the latched CS and the end latch's complement end_b make the pulse p_b (active low). WLEN, RWL and PCH_B follow the pulse, and WEN is the pulse ANDed with WEL. DONE from the replica sets the end latch on a read, or on a write after the write delay, and the latch clears while LCLK is low. SAE is DONE ANDed with the latched read and the pulse, and ISO is SAE OR WEL, so a write never reaches the sense amplifiers (DR-1). SAE waits for the pulse because a pulse that ends late leaves DONE high into the low phase, where WEL may already have turned to a read (First transistor-level run, below).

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
| saen, sae | NAND3, inverter | lvt | SAE, DONE ANDed with rd_l and p |
| iso | NAND2 | lvt | ISO, SAE OR WEL |
| wd1, wd2 | inverters | std, L write_delay_l | write delay, DONE to done_d |
| fin | AOI22 | lvt | sets the end latch from DONE on a read or done_d on a write |
| el1, el2 | NAND2 | lvt | end latch, cleared by LCLK low |

## Sizing

`mimsize control` sizes every driver of a line that crosses the twelve columns or the sixteen rows from its counted load, and then each pre-driver from the sized inputs of its own loads. The load is the gate capacitance of every device on the line, taken from the leaf schematics of the committed sizes with the replica's gate model (8.3 fF/um2 over the channel and 0.4 fF/um of width), plus the wiring of the extracted colslice (once per column) and rowslice. The wiring inside the control block and between the input latches is not drawn yet and is not counted.

Each edge of a driver has its own stage effort. The nmos are sized from the effort of the falling output and the pmos from that of the rising output, each scaled by the nmos-to-pmos drive ratio of the alpha-power fits at ss and 85 C (1.94 for lvt at L 0.35, 2.50 for std at L 0.15). An edge that is not timed is left at the narrowest devices. The widths are then made whole copies of the gate as the layout folds it (nmos fingers up to 1.0 um, pmos up to 2.0 um), with no finger under 0.42 um, so a gate skewed toward a wide nmos still carries 0.42 um of pmos in every copy. The predecoder NOR2 gates share one pair of keys and are sized for the line with the greatest load.

Only the edges that carry a read from CLK to SAE keep the effort of 4. The others take the largest effort that their own timing allows:

| class | option | effort | edges | reason |
|---|---|---|---|---|
| read | -effort | 4 | ck1, ck2, pg falling, WLEN and RWL rising, PCH_B rising (release), sae_b falling, SAE and ISO rising | the read time |
| end | -effort_end | 2.5 | fin_b falling, end rising, end_b falling, p_b rising, WLEN falling | ends the pulse, so the word line falls before CLK |
| write | -effort_write | 5 | pi, wenn and wen, both edges | WEN must be up before the word line rises |
| restore | -effort_restore | 12 | PCH_B, SAE and ISO falling | restore after the word line has fallen, with the rest of the cycle |
| delay | -effort | 4 | pd2, both edges | pd2 at L restore_l sets the restore delay, and narrower it holds precharge off into the next cycle |
| setup | -effort_setup | 16 | the predecoders and rd, both edges | settle while CLK is low, in the setup time |
| none | | narrowest | saen, el2 and fin rising, el1 falling | not timed |

The end class is lower than 4 because the pulse end is a chain of five control stages and the decoder, which at effort 4 kept the word line on past CLK's fall (below). Its untimed sides are at the narrowest, so each gate on that chain is skewed toward the edge that ends the pulse.

| driver | drives | counted load (fF) | nmos, pmos (um) | before (um) |
|---|---|---|---|---|
| ck2 | LCLK: 18 data latch clocks, pg and el2, 12 column wires | 128.9 | 3.32, 6.44 | 3.12, 6.08 |
| ck1 | clk_b | 32.3 | 0.83, 1.61 | 0.78, 1.52 |
| pa0 (all eight) | PA0: 4 decoder A inputs, rowslice wire | 35.5 | 0.42, 1.93 | 1.68, 7.72 |
| wlen | WLEN: 16 decoder enables, rowslice wire | 96.3 | 3.96, 4.8 | 2.49, 4.83 |
| rwl | RWL: 2 replica cells, rowslice wire | 6.2 | 0.42, 0.42 | 0.42, 0.42 |
| pch | PCH_B: 12 precharges, the replica precharge, wires | 138.6 | 2.36, 6.92 | 7.12, 6.96 |
| pd2 | pd_b: the pch input | 30.7 | 0.48, 1.2 | 0.73, 1.83 |
| pi | p: the wenn and saen inputs | 24.7 | 0.86, 2.14 | 0.59, 1.48 |
| wenn | wen_b: the wen input | 34.0 | 2.37, 2.94 | 3.68, 4.6 |
| wen | WEN: 12 write drivers, wires | 169.3 | 5.92, 14.72 | 7.4, 18.4 |
| rd | rd_l: saen, iso and fin inputs | 40.4 | 0.44, 1.1 | 2.13, 5.28 |
| saen | sae_b: sae and iso inputs | 40.8 | 3.16, 1.68 | 2.85, 1.26 |
| sae | SAE: 12 sense amplifier tails, wires | 91.8 | 1.26, 4.59 | 2.37, 4.59 |
| iso | ISO: 24 isolation gates, wires | 96.8 | 1.65, 4.83 | 4.95, 4.85 |
| pg | p_b: wlen, rwl, pd1, pch and pi inputs | 71.2 | 5.46, 5.7 | 6.23, 4.06 |
| el2 | end_b: pg and el1 inputs | 42.8 | 3.52, 1.68 | 1.96, 1.92 |
| el1 | end: the el2 input | 17.2 | 0.42, 1.37 | 0.66, 0.64 |
| fin | fin_b: the el1 input | 5.9 | 0.49, 0.42 | 0.42, 0.43 |

The widths are those of the committed sizes/control.tcl, written by `bin/mimsize control -vdd 1.2 -corner ss -temp 85` at commit 3337de4, after saen became a NAND3 with the pulse (commit 0424135). The command reads the committed sizes for the loads, so it was run until its output no longer changed (two runs), and make rebuilds that file unchanged. The file's comment lines give each count in parts and each edge's effort and reason. The before column is commit a590b6a, where every edge was sized at effort 4. The restore delay length (0.5 um) and the lvt length (0.35 um) are hand values, and the logic of the gate list is unchanged.

The gates now add up to 205.8 um of device width, against 337.9 um at effort 4 on every edge, and the lvt gates to 124.8 um against 127.2 um. The eight predecoders went from 150 um to 38 um.

tests/control.test holds the effort class of every edge and the default effort of each class, the WLEN count against a hand count (16 enables of nand_n_w + nand_p_w at L 0.35 plus the rowslice wire) and the hand delay of the WLEN driver against ngspice. A step of the pmos current of the fit into the counted load and the driver's own drains is checked against p_b falling to WLEN rising in the write deck, within a factor of 1.5 either way, which catches a factor of 2.

## Layout

The control leaf is drawn from the gate list at build time by the gate-row generator (tcl/mim/gates.tcl) and the router (tcl/mim/route.tcl), so a resized driver needs no hand edit. Each gate has its nmos strip along VGND, its pmos strip along VPWR and one vertical poly for each input, in the type's Euler order, and a gate wider than the fingers allow (1.0 um of nmos, 2.0 um of pmos) is drawn as whole copies. Five rows, mirrored to share their rails, take the gates in a fixed order, and the leaf is the least width (on a 0.1 um step, at least the 19.41 um of the input latches) whose rows hold them. Every net gets a metal3 track with metal2 stubs to its pins, or a track for each row and a metal4 trunk that joins them. Well and substrate taps stand at both ends of every rail and at most 20 um apart. The pins keep their places from the leaf's right edge, where the input latches, rowslice and column 0 stand.

With the committed sizes the leaf is 29.51 by 25.65 um (756.93 um2, `control.area_um2` in signoff) and passes drc, lvs and pex on its own and in the macro (Macro floorplan). A router that starts with the nets in their list order needs 30 orders of the nets (516 s in tclsh) before every net finds a way, so leaf/control.tcl keeps the order that search found (`route_first`), and the router takes those nets first and routes in one pass (18 s). Other sizes still route, after the longer search.

## Pulse end

The word line is ended by DONE through fin, the end latch (el1 and el2), the pulse gate pg, wlen, and the last decoder stage and word line driver in rowslice. We timed that chain on the slice deck at ss and 85 C with a read (CLK rising at 0 ns, falling at 3.846 ns), with the 50 % crossing of each node:

| node, edge | effort 4 (ns) | now (ns) |
|---|---|---|
| DONE rising | 1.632 | 1.612 |
| fin_b falling | 2.035 | 1.970 |
| end rising | 2.373 | 2.203 |
| end_b falling | 2.708 | 2.430 |
| p_b rising | 3.164 | 2.734 |
| WLEN falling | 3.544 | 2.973 |
| word line 0 falling | 4.389 | 3.775 |

At effort 4 every control stage took 0.34 to 0.46 ns, with 10 to 90 % edges of 0.4 to 0.6 ns, and p_b was the slowest because pch's nmos (7.1 um, sized for the restore edge at effort 4) loaded it with 46 fF of its 81 fF. With pch's nmos at the restore effort and the chain skewed at effort 2.5, DONE to WLEN falling went from 1.91 to 1.36 ns. The last stage, WLEN falling to the word line falling, stays at 0.80 ns. It is the decoder NAND3's pmos on EN (nand_p_w, 0.42 um in the replica's sizes) raising the word line driver's input, and a trial with 1.26 um cut it to 0.53 ns while slowing the word line's rise by 0.17 ns. That choice belongs to the replica sizing.

On a write the chain runs from done_d instead, through the two-stage write delay, and ends 0.06 ns later. tests/control.test holds DONE to the word line falling on the write deck under 2.4 ns (2.73 ns at effort 4).

## Write delay

The write delay is the chain wd1 to wd2 (an even count, so done_d follows DONE) of std inverters at 0.42 um and length write_delay_l. `mimsize control` runs a write of 1 into row 0 of one column at ss and 85 C on a slice deck: the control block, rowslice and one colslice at schematic level, the leaves of the other eleven columns on the shared lines, and the extracted wiring of both slices as capacitors. CLK stays high, so that only the chain ends the pulse. The cell has regenerated when Q0 is above 90 % and QB0 below 10 % of VDD. The margin is the time from then to the selected word line falling through 50 %, and it must be at least 100 ps. The length is bisected on a 0.05 um grid from 0.15 to 1.0 um, and the stage count moves by two when the ends of that range miss or both pass.

| figure | ss, 85 C, effort 4 | ss, 85 C, now |
|---|---|---|
| word line at 50 % after CLK | 1.776 ns | 1.785 ns |
| cell regenerated after CLK | 2.624 ns | 2.700 ns |
| word line falls after CLK, with 2 stages at 0.15 um | 4.331 ns | 3.835 ns |
| margin | 1706.8 ps | 1135.8 ps |

The least chain, two stages at 0.15 um, still leaves 1.14 ns, so the search chose it again and the margin does not come from the chain. The cell regenerates 0.9 ns after the word line rises, and the pulse end after DONE is still 2.2 ns. The chain will bind only when the end path is about 1 ns shorter.

WEN rises through 50 % 0.23 ns before the word line on the same deck (1.559 against 1.785 ns after CLK), against 0.32 ns at effort 4. An effort of 8 on the WEN path left only 0.11 ns, so the write class was set to 5.

The sizing takes 43 s on two cores (three ngspice runs of the write deck and one operating point).

## Leakage

The standby leakage of the control block alone, from an operating point of its schematic at fs and 85 C with CLK low and DONE low, is printed by `bin/mimsize control` with the sizes. It came down from 24.08 to 21.52 uA with every input low, and from 18.43 to 16.80 uA with CSL, WEL and AL0 to AL3 high (commits a590b6a and 3337de4). Nearly all of it is lvt pmos that rests off at about 0.58 uA per um: ck2 (6.36 um), wlen (4.8 um), pch (13.8 um), sae (4.59 um), iso (9.7 um) and el1 (2.6 um). These are the read edge's pull-ups, kept at effort 4, and el1, whose pmos ends the pulse. The drop comes from the smaller pre-drivers and rd, since the off-edge devices that were shrunk are mostly nmos that rest on. PCH_B's release has about 0.5 ns of slack to the word line's rise at ss and 85 C, so its pmos are the next candidates for a larger effort, L = 0.5 um or standard Vt (DR-9, DR-14). The last two need the gate list to allow them.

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
- replicabot folds the detector pmos into two fingers of 0.84 um, so rowslice keeps its 16.335 by 38.125 um (Row side, section Timing replica). With saen a NAND3 the same command keeps k = 2 and the 0.42 by 1.68 um detector, 168.2 to 219.8 mV (commit 0424135).

## Power-up and idle cycles

Two slice decks at ss and 85 C, tests control-9.1 and control-9.2, each about 20 s:

- A whole 130 MHz cycle with CS low raises no line. The highest of WLEN, RWL, WEN, SAE, PCH_B and the 16 word lines is 0.56 mV (RWL).
- With CLK high and CSL high from the start and the end latch cleared by .ic (RBL starts precharged), WLEN starts at 1.2 V. DONE rises 0.21 ns in, WLEN falls at 2.05 ns and word line 0 at 2.89 ns, 0.95 ns before CLK falls.

## First transistor-level run

`mim::control::first_run` writes the deck from the macro's schematic and a list of operations, runs it at each corner and reads the figures back. The run is schematic level, CLK at 130 MHz with 100 ps edges and 50 % duty, 10 fF on each Q, inputs changing at the falling edge, `.option klu`, and only the measured nodes saved. The output latches start with Q = 000 and every written cell with the opposite of its data, both by .ic. With the option `wiring` (the extracted colslice and rowslice netlists) it adds the extracted wiring of both slices as capacitors on the macro's nets and on the replica bitline inside rowslice.

The cycles are idle, idle, write word 3 = A5C, write word 12 = 5A3, read word 3, read word 12. Q is sampled 0.1 ns before every rising edge, and a written cell has flipped when both storage nodes are within 10 % of their rails at the end of its cycle.

The schematic is build/colbuf16x12/colbuf16x12.spice, which `mim::tile::macro_schematic` writes for `mimtile macro` from build/leaf/datalatch.spice, the control block's schematic, build/rowslice/rowslice.spice and build/colslice/colslice.spice. Every node that the deck probes (clk, sae, wl0 to wl15, bl_N and blb_N, the storage nodes inside each colslice, and the output latch's driver) is in it. The runs below were made at commit 0424135 with

    mim::control::first_run build/colbuf16x12/colbuf16x12.spice \
        {idle idle {write 3 0xA5C} {write 12 0x5A3} {read 3} {read 12}} \
        points {{tt 27} {ss 85}} jobs 2

and the wired columns with `wiring {build/extracted/colslice.spice build/extracted/rowslice.spice}` added.

| figure | tt, 27 C | ss, 85 C | tt, 27 C, wired | ss, 85 C, wired |
|---|---|---|---|---|
| Q words against the plan | all right | all right | all right | all right |
| clock to Q, worst | 2.127 ns | 2.666 ns | 2.549 ns | 3.221 ns |
| word line above 50 %, write of word 3 / 12 | 1.592 / 1.593 ns | 1.992 / 1.994 ns | 1.763 / 1.764 ns | 2.289 / 2.293 ns |
| word line above 50 %, read of word 3 / 12 | 1.515 / 1.514 ns | 1.959 / 1.963 ns | 1.705 / 1.709 ns | 2.239 / 2.245 ns |
| word line falls after CLK, write / read | 2.73 / 2.65 ns | 3.41 / 3.37 ns | 3.21 / 3.15 ns | 4.09 / 4.03 ns |
| SAE at 50 % after CLK | 1.549 ns | 1.946 ns | 1.906 ns | 2.410 ns |
| least split at SAE, read of word 3 / 12 | 1210.4 / 1208.8 mV | 1203.9 / 1206.3 mV | 527.0 / 525.6 mV | 543.3 / 549.1 mV |
| written cells | all flipped | all flipped | all flipped | all flipped |
| idle cycles, highest word line | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV |

Each pair of corners ran as one call with two ngspice jobs on two cores in about 31 s.

- Before saen took the pulse as its third input (commit d79f501), the wired ss run showed SAE rising in the low phase before the read of word 3, 1.34 ns ahead of CLK. WEL returns low at CLK's fall while DONE is still high from the late write, so DONE ANDed with rd_l fired until precharge had restored the replica bitline. The data were still right, because the real SAE of the read came after it. With the pulse in saen, SAE rises once on each read and never in a write's cycle. It costs 0.06 ns of SAE at ss 85 C wired (2.346 ns before).
- Without wiring the word line falls before CLK at ss and 85 C, by 0.47 ns on a read. With the extracted wiring it falls 0.19 ns after CLK on a read and 0.25 ns after it on a write, so the pulse end is not yet fixed where it counts. The access then overlaps the low phase, where the input latches are open. Every written cell had flipped.
- The wired clock to Q at ss and 85 C is 3.221 ns against the specification's 3.5 ns, on lumped wiring. The pattern bench on the extracted macro will give the figure that counts.
- The split at SAE is about 2.5 times the replica's window with the wiring added (527 mV at tt), and SAE comes 0.62 ns after the word line's 50 % point at ss and 85 C against 0.43 ns in the replica deck. The replica deck raises PCH_B, WLEN and RWL from ideal sources at one instant. In the macro they come from pch, wlen and rwl, and PCH_B, the heaviest line, also releases the replica bitline's precharge in replicabot, so its release delay eats the replica's lead. The replica sizing must take the control block's own drivers before the pattern bench can meet the 150 to 250 mV window.
