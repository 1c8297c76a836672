# Control block

## Design

The control block turns the clock and the latched inputs into the timed lines of one access. The six input latches below it (datalatch leaves, transparent while CLK is low) hand it CSL, WEL and AL0 to AL3. Its gate list is leaf/control.tcl, and every width comes from sizes/control.tcl.

The pulse clock pclk (CLK ANDed with the latched CS), the end latch's complement end_b and fin_b make the pulse p_b (active low). WLEN, RWL and PCH_B follow the pulse, and WEN is the pulse ANDed with WEL. fin_b falls once DONE from the replica has risen, and it ends the pulse through pg directly. The committed write delay has no stages, so a write ends as a read does (Write delay, below). The end latch, set by fin_b and cleared while LCLK is low, holds the pulse off after DONE falls again. SAE is DONE ANDed with rdp, the latched read ANDed with the pulse, and ISO is SAE OR WEL, so a write never reaches the sense amplifiers (DR-1). SAE waits for the pulse because a pulse that ends late leaves DONE high into the low phase, where WEL may already have turned to a read (First transistor-level run, below).

| gate | type | flavour | role |
|---|---|---|---|
| ck1, ck2 | inverters | lvt | clock buffer, ck2 drives LCLK to the control block and to all 18 data latches |
| pcn, pcb | NAND2, inverter | lvt | pulse clock pclk, CLK ANDed with CSL, for pg alone |
| ia0 to ia3 | inverters | std | complements of the latched address |
| pa0 to pa3, pb0 to pb3 | NOR2 | std | 2-to-4 predecoders, PA from A1 A0 and PB from A3 A2 |
| pg | NAND3 | lvt | the pulse p_b from pclk, end_b and fin_b |
| wlen, rwl | inverters | lvt | word line enable and replica word line |
| pd1, pd2 | inverters | std, L restore_l | restore delay of the precharge |
| pch | NAND2 | lvt | PCH_B, high from the pulse start until the restore delay after its end |
| pi, wenn, wen | inverter, NAND2, inverter | std | WEN, the pulse ANDed with WEL |
| rd | inverter | std | rd_l, the latched read |
| rp | NOR2 | std | rdp, the latched read ANDed with the pulse |
| saen, sae | NAND2, inverter | lvt | SAE, DONE ANDed with rdp |
| iso | NAND2 | lvt | ISO, SAE OR WEL |
| wd1, wd2 | inverters | std, L write_delay_l | write delay, DONE to done_d, none in the committed sizes |
| fin | inverter, or AOI22 with a write delay | lvt | fin_b, which ends the pulse, DONE's complement, or with a write delay low after DONE on a read or done_d on a write |
| el1, el2 | NAND2 | lvt | end latch, set by fin_b and cleared by LCLK low |

## Sizing

`mimsize control` sizes every driver of a line that crosses the twelve columns or the sixteen rows from its counted load, and then each pre-driver from the sized inputs of its own loads. The load has three parts:

- the gate capacitance of every device on the line, taken from the leaf schematics of the committed sizes with the replica's gate model (8.3 fF/um2 over the channel and 0.4 fF/um of width),
- the drains of the driver as the gate-row generator folds and draws it, from the drain and source areas and perimeters that `mim::gates::diffusion` works out of the drawn strips, with the kit's zero-bias junction figures at tt and 70 % of them for a full swing,
- the wiring, from the extracted macro (`-macro_extracted`, the sum of every capacitor on the net, which covers the control leaf, rowslice, the colslices and the macro's straps), or from the extracted colslice (once per column) and rowslice alone when that option is empty.

The control block's schematic carries the drawn ad, pd, as and ps of every device, so the write delay and split decks count the same drains. The slice deck takes the extracted macro's wiring on every line it has, with the control block's own nets as capacitors inside its subcircuit. A width within one grid step on each finger of the committed one keeps the committed value (`-hold`), so that sizing on the layout drawn from a set of sizes returns the same set.

Each edge of a driver has its own stage effort. The nmos are sized from the effort of the falling output and the pmos from that of the rising output, each scaled by the nmos-to-pmos drive ratio of the alpha-power fits at ss and 85 C (1.94 for lvt at L 0.35, 2.50 for std at L 0.15). An edge that is not timed is left at the narrowest devices. The widths are then made whole copies of the gate as the layout folds it (nmos fingers up to 1.0 um, pmos up to 2.0 um), with no finger under 0.42 um, so a gate skewed toward a wide nmos still carries 0.42 um of pmos in every copy. The predecoder NOR2 gates share one pair of keys and are sized for the line with the greatest load.

Only the edges that carry a read from CLK to SAE keep the effort of 4. The others take the largest effort that their own timing allows:

| class | option | effort | edges | reason |
|---|---|---|---|---|
| read | -effort | 4 | ck1, ck2, pcn and pcb, pg falling, WLEN and RWL rising, PCH_B rising (release), fin_b and sae_b falling, SAE and ISO rising | the read time, and fin's input hangs on DONE beside saen's |
| end | -effort_end | 2.5 | end rising, end_b falling, p_b rising, WLEN falling | ends the pulse, so the word line falls before CLK |
| write | -effort_write | 5 | pi, wenn and wen, both edges, and rdp rising | WEN must be up before the word line rises, rdp before DONE |
| restore | -effort_restore | 6 | PCH_B, SAE, ISO and rdp falling | restore after the word line has fallen, in time for DONE to fall before the next edge |
| delay | -effort | 4 | pd2, both edges | pd2 at L restore_l sets the restore delay, and narrower it holds precharge off into the next cycle |
| address | -effort | 4 | ia0 to ia3, both edges | the latched address's complement, late at effort 16 at ss and sf, 0 C |
| setup | -effort_setup | 16 | the predecoders and rd, both edges | settle while CLK is low, in the setup time |
| none | | narrowest | pcn and saen rising, pcb, el2 and fin rising, el1 falling | not timed |

The end class is lower than 4 because the pulse end is a chain of control stages and the decoder, which at effort 4 kept the word line on past CLK's fall (Pulse end, below). Its untimed sides are at the narrowest, so each gate on that chain is skewed toward the edge that ends the pulse. The restore class was 12 until the write pulse of issue 15 showed PCH_B falling 3.5 ns after the pulse end on the extracted macro (Stage tables, below).

| driver | drives | counted load (fF) | nmos, pmos (um) | before (um) |
|---|---|---|---|---|
| wlen | WLEN: 16 decoder EN 88.8, drains 5.0, rowslice wire 30.0 | 123.8 | 5.04, 6.12 | 3.96, 4.8 |
| rwl | RWL: 2 replica RWL 3.8, drains 0.4, rowslice wire 2.4 | 6.6 | 0.42, 0.42 | 0.42, 0.42 |
| pch | PCH_B: 12 precharge PCH_B 119.0, 1 replicabot PCH_B 3.3, drains 8.7, 12 colslice wires 15.3, rowslice wire 1.0 | 147.3 | 4.98, 7.38 | 2.36, 6.92 |
| pd2 | pd_b: control gates 40.8, drains 1.8 | 42.6 | 1.04, 2.64 | 0.48, 1.2 |
| wen | WEN: 12 writedriver WEN 152.9, drains 11.7, 12 colslice wires 16.6 | 181.1 | 6.32, 15.76 | 5.92, 14.72 |
| sae | SAE: 12 senseamp SAE 79.3, drains 2.8, 12 colslice wires 12.5 | 94.6 | 1.62, 4.71 | 1.26, 4.59 |
| iso | ISO: 12 senseamp ISO 79.3, drains 6.1, 12 colslice wires 17.4 | 102.8 | 3.48, 5.1 | 1.65, 4.83 |
| pa0 | PA0: 4 decoder A 22.2, drains 2.2, rowslice wire 18.9 | 43.3 | 0.84, 2.34 | 0.42, 1.93 |
| wenn | wen_b: control gates 36.3, drains 5.5 | 41.8 | 2.91, 3.63 | 2.37, 2.94 |
| pi | p: control gates 10.8, drains 0.8 | 11.6 | 0.42, 1.0 | 0.86, 2.14 |
| saen | sae_b: control gates 49.3, drains 2.5 | 51.7 | 2.64, 1.26 | 3.16, 1.68 |
| rp | rdp: control gates 12.9, drains 2.3 | 15.2 | 0.84, 2.62 | new |
| pg | p_b: control gates 91.0, drains 12.0 | 102.9 | 7.84, 8.24 | 5.46, 5.7 |
| pcb | pclk: control gates 53.1, drains 1.6 | 54.7 | 0.84, 2.74 | new |
| pcn | pclk_b: control gates 11.8, drains 0.7 | 12.5 | 0.64, 0.42 | new |
| el2 | end_b: control gates 63.6, drains 5.1 | 68.6 | 5.58, 2.52 | 3.52, 1.68 |
| el1 | end: control gates 26.8, drains 2.5 | 29.2 | 0.84, 2.32 | 0.42, 1.37 |
| fin | fin_b: control gates 63.6, drains 1.2 | 64.7 | 1.64, 0.84 | 0.49, 0.42 |
| rd | rd_l: control gates 28.4, drains 0.7 | 29.1 | 0.42, 0.79 | 0.44, 1.1 |
| ia0 | al0_b: control gates 10.5, drains 0.9 | 11.4 | 0.5, 1.23 | new |
| ck2 | LCLK: 18 datalatch CLK 49.7, control gates 26.8, drains 3.5, 12 colslice wires 25.1 | 105.1 | 2.7, 5.25 | 3.32, 6.44 |
| ck1 | clk_b: control gates 26.3, drains 0.9 | 27.2 | 0.69, 1.36 | 0.83, 1.61 |

The widths are those of the committed sizes/control.tcl, written by `bin/mimsize control -vdd 1.2 -corner ss -temp 85 -macro_extracted ""`, which `make` runs again for the [[rebuilt]] check. The command reads the committed sizes for the loads, so it was run until no size changed (four runs after the last change of the gate list). The file's comment lines give each count in parts and each edge's effort and reason. The before column is the sizes of commit df0bd32, counted without drains. The predecoders (pa0 stands for all eight) and the address inverters (ia0 for all four) share one pair of keys each. The restore delay length (0.3 um, 0.5 um before) and the lvt length (0.35 um) are hand values.

tests/control.test holds the effort class of every edge and the default effort of each class, the WLEN count against a hand count (16 enables of nand_n_w + nand_p_w at L 0.35, the rowslice wire, and the driver's drains worked out by hand from its drawn strips), and the hand delay of the WLEN driver against ngspice. A step of the pmos current of the fit into the counted load is checked against p_b falling to WLEN rising in the write deck, within a factor of 1.5 either way, which catches a factor of 2.

### Loads held against the extraction

`mim::gates::diffusion` gives the drawn drain and source of every device of a gate from the strips that the gate-row generator draws. An end region belongs to its device with its whole perimeter, and a region between two polys is split between its two devices as Magic's extraction splits it. For pch's four copies, the drain of the pmos on pd_b is 0.5709 um2 with a perimeter of 4.12 um and the inner node of its nmos stack 0.0826 um2 and 0.87 um, the same figures that signoff's extraction of the control leaf gives (tests control-10.1 and control-10.2).

`mim::control::extracted_load` counts a net of an extracted netlist the way `line_load` counts a line: every capacitor on it, the gates of its devices with the same gate model, and their junctions with the same figures from the extracted ad, pd, as and ps. With the extracted macro's wiring, the counted WLEN load is held within 10 % of the extracted macro's own (test control-10.11, ratio 1.000 on the committed layout). The slices' wiring alone gives 123.8 fF on WLEN against 132.4 fF in the macro. The control leaf's own nets carry wiring that the slices do not have at all, and their loads in the macro are a third above the count (p_b 137.1 against 102.9 fF with 34.2 fF of wire, end_b 91.8 against 68.6 fF, pclk 69.9 against 54.7 fF, LCLK 136.1 against 105.1 fF).

The hand step of the WLEN driver is 0.60 of the extracted run's p_b falling to WLEN rising at ss and 85 C (0.469 ns in the step 3 stage table), just past the factor of 1.5 that test control-10.12 holds, because the step leaves out p_b's own slow fall. The test stays in as a listed miss (tests/known_misses).

### Fixed point

`make fixpoint` runs `mimsize replica` and `mimsize control` from the committed sizes, draws and extracts the macro, and repeats until no width moves by more than one grid step on each of its fingers (`mim::control::fixpoint_pass`, tests control-10.3 to control-10.7 and control-10.13 to control-10.17). With the slices' wiring and the drawn drains the committed sizes are that fixed point. The replica's sizes do not move, and `mimsize control` gives its own input back.

With the extracted macro's wiring (the tool's default) the fixed point is not reached. The first pass from the sizes of step 2 (Stage tables, below) grows pg from 7.12/7.36 to 10.34/10.78 um, el2's nmos from 5.16 to 8.91 um, ck2 from 2.64/5.16 to 3.84/7.48 um and fin from 1.54/0.84 to 2.7/1.26 um, because p_b, LCLK and end_b carry 15 to 54 fF of wiring that the slices do not count, and each grown gate loads the one before it. The control leaf's router then finds no tracks for the grown gates in 150 orders of the nets, and the same held for two earlier passes from the sizes of step 1 (AL1, AL2 and PB0 failed, with no spare width and with 1 or 2 um of it), so no such pass can be drawn. The committed sizes are therefore counted with the slices' wiring (`-macro_extracted ""` in the Makefile), and the macro's wiring stays a miss on signoff/pending until the leaf has room for larger gates.

## Layout

The control leaf is drawn from the gate list at build time by the gate-row generator (tcl/mim/gates.tcl) and the router (tcl/mim/route.tcl), so a resized driver needs no hand edit. Each gate has its nmos strip along VGND, its pmos strip along VPWR and one vertical poly for each input, in the type's Euler order, and a gate wider than the fingers allow (1.0 um of nmos, 2.0 um of pmos) is drawn as whole copies. Five rows, mirrored to share their rails, take the gates in a fixed order, and the leaf is the least width (on a 0.1 um step, at least the 19.41 um of the input latches) whose rows hold them. Every net gets a metal3 track with metal2 stubs to its pins, or a track for each row and a metal4 trunk that joins them. Well and substrate taps stand at both ends of every rail and at most 20 um apart. The pins keep their places from the leaf's right edge, where the input latches, rowslice and column 0 stand.

With the committed sizes the leaf is 38.31 by 25.65 um (982.65 um2, `control.area_um2` in signoff, 756.93 um2 before issue 15) and passes drc, lvs and pex on its own and in the macro (Macro floorplan). When the gates change, the router needs many orders of the nets before every net finds a way (56 orders and about 14 minutes in Magic for the committed sizes, with the limit raised to 150 for that search), so leaf/control.tcl keeps the order that the search found (`route_first`), and the router takes those nets first and routes in one pass. fin now stands beside pg in the first row, because with fin in the second row fin_b and done_d found no tracks. Larger gates, such as those that the extracted macro's wiring asks for, found no way in 150 orders (Sizing, section Fixed point).

## Stage tables

`make stages` (`mim::stages::run`) runs tests/cases/patterns/stages.pat on signoff's extracted macro at tt 27 C, ss 85 C and fs 0 C, one ngspice job each: writes of words 3 and 12 and their reads, with an idle cycle after each access, so that a pulse that runs late cannot take the next access's edge. The deck is the pattern bench's (130 MHz, 100 ps edges, 10 fF on each Q) with the stage nodes saved too. For the read of word 12 (cycle 8) and the write of word 12 (cycle 4) it prints each node's 50 % crossing after CLK's rise, and each stage from the edge that starts it. RBL is taken at 80 %, because the detector trips before RBL reaches 50 %, and RBL leads the word line. tests/stages.test holds the chain, its FROM edges, a node that does not cross, the 80 % level and the earlier of SAO and SAOB on made-up waveforms.

We changed the circuit in three steps, each judged by the stage table and by the pattern bench on the extracted macro at ten corner temperatures (`signoff sim signoff/colbuf16x12.toml pattern -j 7` on the working tree of each step, runs T to W of the Run budget note).

- Step 1. The pulse gate takes its clock from its own buffer, pcn and pcb (CLK ANDed with CSL), so the 18 latch clocks on LCLK leave the read edge. fin_b ends the pulse through pg directly, two stages after DONE instead of four (fin, el1, el2, pg). saen became a NAND2 of DONE and rdp, the read ANDed with the pulse, made off the read path by the NOR2 rp. The decoder's NAND PMOS went from 0.42 to 0.84 um (Row side note). The sizes now count the drawn drains.
- Step 2. The write delay went to no stages, so fin is DONE's inverter, and the restore delay's length from 0.5 to 0.3 um. The replica was sized on the slice deck (Row side note), at k = 2, with a 2.0 um detector.
- Step 3. The address inverters ia0 to ia3 are sized at effort 4 (class address), and the restore class went from effort 12 to 6, which widens pch's nmos from 2.52 to 4.98 um.
- Committed. Step 3 with the detector back at 1.68 um, because two fingers of 1.0 um break the poly spacing rule in replicabot (signoff drc on the tree of step 3).

The before column is the design of commit df0bd32, and each other column the stage run on the tree of its step.

Read at ss 85 C, after CLK (ns)

| node, edge | before | step 1 | step 2 | step 3 | committed |
|---|---|---|---|---|---|
| CLK | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| LCLK | 0.652 | 0.659 | 0.652 | 0.657 | 0.657 |
| pclk | absent | 0.736 | 0.678 | 0.713 | 0.713 |
| p_b | 1.193 | 1.179 | 1.155 | 1.182 | 1.182 |
| WLEN | 1.622 | 1.648 | 1.574 | 1.605 | 1.605 |
| PCH_B | 1.692 | 1.633 | 1.619 | 1.680 | 1.680 |
| RBL | 2.102 | 2.270 | 2.116 | 2.034 | 2.032 |
| WL | 2.396 | 2.459 | 2.368 | 2.396 | 2.396 |
| DONE | 2.648 | 2.915 | 2.646 | 2.533 | 2.559 |
| SAE | 3.455 | 3.771 | 3.356 | 3.249 | 3.299 |
| ISO | 3.585 | 3.859 | 3.462 | 3.375 | 3.420 |
| SAO/SAOB | 3.626 | 3.902 | 3.538 | 3.458 | 3.503 |
| Q | 4.521 | 4.775 | 4.429 | 4.347 | 4.389 |

Pulse end of the read at ss 85 C, after CLK (ns)

| node, edge | before | step 1 | step 2 | step 3 | committed |
|---|---|---|---|---|---|
| DONE | 2.648 | 2.915 | 2.646 | 2.533 | 2.559 |
| fin_b | 3.141 | 3.450 | 3.066 | 2.949 | 3.000 |
| p_b | 4.300 | 3.916 | 3.518 | 3.396 | 3.451 |
| WLEN | 4.608 | 4.275 | 3.831 | 3.719 | 3.773 |
| WL | 5.684 | 5.023 | 4.558 | 4.442 | 4.499 |
| end | 3.504 | 3.774 | 3.396 | 3.284 | 3.338 |
| end_b | 3.869 | 4.140 | 3.746 | 3.653 | 3.709 |
| PCH_B | 7.195 | 5.898 | 5.637 | 4.996 | 5.158 |
| DONE | none | none | 7.188 | 6.363 | 6.500 |

Pulse end of the write at ss 85 C, after CLK (ns)

| node, edge | before | step 1 | step 2 | step 3 | committed |
|---|---|---|---|---|---|
| DONE | 2.632 | 2.895 | 2.615 | 2.517 | 2.541 |
| fin_b | 3.612 | 4.587 | 3.020 | 2.915 | 2.961 |
| p_b | 4.739 | 5.061 | 3.462 | 3.350 | 3.401 |
| WLEN | 5.012 | 5.370 | 3.775 | 3.674 | 3.722 |
| WL | 6.078 | 6.111 | 4.505 | 4.407 | 4.456 |
| end | 3.969 | 4.965 | 3.343 | 3.243 | 3.294 |
| end_b | 4.327 | none | 3.695 | 3.613 | 3.661 |
| PCH_B | none | none | 5.554 | 4.863 | 5.020 |
| DONE | none | none | 7.109 | 6.227 | 6.358 |

In step 1 the pulse end came 0.66 ns sooner at ss and 85 C, but DONE came 0.27 ns later, because fin, a 2.88/1.26 um AOI22 sized for pg's input, hung on DONE beside saen, and SAE and Q followed. On the write, the two-stage write delay drove fin's done_d input at 0.42 um and held the pulse 1.69 ns past DONE. The restore was the larger fault. pd2, a standard-Vt inverter of 0.52/1.29 um at L 0.5 um, ramps pd_b over about 3 ns, so after the long write pulse PCH_B fell 3.5 ns after p_b at tt and 27 C (0.5 ns after a read), DONE was still high at the next rising edge, and every second write fired no pulse. Step 2 removed the write delay, which the write at ss and 85 C does not need (Write delay, below), and shortened the restore. Step 3 brought DONE's fall at ss and 85 C to 6.50 ns, 1.19 ns before the next edge.

The tables of the committed design at the three corner temperatures:

Read of cycle 8, 50 % crossings in ns

| node, edge | tt 27 C, after CLK | stage | ss 85 C, after CLK | stage | fs 0 C, after CLK | stage |
|---|---|---|---|---|---|---|
| CLK | 0.000 | none | 0.000 | none | 0.000 | none |
| LCLK | 0.525 | 0.525 | 0.657 | 0.657 | 0.507 | 0.507 |
| pclk | 0.557 | 0.557 | 0.713 | 0.713 | 0.541 | 0.541 |
| p_b | 0.926 | 0.370 | 1.182 | 0.470 | 0.951 | 0.410 |
| WLEN | 1.264 | 0.338 | 1.605 | 0.423 | 1.234 | 0.283 |
| PCH_B | 1.326 | 0.400 | 1.680 | 0.498 | 1.289 | 0.338 |
| RBL | 1.556 | 0.230 | 2.032 | 0.352 | 1.579 | 0.290 |
| WL | 1.885 | 0.620 | 2.396 | 0.791 | 1.840 | 0.606 |
| DONE | 1.964 | 0.408 | 2.559 | 0.527 | 1.987 | 0.408 |
| SAE | 2.552 | 0.588 | 3.299 | 0.741 | 2.559 | 0.572 |
| ISO | 2.654 | 0.690 | 3.420 | 0.861 | 2.668 | 0.681 |
| SAO/SAOB | 2.708 | 0.156 | 3.503 | 0.204 | 2.756 | 0.197 |
| Q | 3.411 | 0.703 | 4.389 | 0.886 | 3.409 | 0.653 |

Pulse end of the read, 50 % crossings in ns

| node, edge | tt 27 C, after CLK | stage | ss 85 C, after CLK | stage | fs 0 C, after CLK | stage |
|---|---|---|---|---|---|---|
| DONE | 1.964 | none | 2.559 | none | 1.987 | none |
| fin_b | 2.314 | 0.350 | 3.000 | 0.442 | 2.377 | 0.389 |
| p_b | 2.665 | 0.351 | 3.451 | 0.451 | 2.668 | 0.292 |
| WLEN | 2.921 | 0.255 | 3.773 | 0.322 | 2.946 | 0.278 |
| WL | 3.514 | 0.594 | 4.499 | 0.726 | 3.505 | 0.558 |
| end | 2.585 | 0.271 | 3.338 | 0.338 | 2.597 | 0.221 |
| end_b | 2.874 | 0.289 | 3.709 | 0.371 | 2.914 | 0.316 |
| PCH_B | 3.050 | 0.385 | 5.158 | 1.707 | 3.518 | 0.850 |
| DONE | 4.139 | 1.089 | 6.500 | 1.342 | 4.569 | 1.052 |

Pulse end of the write of cycle 4, 50 % crossings in ns

| node, edge | tt 27 C, after CLK | stage | ss 85 C, after CLK | stage | fs 0 C, after CLK | stage |
|---|---|---|---|---|---|---|
| DONE | 1.956 | none | 2.541 | none | 1.979 | none |
| fin_b | 2.286 | 0.330 | 2.961 | 0.420 | 2.349 | 0.370 |
| p_b | 2.628 | 0.342 | 3.401 | 0.439 | 2.633 | 0.284 |
| WLEN | 2.883 | 0.255 | 3.722 | 0.321 | 2.911 | 0.278 |
| WL | 3.480 | 0.597 | 4.456 | 0.734 | 3.489 | 0.578 |
| end | 2.549 | 0.263 | 3.294 | 0.332 | 2.566 | 0.217 |
| end_b | 2.839 | 0.290 | 3.661 | 0.368 | 2.881 | 0.315 |
| PCH_B | 2.992 | 0.363 | 5.020 | 1.619 | 3.403 | 0.770 |
| DONE | 4.015 | 1.023 | 6.358 | 1.339 | 4.445 | 1.042 |

At tt and 27 C PCH_B now falls 0.46 ns before the word line, so precharge returns while the cell is still on the bitline. That is the restore race of DR-16, for which no bench gives a margin figure yet. It gives no wrong bit in any run here.

| corner temperature | step 1 bits | step 2 bits | step 3 bits | committed bits | committed clock to Q (ns) | committed word line margin (ns) |
|---|---|---|---|---|---|---|
| tt 0 C | 90 | 0 | 0 | 0 | 3.3451 | 0.4116 |
| tt 85 C | 95 | 0 | 0 | 0 | 3.5857 | 0.1684 |
| ss 0 C | 138 | 64 | 15 | 11 | 5.6660 seen | -0.4815 |
| ss 85 C | 138 | 138 | 6 | 80 | 5.4628 seen | -1.7402 seen, void |
| ff 0 C | 0 | 0 | 0 | 0 | 2.7372 | 1.0205 |
| ff 85 C | 66 | 0 | 0 | 0 | 2.9943 | 0.7716 |
| sf 0 C | 100 | 114 | 117 | 128 | 4.6568 seen | 0.1609 seen, void |
| sf 85 C | 71 | 0 | 0 | 0 | 3.6870 | 0.0725 |
| fs 0 C | 90 | 0 | 0 | 0 | 3.4200 | 0.3361 |
| fs 85 C | 114 | 0 | 0 | 0 | 3.7474 | 0.0182 |

The committed column is the spec step of run W (signoff run on the final tree), and the step columns are runs T, U and V. Before issue 15 the same pattern gave 71 to 137 wrong bits at seven corner temperatures (Read and write note). Seven corner temperatures now read and write every word right, with the word line down before CLK falls. Three still fail, for two reasons that the stage table of the read path does not show.

- At ss and sf, 0 C, the latched address reaches the decoder late. The input latches are standard-Vt leaves at 0.42 um. In a run of step 2 at ss and 0 C (writes and reads of words 0 and 1, nodes AL0, al0_b and PA0 to PA1 saved), AL0 (30.5 fF, two predecoder inputs, ia0 and 16.8 fF of wire) rises over about 3 ns from the latch opening and is at 0.74 V only 0.26 ns before CLK rises. PA1 then rises 2.35 ns after CLK, after WLEN, and the word line of address 1 comes 0.8 ns after DONE, so SAE samples a split of the wrong sign (-15.0 mV at ss 0 C and -455.7 mV at sf 0 C in run W). At sf and 0 C it is ia's nmos pulling al_b down that is late, and sizing ia at effort 4 in step 3 did not cure it. A stronger input latch or an lvt buffer after it is the next change. No bench gives a margin figure for this race yet (Macro floorplan note, section Pins).
- At ss and 85 C the restore of the replica bitline ends too close to the next edge when accesses follow each other. DONE falls 1.19 ns before the next rising edge after an isolated read (table above), but in the pattern 7 of the 19 reads find DONE still high and fire no pulse, and 80 bits come out wrong. With the 2.0 um detector of step 3, whose lower switching point lets DONE fall sooner, only one read was lost. The restore's last stage is the replica bitline's 1.0 um precharge against the detector's high switching point (Row side note).

Clock to Q at ss and 85 C is 5.4628 ns in run W, counted over the reads that fire. On an isolated read the stage table gives 4.389 ns, of which CLK to the word line takes 2.396 ns (two clock stages, pg, wlen, the decoder) and SAE to Q 1.090 ns. Every lvt stage at effort 4 takes 0.42 to 0.50 ns at ss and 85 C on the extracted loads, so the 13 stages of the path do not fit 3.5 ns without fewer stages from CLK to the word line and in the output path. The row stays open with these figures.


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

On a write the chain ran from done_d instead, through the two-stage write delay, and ended 0.06 ns later. tests/control.test holds DONE to the word line falling on the write deck under 2.4 ns (2.73 ns at effort 4).

Issue 15 took two stages out of this chain. fin_b now ends the pulse through pg, and the end latch only holds it off once DONE has fallen, so the chain is DONE, fin_b, p_b, WLEN and the decoder. On the extracted macro at ss and 85 C DONE to the word line's fall went from 3.036 to 1.940 ns, and the decoder's last stage from 1.076 to 0.726 ns with the 0.84 um NAND PMOS (Stage tables, above).

## Write delay

The write delay is the chain wd1 to wd2 (an even count, so done_d follows DONE) of std inverters at 0.42 um and length write_delay_l. `mimsize control` runs a write of 1 into row 0 of one column at ss and 85 C on a slice deck: the control block, rowslice and one colslice at schematic level, the leaves of the other eleven columns on the shared lines, and the extracted wiring of both slices as capacitors. CLK stays high, so that only the chain ends the pulse. The cell has regenerated when Q0 is above 90 % and QB0 below 10 % of VDD. The margin is the time from then to the selected word line falling through 50 %, and it must be at least 100 ps. The length is bisected on a 0.05 um grid from 0.15 to 1.0 um, and the stage count moves by two when the ends of that range miss or both pass. When two stages at 0.15 um still pass, a write without delay is tried last. Then fin is DONE's inverter, and a write ends as a read does.

| figure | ss, 85 C, effort 4 | two stages at 0.15 um | no write delay, now |
|---|---|---|---|
| word line at 50 % after CLK | 1.776 ns | 1.785 ns | 1.783 ns |
| cell regenerated after CLK | 2.624 ns | 2.700 ns | 2.689 ns |
| word line falls after CLK | 4.331 ns | 3.835 ns | 2.962 ns |
| margin | 1706.8 ps | 1135.8 ps | 273.4 ps |

The first two columns are the runs of commits a590b6a and 3337de4. The last is the committed sizes/control.tcl, whose comment line holds the same figures. On the extracted macro the two-stage chain held the write's pulse 1.42 ns past DONE at tt and 27 C, and the pulse of every second write ended so late that DONE was still high at the next rising edge, which blocked that access (Stage tables, below). Without the chain the write's word line falls with the read's, and fin, an inverter now, loads DONE with 2.5 um of gate instead of the AOI22's 4.8 um.

WEN rises through 50 % 0.23 ns before the word line on the same deck (1.559 against 1.785 ns after CLK), against 0.32 ns at effort 4. An effort of 8 on the WEN path left only 0.11 ns, so the write class was set to 5.

## Leakage

The standby leakage of the control block alone, from an operating point of its schematic at fs and 85 C with CLK low and DONE low, is printed by `bin/mimsize control` with the sizes. It came down from 24.08 to 21.52 uA with every input low, and from 18.43 to 16.80 uA with CSL, WEL and AL0 to AL3 high (commits a590b6a and 3337de4). Nearly all of it is lvt pmos that rests off at about 0.58 uA per um: ck2 (6.36 um), wlen (4.8 um), pch (13.8 um), sae (4.59 um), iso (9.7 um) and el1 (2.6 um). These are the read edge's pull-ups, kept at effort 4, and el1, whose pmos ends the pulse. The drop comes from the smaller pre-drivers and rd, since the off-edge devices that were shrunk are mostly nmos that rest on. PCH_B's release has about 0.5 ns of slack to the word line's rise at ss and 85 C, so its pmos are the next candidates for a larger effort, L = 0.5 um or standard Vt (DR-9, DR-14). The last two need the gate list to allow them.

With the gates and sizes of issue 15 the same operating point gives 25.83 uA with every input low and 20.47 uA with the latched inputs high (the last `make fixpoint` pass, run X of the Run budget note). The pulse clock, rdp, the address inverters and the wider drivers added 4.3 uA to the 21.52 uA of the sizes before (commit 3337de4).

## Replica with the control block's gates

Since issue 15 the replica's split runs on this block's slice deck with the extracted macro's wiring (Row side note, section Sizing). The rest of this section is the ideal-edge deck that came before it.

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
