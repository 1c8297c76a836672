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

## Drawn sizes

| item | size | area (um2) | source |
|---|---|---|---|
| bitcell | 3.235 x 2.020 um | 6.53 | leaf plan, run B |
| tap row | 3.235 x 1.120 um | 3.62 | leaf plan, run B |
| colslice, 16 bitcells, 3 tap rows and the periphery | 3.235 x 63.775 um | 206.31 | `colslice.area_um2`, run B |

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

## Simulation cost

| run | wall time (s) | source |
|---|---|---|
| ngspice start-up, corner written out as includes | 0.23 to 0.31 | run D, two timings |
| ngspice start-up, `.lib` call into the combined library | 8.9 | run E |
| one butterfly run (two extracted colslices without periphery, 1201 DC points), start-up included | 3.05 | run C, at commit d094cd7 |
| one saoffset sample (extracted colslice, 16 transients in one run) | 14.5 | run C |
| one writetrip run (two extracted colslices, two 2 us ramps) | 8.2 | run C |
| one `mimsize senseamp` sample (sense amplifier schematic) | 1.0 | run C |
| one `mimsize writedriver` run (column schematic, one 2 us ramp) | 0.48 | run C |
| `mimsize model`, 15 runs, one core / every core | 13.9 / 9.8 | run F |
| `mimsize bitcell`, one core / every core | 30.4 / 17.3 | run F |
| `mimsize senseamp`, 320 runs, one core / every core | 392 / 65 | run G |
| `mimsize writedriver`, every core | 62 | run G |

The plan assumed about 8 s of library loading per ngspice run, which is what a `.lib` call costs. signoff writes the corner's section out as includes, and `mim::spice::header` does the same, so a count of short runs is cheap. The 40 saoffset samples are now the largest single cost of a signoff run, about 10 core-minutes, and every fault that touches the offset rows will repeat them.

## CI

| step | time on two cores, run A (s) |
|---|---|
| install packages and check tools | 1 |
| make (model tables, the three sizings, leaves, colslice) | 387 |
| make test, tcltest (188 cases) | 69 |
| make test, signoff spec (61 runs) | 590 |
| make test, signoff faults (5 faults) | 528 |
| make test, whole | 1188 |
| whole `.ci/run` | 1576 |

Run A used commit cfb5bb0. The whole run takes 26 of its 60 minutes. The three sizings in `make` (rebuilt so that signoff can hold the committed sizes to them) take about 6 minutes, and the 40 saoffset samples most of the spec step.
