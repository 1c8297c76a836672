# Run budget

CI must end within 60 minutes on two cores. We replace the plan's estimates with measured figures as each part lands. Every figure below names the run that made it.

## Runs

| run | what | where |
|---|---|---|
| A | `.ci/run` on a clean clone with an empty HOME | two cores (`taskset -c 0,1`), 2026-12-19, commit named in the CI table |
| B | `signoff run signoff/colbuf16x12.toml -v` at commit b0d151c | eight cores, 2026-12-19 |
| C | `ngspice -b` on one deck, three timed runs after one warm-up, median quoted; the signoff decks with signoff's start-up file, from run B | one pinned core, 2026-12-19 |
| D | `ngspice -b` on a deck with one `nfet_01v8` and an operating point, with the tt section of the combined library written out as includes, timed as run C | one pinned core, 2026-12-19 |
| E | as run D, with a `.lib` call into the combined library instead | one pinned core, 2026-12-19 |
| F | `bin/mimsize model` and `bin/mimsize bitcell` on the tree of commit 2af1fd1, once each with `-jobs 1` under `taskset -c 0` and once with every core | eight-core machine, 2026-12-19 |
| G | `bin/mimsize senseamp` and `bin/mimsize writedriver` with the options of the Makefile, once each with every core, and `mimsize senseamp` once with `-jobs 1`, on the tree of commit 4e702a3 | eight-core machine, 2026-12-19 |
| H | `make` from an empty build/ under `taskset -c 0,1` at commit 588e575, on an otherwise idle machine | two cores, 2026-12-20 |
| I | each sizing alone with the options of the Makefile under `taskset -c 0,1`: `mimsize model` at commit 14f5332, `mimsize bitcell` at commit b86467a, `mimsize senseamp` at commit 09b3ccd, `mimsize writedriver` at commits 14f5332 and 96891ac, while the machine carried a load of 3 to 6 from other jobs | two cores, 2026-12-20 |
| J | `signoff sim signoff/colbuf16x12.toml saoffset --corner tt --samples 40 -j 3` and `signoff run signoff/colbuf16x12.toml -v -j 3` at commit 118ea41 | three jobs on the eight-core machine, 2026-12-20 |
| K | `.ci/run` on a clean clone with an empty HOME, as run A, at commit 588e575 | two cores (`taskset -c 0,1`), 2026-12-20 |
| L | `.ci/run` on a clean clone with an empty HOME, as run A, at commit 26a28e0, while two other ngspice jobs shared the machine | two cores (`taskset -c 0,1`), 2026-12-20 |
| M | `farm-bench -n 1 --pin 0,1` of `bin/mimsize replica` with the options of the Makefile, on the tree of commit 614dcda, on an otherwise idle machine | two cores, 2026-12-20 |
| N | `.ci/run` on a clean clone with an empty HOME, as run A, at commit c5bd050, while other ngspice and signoff jobs shared the machine | two cores (`taskset -c 0,1`), 2026-12-20 |
| O | `signoff run signoff/colbuf16x12.toml --only drc,lvs,pex,lef -j 2` on the build of commit c5bd050, and each of drc, lvs and pex alone on the macro at commit f04d06a | two cores (`taskset -c 0,1`), 2026-12-20 |
| P | `signoff run signoff/colbuf16x12.toml -v` with the pattern bench of commit de15b8f on the design of 9587dcb, beside other ngspice jobs | eight cores, 2026-12-20 |
| Q | `ngspice -b` on the pattern decks of run P at ss 85 C and ff 0 C, each once, pinned to one core with `taskset -c 2` and `-c 3` while run S used cores 0 and 1 | one core each, 2026-12-20 |
| R | `signoff sim signoff/colbuf16x12.toml saoffset --corner tt --samples 40 -j 2` on a copy with the latch fault planted | two jobs on the eight-core machine, 2026-12-20 |
| S | `.ci/run` on a clean clone with an empty HOME, as run A, at commit de15b8f | two cores (`taskset -c 0,1`), 2026-12-20 |
| T, U, V | `signoff sim signoff/colbuf16x12.toml pattern -j 7` (T with `-j 8`) on the working trees of steps 1, 2 and 3 of issue 15 (Control block note, section Stage tables), beside routing jobs | eight cores, 2026-12-20 |
| W | `signoff run signoff/colbuf16x12.toml -j 7` on the final tree of issue 15, beside three `make stages` jobs | eight cores, 2026-12-20 |
| X | `taskset -c 0,1 make fixpoint` on the final tree of issue 15, one pass, with the leaves and the macro drawn and extracted again first | two cores, 2026-12-20 |
| Y | `.ci/run` on a clean clone with an empty HOME, as run A, at commit ebe6221 | two cores (`taskset -c 0,1`), 2026-12-20 |

## Drawn sizes

| item | size | area (um2) | source |
|---|---|---|---|
| bitcell | 3.235 x 2.020 um | 6.53 | leaf plan, run B |
| tap row | 3.235 x 1.120 um | 3.62 | leaf plan, run B |
| colslice, 16 bitcells, 3 tap rows and the periphery | 3.235 x 63.775 um | 206.31 | `colslice.area_um2`, run B |
| colslice with the data input latch | 3.235 x 67.86 um | 219.53 | `colslice.area_um2`, run L |
| decoder slice | 7.91 x 2.02 um | 15.98 | leaf size, run L |
| rowslice, 16 decoder slices, the replica column, its foot and the bus | 16.335 x 38.125 um | 622.77 | `rowslice.area_um2`, run L |
| control leaf | 29.51 x 25.65 um | 756.93 | `control.area_um2`, run N |
| colbuf16x12 | 68.33 x 67.86 um | 4636.87 | `colbuf16x12.area_um2`, run N |

The plan's area table assumed 9 um2 for each bitcell, so the array comes to about 1250 um2 instead of 1730 um2. The column periphery is 3.235 by 28.1 um (91 um2), against the plan's 160 um2.

## Signoff steps

| check | eight cores, run B (s) | runs |
|---|---|---|
| lock, rebuilt, lef | 0 | |
| pex | 1 | |
| lvs | 1 | |
| drc | 8 | |
| spec | 166 | 11 butterfly, 10 writetrip and 40 saoffset runs |
| faults | 312 | 5 faults, with 13 butterfly runs, 10 writetrip runs, one drc and one lvs |
| whole signoff run | 479 | |

The macro's own checks are quick. In run O, drc, lvs and pex of the macro alone took 6, 5 and 4 s on two cores, and in run N the drc, lvs, pex and lef steps of all four cells (colslice, rowslice, control and colbuf16x12) took 8, 16, 16 and 1 s. The macro's area table is in the Macro floorplan note.

## Simulation cost

| run | wall time (s) | source |
|---|---|---|
| ngspice start-up, corner written out as includes | 0.23 to 0.31 | run D, two timings |
| ngspice start-up, `.lib` call into the combined library | 8.9 | run E |
| one butterfly run (two extracted colslices without periphery, 1201 DC points), start-up included | 3.05 | run C, at commit d094cd7 |
| one saoffset sample (extracted colslice, 16 transients in one run) | 14.5 | run C |
| 40 saoffset samples with 13 transients each (1 mV resolution), extracted colslice, three jobs | 176 to 187 | run J |
| one writetrip run (two extracted colslices, two 2 us ramps) | 8.2 | run C |
| one `mimsize senseamp` sample (sense amplifier schematic) | 1.0 | run C |
| one `mimsize writedriver` run (column schematic, one 2 us ramp) | 0.48 | run C |
| `mimsize model`, 15 runs, one core / every core | 13.9 / 9.8 | run F |
| `mimsize bitcell`, one core / every core | 30.4 / 17.3 | run F |
| `mimsize senseamp`, 320 runs, one core / every core | 392 / 65 | run G |
| `mimsize writedriver`, every core | 62 | run G |
| `mimsize model`, 15 runs, two cores | 14.4 | run I |
| `mimsize bitcell`, searched from its hand width, two cores | 22.6 | run I |
| `mimsize senseamp`, 124 runs with the Monte Carlo near the hand width, two cores | 66 | run I |
| `mimsize writedriver`, 67 column runs from the widest driver, two cores | 174, 150 | run I, commit 14f5332 |
| `mimsize writedriver`, 19 column runs and 41 cell runs from the hand width, two cores | 57, 62 | run I, commit 96891ac |
| `make`, all four sizings two at a time, leaves and colslice, two cores | 151 | run H |
| `mimsize replica` from the committed sizes, 24 rise runs and 20 split runs, two cores | 97 (172 s of CPU) | run M |
| `mimsize control` from the committed sizes, three write runs and one operating point, two cores | 24 to 47 | Control block note |
| routing of the control leaf, from the committed net order / from the list order (30 orders) | 18 / 516 | tclsh, one core, commit c5bd050 |
| routing of the control leaf of issue 15 from the list order, 56 orders / 150 orders that fail | about 840 / 360 to 600 | Magic, one core each, several at once on the eight-core machine |
| `mimsize replica` on the slice deck, 35 runs, eight jobs | 56 | final tree of issue 15 |
| one pass of `make fixpoint`: leaves, colslice, rowslice and the macro drawn and extracted, `mimsize replica` (35 runs), `mimsize control` (5 runs) | 283 | run X |
| `make stages`, three corner temperatures, three jobs | about 150 | final tree of issue 15 |
| run W, every signoff step | 828 | run W |
| one pattern run on the extracted macro, 303.8 ns, ss 85 C / ff 0 C | 240 / 260 | run Q |
| the same ten runs of the spec step, eight at a time beside other jobs | 223 to 334 each | run P |
| 40 saoffset samples on the planted latch fault, two jobs | 236 | run R |

The plan assumed about 8 s of library loading per ngspice run, which is what a `.lib` call costs. signoff writes the corner's section out as includes, and `mim::spice::header` does the same, so a count of short runs is cheap. The 40 saoffset samples are the largest single cost of a signoff run, about 9 core-minutes with the bisection stopped at 1 mV, and every fault that touches the offset rows will repeat them.

`make` reruns the four sizings so that signoff can hold the committed sizes and tables to them. They came to 6.5 minutes on two cores in run A and now take 2.5 minutes, with the same targets, guard bands and sizes. `mimsize senseamp` runs its 40-sample Monte Carlo only at and next to the width that its hand bisection settles on, `mimsize writedriver` and `mimsize bitcell` search outwards from their hand widths, and the Makefile runs the sizings two at a time, because each leaves a core idle during its serial search runs. `mimsize writedriver` now also runs 40 samples of the cell's write trip point, which take 15 s on two cores (`mim::writedriver::cell_trips` under `taskset`, at commit 588e575).

## CI

| step | run A, commit cfb5bb0 (s) | run K, commit 588e575 (s) | run L, commit 26a28e0 (s) | run N, commit c5bd050 (s) | run S, commit de15b8f (s) | run Y, commit ebe6221 (s) |
|---|---|---|---|---|---|---|
| install packages and check tools | 1 | 1 | 0 | 0 | 0 | 0 |
| make (model tables, the sizings, leaves, colslice, and in runs L and N the colslice extraction, the replica and rowslice, and in run N the control sizing and leaf and the macro) | 387 | 147 | 259 | 222 | 209 | 336 |
| make test, tcltest | 69 (188 cases) | 129 (317 cases) | 123 by difference (359 cases) | 154 (505 cases) | 175 (562 cases) | 282 (610 cases) |
| make test, signoff drc, lvs, pex and lef (colslice, and rowslice in run L, and the control leaf and the macro in run N) | | | 19 | 41 | 34 | 28 |
| make test, signoff spec | 590 | 604 | 547 | 305 | 1425 | 1492 |
| make test, signoff faults (5 faults, 6 in runs S and Y) | 528 | 499 | 451 | 278 | 225 | 286 |
| make test, whole | 1188 | 1234 | 1140 | 738 | 1827 | 2061 |
| whole `.ci/run` | 1576 | 1382 | 1399 | 960 | 2036 | 2397 |

All the runs used two cores with `taskset -c 0,1`. Run K takes 23 of its 60 minutes, and run L 23.3. In run L, `make` grew by about 110 s over run K. Most of it is `mimsize replica`, which `make` repeats for the [[rebuilt]] check (97 s alone on two cores in run M), and the rest the extraction of colslice, four more leaves and rowslice. Its search starts from the committed detector at the hand's k, so when nothing has changed it runs the committed candidate and one neighbour. rowslice's drc, lvs, pex and lef add a few seconds to signoff. The 40 saoffset samples take most of the spec step, and the fault step repeats the butterfly and writetrip benches for the planted copies. The saoffset bisection now stops after 11 steps instead of 14, but the spec step did not come down measurably (604 s against 590 s). The tcltest step grew by the new tests of the tool at a prompt and of the cell's Monte Carlo.

Run N takes 16 of its 60 minutes. `make` now also sizes the control block, routes its leaf and tiles the macro, and still came in under run L, because the sizings reran from committed sizes that had not moved. The spec and fault steps took about half of run L's time, with the same benches, and we did not work out why. Run L shared the machine with two other ngspice jobs. tcltest grew by the tests of the port tables, the gates and router, the control block and the macro plan.

The iterated sizing of issue 15 costs one pass of run X, 4.7 minutes on two cores, for each step of the fixed point. The committed sizes came back unchanged in the first pass, so `make fixpoint` stops there. `make` itself repeats `mimsize replica` and `mimsize control` for the [[rebuilt]] check and now also extracts the macro and the control leaf, and the replica's 35 split runs on the slice deck cost about three times the CPU of the old deck's runs.

Run S takes 34 of its 60 minutes. The spec step now runs the pattern bench at ten corner temperatures on the extracted macro, and those ten runs of about 4 minutes each on one core (run Q) take about 20 of its 24 minutes. The latch fault's check fails before it runs any sample while the last full run has no least split (Read and write note), so the fault step did not grow. Once the split is measured, the fault step will run 40 saoffset samples on the clean copy and 40 on the planted one, about 4 minutes each on two cores (run R), and the whole run will come to about 42 minutes.

Run Y takes 40 of its 60 minutes. `make` grew by 127 s over run S, mostly the replica's 35 split runs on the slice deck and the extraction of the macro and the control leaf, which `make` now does before sizing. tcltest grew by 107 s with test control-10.12, which runs a stage deck on the extracted macro at ss and 85 C, and the new tests of the stage table and the fixed point.

