# Run budget

CI must end within 60 minutes on two cores. We replace the plan's estimates with measured figures as each part lands. Every figure below names the run that made it.

## Runs

| run | what | where |
|---|---|---|
| A | `.ci/run` on a clean clone with an empty HOME, at commit 1218c1d | two cores (`taskset -c 0,1`), 2026-12-19 |
| B | `signoff run signoff/colbuf16x12.toml -v` on the tree of commit 2af1fd1 | eight cores, 2026-12-19 |
| C | `ngspice -b` on the butterfly deck that signoff wrote for tt and 27 C at commit d094cd7, three timed runs after one warm-up, median quoted | one pinned core, 2026-12-19 |
| D | `ngspice -b` on a deck with one `nfet_01v8` and an operating point, with the tt section of the combined library written out as includes, timed as run C | one pinned core, 2026-12-19 |
| E | as run D, with a `.lib` call into the combined library instead | one pinned core, 2026-12-19 |
| F | `bin/mimsize model` and `bin/mimsize bitcell` with the default corners and temperatures, on the tree of commit 2af1fd1, once each with `-jobs 1` under `taskset -c 0` and once with every core | eight-core machine, 2026-12-19 |

## Drawn sizes

| item | size | area (um2) | source |
|---|---|---|---|
| bitcell | 3.235 x 2.020 um | 6.53 | leaf plan, run B |
| tap row | 3.235 x 1.120 um | 3.62 | leaf plan, run B |
| colslice, 16 bitcells and 3 tap rows | 3.235 x 35.680 um | 115.42 | `colslice.area_um2`, run B |

The plan's area table assumed 9 um2 for each bitcell, so the array comes to about 1250 um2 instead of 1730 um2.

## Signoff steps

| check | eight cores, run B (s) | runs |
|---|---|---|
| lock, rebuilt, lef | 0 | |
| pex | 1 | |
| lvs | 1 | |
| drc | 8 | |
| spec | 25 | 13 butterfly runs |
| faults | 72 | 4 faults, with 13 butterfly runs and one drc and one lvs |
| whole signoff run | 98 | |

Run A gives the same steps on two cores in the CI table below.

## Simulation cost

| run | wall time (s) | source |
|---|---|---|
| ngspice start-up, corner written out as includes | 0.23 to 0.31 | run D, two timings |
| ngspice start-up, `.lib` call into the combined library | 8.9 | run E |
| one butterfly run (two extracted colslices, 1201 DC points), start-up included | 3.05 | run C |
| `mimsize model`, 15 runs, one core | 13.9 | run F |
| `mimsize model`, every core | 9.8 | run F |
| `mimsize bitcell`, one core | 30.4 | run F |
| `mimsize bitcell`, every core | 17.3 | run F |

The plan assumed about 8 s of library loading per ngspice run, which is what a `.lib` call costs. signoff writes the corner's section out as includes, and `mim::spice::header` does the same, so a count of short runs is cheap. `mimsize bitcell` stays well under its goal of 2 minutes on one core. Its Tcl hand step and the bisection run one after another, so more cores help it less than they help `mimsize model`.

## CI

| step | time on two cores, run A (s) |
|---|---|
| install packages and check tools | 1 |
| make (model tables, bitcell sizing, leaves, colslice) | 39 |
| make test (tcltest, then signoff with spec 72 s and faults 148 s) | 231 |
| whole `.ci/run` | 271 |

Run A used commit 1218c1d, whose design is that of commit 2af1fd1. Its 114 tcltest cases took 10 s.
