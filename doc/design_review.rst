Design review table
===================

We keep one row for each finding of the design review of the column buffer plan. A row names the case that fails, how bad it is, what we changed or why we changed nothing, and the test or signoff run that covers it. Where the covering part is not built yet, the row names the part that will add it, and signoff/pending holds a row for it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - A read leaves Q[0] = 1, then a write of another word with D[0] = 0 passes the driven bitline to the sense amplifier, and Q[0] falls during the write.
     - high
     - DONE ends the word line pulse on every access. SAE is DONE ANDed with the latched read and the pulse, and the isolation devices stay off for the whole write.
     - The control block makes SAE from DONE ANDed with the latched read and the pulse, and ISO from SAE OR WEL, so ISO stays high and SAE low for the whole of a write (Control block, section Design). The pulse joins SAE because, on lumped wiring at ss and 85 C, a write's pulse ended after CLK fell and DONE, still high, fired SAE in the low phase once WEL had turned to a read. The pattern bench on the extracted macro runs the steps of this finding (read fff from word 1, write 000 to word 2, read word 2, then write and read word 5) and checks every Q bit 100 ps before every rising edge. In run W of the Run budget note the whole pattern gives no wrong bit at seven corner temperatures, so Q holds fff through the write there. At ss 0 C, ss 85 C and sf 0 C the macro still fails, because the latched address comes late or an access is lost to a late restore (Control block, section Stage tables), and the row stays pending.
   * - DR-2
     - At ss and 85 C the bitlines fall 1.1 mV per ps, so 0.4 ns of detector and SAE buffer add about 450 mV to the split whatever k is.
     - high
     - The replica word line starts with the pulse, ahead of the decoder, so its lead cancels the buffer delay. ``mimsize`` counts both delays at every corner and aims for a split of 150 to 250 mV.
     - Partly built. RWL is driven from the pulse start by the control block, and ``mimsize replica`` runs its split on the slice deck, where PCH_B, WLEN, RWL, SAE and ISO come from the control block's own gates and every line carries the extracted macro's wiring. At k = 2 with its strongest drawable detector (0.42 by 1.68 um) it gives 286.5 to 452.8 mV over the ten corner temperatures, and more cells on RWL only slow RWL, so the window is missed (Row side, section Timing replica). The hand split, which still assumes ideal control edges, is 0.36 to 0.44 of the slice deck's, and 0.73 of the ideal-edge deck's at ss and 85 C, where tests/replica.test holds it. ``bl_split_mv`` of the pattern bench on the extracted macro is 285.6 to 420.9 mV at the seven corner temperatures that read right in run W of the Run budget note, -15.0 mV at ss 0 C and -455.7 mV at sf 0 C, where the address comes late, and has no value at ss 85 C, where SAE does not fire in every read (Control block, section Stage tables). The window is not met (DR-15, DR-25).
   * - DR-3
     - signoff plants faults against checks and binding rows only, so the narrowed latch input cannot be planted against the goal of row 5.
     - high
     - A command fault runs our own ``make offset-budget``. The saoffset bench searches a signed range of plus and minus VDD/2 and voids a run that finds no flip.
     - bench/saoffset.sp searches plus and minus VDD/2 within one run and prints no figure without a flip, and tests/senseamp.test holds a void sample to an error that names its folder. The [[fault]] ``latch_input_narrowed`` runs ``make offset-budget`` in every signoff run. That check runs the 40 saoffset samples of its tree with ``signoff sim`` and holds the size of the mean plus 6 sigma against the least split of the last full run, and the mean against that run's clean mean, failing on a shift above 10 mV (DR-12). tests/offset.test holds both limits just past each side, and fails a missing or garbled record or values table. On the planted copy the mean moves from 1.01 to -27.25 mV (sigma 15.21 mV), which the balance check catches, while the split budget (118.5 mV) would pass against a 150 mV split. The last full run has no least split, because the pattern bench measures none at six corner temperatures, so the budget cannot be judged, the command fails on the clean copy too, and the fault stays pending (Read and write note, section Latch fault).
   * - DR-4
     - A cell ratio of 1 keeps a wide read SNM, so the cell-ratio fault cannot break the read SNM rows. Halving a marginal write driver may leave 240.3 mV.
     - high
     - We do not weaken the cell. The cell-ratio fault stays in and is listed as a miss, and it holds the release, which conflicts with the specification. The write driver is sized last to the least width that meets 240 mV plus a guard band.
     - The faults ``cell_ratio_one_tt`` and ``cell_ratio_one_worst`` in signoff/colbuf16x12.toml. With the cell that ``mimsize bitcell`` sized (access 0.58 um, pull-up L 0.30 um), ``signoff sim ... butterfly --schematic`` on the planted copy gives 159.3 mV at sf and 0 C and 215.0 mV at tt and 27 C, against 187.1 mV and 240.8 mV for the clean cell. The fault runs of run B in the Run budget note give the same figures on the extracted colslice. Both faults stay on the pending list. ``mimsize writedriver`` sized the driver last, to 1.4 um with 250.9 mV at fs and 85 C on the schematic, and the halved driver gives 196.2 mV there, a step of 54.7 mV against the 10 mV guard band. The fault ``write_driver_halved`` runs in every signoff run.
   * - DR-5
     - At fs and 85 C an undriven BLB is discharged by the cell, and Q0 crosses VDD/2 at a level set by the pull-up to access ratio without a flip.
     - medium
     - The writetrip bench holds PCH_B high and BLB at VDD through its port, and takes the trip where Q0 and QB0 cross.
     - bench/writetrip.sp holds PCH_B high and BLB at VDD, and takes the trip where Q0 and QB0 cross. Its second copy, with the driver off and an ideal source on BL, gives the cell's trip point, and tests/writedriver.test holds that copy to ``mim::bitcell::check`` at tt and 27 C within the ramp's lag of a few mV.
   * - DR-6
     - In a clean CI run ``make`` would write the datasheet before any signoff run has made its figures.
     - medium
     - ``make datasheet`` runs after signoff and reads report.json and values.csv of the run that it names. The datasheet is not a [[rebuilt]] view.
     - Not built yet. The views part adds a tcltest that holds the datasheet's figures to those of its run.
   * - DR-7
     - The plan's CI budget assumed 8 s of library loading per ngspice run and about 570 Liberty arc runs.
     - high
     - Every part measures its real cost when it lands. If the Liberty arcs do not fit they move to ``make release`` after a design review, with a pending row.
     - ``.ci/run`` prints the time of each step, and the Run budget note holds the measured figures. ngspice takes about 9 s to read a ``.lib`` call into the combined library, which matches the plan, but 0.3 s for the same corner written out as includes. signoff and ``mimsize`` both use the includes.
   * - DR-8
     - The kit's mismatch constant applies to each device, so a pair has sqrt(2) times it, and the comparator needs twice the area first planned.
     - medium
     - ``mimsize`` uses sqrt(2) times the kit constant for a pair and counts each pair by its share of the decision.
     - ``mimsize senseamp`` uses sqrt(2) times the kit's per-device constant for each pair. Each pair is weighted by its share of gm through the regeneration, taken from one schematic run of the latch (PMOS share 0.074 at the sized widths). tests/senseamp.test holds the hand sigma of the start sizes to the 40-sample sigma within 0.8 to 1.25, and it comes to 0.999 (Column periphery, section Sense amplifier sizing and offset). With the PMOS pair at full weight the same test gave 3.16.
   * - DR-9
     - About 48 um of off ``pfet_01v8_lvt`` leak 28 uA at fs and 85 C, over the 25 uA stretch bound.
     - medium
     - Devices that rest off and are not on the read edge use L = 0.5 um or standard Vt, and each leaf keeps a leakage line.
     - Partly built. The bitcell and the data input latches use standard Vt throughout, and a latch leaks at most 10.1 nA at fs and 85 C (Column periphery, section Design). In the control block the predecoders, the WEN path, rd, the restore and write delays are standard Vt, and the block leaks 21.5 uA at fs and 85 C with every input low, nearly all in lvt pmos of the read edge that rest off (Control block, section Leakage). The row side's leakage lines are in the Row side note. The leakage bench of the macro adds ``standby_leakage_worst`` at 10 corner temperatures.
   * - DR-10
     - At tt the bitline keeps falling for about 0.95 ns after the replica trips, which costs 0.47 pJ of restore over 13 bitlines.
     - medium
     - The word line is ended from the replica detector directly, in parallel with SAE.
     - Partly built. The replica detector raises DONE, which ends the word line through the control block's end latch and pulse gate, in parallel with SAE. The pulse-end chain is sized at a stage effort of 2.5, which brought DONE to WLEN falling from 1.91 to 1.36 ns at ss and 85 C on the slice deck (Control block, section Pulse end). On the extracted macro at ss and 85 C the word line of a read falls 1.9 ns after CLK, 3.1 ns after DONE, and PCH_B restores the bitlines only 0.45 ns before the next rising edge, so the next access finds DONE still high and fires no pulse. Where the reads work the least split is still 439 to 481 mV, so the bitlines swing far on every read (Read and write note). The energy bench of the macro adds ``energy_read`` at tt.
   * - DR-11
     - The sized cell's write trip point has a sigma of 35.7 mV at fs and 0 C, so a guard band of three sigma would put the driver's target at 347 mV, above the 299 mV that the cell reaches with no driver. The halving step of the driver fault would then no longer exceed the guard band.
     - high
     - The driver keeps its flat 10 mV guard band. Writability under mismatch is held by the margin less six sigma of the cell's spread, which must stay positive at the worst write corner.
     - ``mimsize writedriver`` runs 40 samples of the cell's write trip point (seeds 7 to 46) at the worst write corner of the sized driver, and fails without writing when the margin less six sigma is 0 mV or below. At fs and 85 C the sigma is 36.0 mV and the margin less six sigma 34.1 mV, and the same seeds at fs and 0 C give 35.7 mV (Column periphery, section Cell spread). tests/writedriver.test holds the sampled sigma against Pelgrom's law with the kit's threshold sigmas and slopes from ngspice (31.6 mV, a ratio of 0.88 within bounds of 0.67 to 1.5), and tests a margin less six sigma just above and just below 0 mV.
   * - DR-12
     - One NMOS of the latch pair narrowed to 0.42 um shifts the offset by about 27 mV, and against a 150 mV least split the planted budget still passes, so row 5 cannot catch the latch fault.
     - high
     - ``make offset-budget`` also holds the planted copy's 40-sample mean against the clean copy's mean over the same seeds and fails on a shift above 10 mV. The report will say that this balance check, not row 5, catches the fault. The check assumes that the clean mean comes from the devices, so SAO and SAOB are routed as a balanced pair.
     - Partly built. SAO and SAOB are routed as a balanced pair, and the extracted mean of the 40 saoffset samples is 0.94 mV (sigma 17.71 mV) against 9.40 mV for the first routing (Column periphery, section Sense amplifier sizing and offset). The mean moves by about 3 mV with the device order of the extracted netlist, which is about one standard error of 40 samples. The data input latch changed that order, and the same seeds gave a mean of -7.35 mV and a sigma of 20.85 mV, outside the 3 mV that the balance check assumes, while the offset without mismatch moved by 0.07 mV. Over seeds 1 to 120 the netlists before and after the latch give -1.60 and -4.56 mV (Column periphery, section Sense amplifier sizing and offset). The leaf changes for abutment in the macro (the bitcell's pull-ups, the data latch, and substrate taps in the write driver and the output latch) changed the order again, and the signoff run of the spec rows at commit c5bd050 gives a mean of 1.01 mV and a sigma of 15.81 mV. Which of those changes moved it was not worked out. ``make offset-budget`` with its mean-shift check and its tcltest came with the pattern bench (DR-3). On the planted copy the mean moves by 28.3 mV against the run's clean mean of 1.01 mV, which the balance check catches and the split budget would not.
   * - DR-13
     - The CI budget's rows summed to 62.5 minutes on two cores, with the sizings that ``make`` repeats taking 6.5 minutes of it.
     - high
     - ``mimsize senseamp`` spends its Monte Carlo only near the width that the hand bisection settles on, ``mimsize writedriver`` and ``mimsize bitcell`` search near their hand widths, and the saoffset bench stops its bisection at 1 mV. Every part lands with its measured cost.
     - ``make`` took 151 s on two cores from an empty build/ (run H of the Run budget note), against 387 s before, with the same sizes and tables. ``.ci/run`` prints the time of each step, and run K of the same note gives the whole CI run on two cores.
   * - DR-14
     - At fs and 85 C the output latch and Q driver PMOS alone leak about 25.5 uA with all Q low, over the 25 uA stretch bound, and they are on the read edge, so they must stay lvt.
     - medium
     - Off PMOS on the read edge are kept to the least width that meets the read time. The leakage row is a stretch row, measured and listed with its figure if it is missed.
     - Partly built. The word line driver's PMOS is the least width that meets a 10 to 90 % word line rise of 0.5 ns at every corner temperature, 1.79 um, searched by ``mimsize replica``, and the 16 slices take about 17.8 uA at fs and 85 C (Row side, section Decoder slice). The control block's read-edge drivers are sized at a stage effort of 4 from their counted loads, and their resting-off lvt pmos take most of its 21.5 uA (Control block, section Leakage). The Q driver PMOS is still at its hand width of 2.0 um, because the read time that bounds it comes from the pattern bench. The leakage bench of the macro adds ``standby_leakage_worst`` at 10 corner temperatures, and signoff/pending holds its rows until then.
   * - DR-17
     - At ss and 85 C the read takes 3.22 ns on lumped wiring against the specification's 3.5 ns, with the word line at 50 % about 1.79 ns after CLK and SAE 0.62 ns after it, and the pulse gate hanging on LCLK beside 18 latch clocks.
     - high
     - The pulse gate takes its clock from its own buffer (pcn and pcb, CLK ANDed with CSL), so LCLK's latch load leaves the read edge, and saen is a NAND2 of DONE and the read ANDed with the pulse. The replica is sized on the slice deck with the control block's own gates and the extracted macro's wiring. The extracted macro is the judge.
     - Not met. ``read_clk_to_q`` of the pattern bench on the extracted macro has no figure at ss and 85 C in run W of the Run budget note, because 7 of 19 reads fire no SAE, and the reads that fire take up to 5.463 ns. On an isolated read the stage table of ``make stages`` gives 4.389 ns (4.521 ns before issue 15), with the word line at 50 % 2.396 ns after CLK, DONE at 2.559 ns, SAE at 3.299 ns and Q 1.090 ns after SAE. Every lvt stage at effort 4 takes 0.42 to 0.50 ns on the extracted loads at ss and 85 C, and the path has 13 of them (Control block note, section Stage tables). The row stays on signoff/pending. A run with wire resistance has not been made.
   * - DR-25
     - The macro fails after extraction at the slow corners, because every timed line was sized on schematics without junction or wiring load. At tt and 27 C CLK to Q is 3.48 ns, at ss and 85 C 158 bits are wrong, and DONE to the word line's fall takes 2.35 ns at tt and 27 C.
     - high
     - The sizing decks count the drawn drains (``mim::gates::diffusion``, from the strips that the gate-row generator draws) and the wiring of the slices, and the split deck of ``mimsize replica`` the wiring of the extracted macro. The pulse end lost two stages (fin_b ends the pulse through pg), the write delay went to no stages, the restore got shorter and stronger, and the decoder's NAND PMOS went to 0.84 um. ``mimsize control`` counts the slices' wiring and not the macro's, because with the macro's the grown gates cannot be routed in the control leaf.
     - Partly met. Run W gives no wrong bit at seven corner temperatures (71 to 137 wrong bits at seven before), and 11 at ss 0 C, 80 at ss 85 C and 128 at sf 0 C, where the latched address comes late through the standard-Vt input latches and the replica's restore ends too near the next edge. ``wl_end_margin_ns`` is 0.018 to 1.021 ns at the seven and held by our own row in signoff/colbuf16x12.toml. At ss and 85 C DONE to the word line's fall takes 1.940 ns (3.036 ns before). tests/control.test holds the drawn drains of a folded pch device against the extracted control leaf, the counted WLEN load against the extracted macro within 10 %, and the fixed point's stopping rule. The hand WLEN delay is 0.60 of the extracted run, a listed miss. Stage tables at tt 27 C, ss 85 C and fs 0 C before and after each change are in the Control block note, section Stage tables.
