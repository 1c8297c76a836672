# Run budget

CI must end within 60 minutes on two cores. We replace the plan's estimates with measured figures as each part lands. Every figure below names the run that made it.

## Runs

| run | what | where |
|---|---|---|
| A | `.ci/run` on a clean clone of commit d094cd7, with an empty HOME | two cores (`taskset -c 0,1`), 2026-12-19 |
| B | `signoff run signoff/colbuf16x12.toml -v` on the same tree | eight cores, 2026-12-19 |
| C | `ngspice -b` on the butterfly deck that signoff wrote for tt and 27 C, three timed runs after one warm-up, median quoted | one pinned core, 2026-12-19 |
| D | `ngspice -b` on a deck with one `nfet_01v8` and an operating point, with the same model includes, timed as run C | one pinned core, 2026-12-19 |

## Drawn sizes

| item | size | area (um2) | source |
|---|---|---|---|
| bitcell | 3.235 x 1.810 um | 5.86 | leaf plan, run A |
| tap row | 3.235 x 1.000 um | 3.24 | leaf plan, run A |
| colslice, 16 bitcells and 3 tap rows | 3.235 x 31.960 um | 103.39 | `colslice.area_um2`, run A |

The plan's area table assumed 9 um2 for each bitcell. The drawn cell is 35% smaller, so the array comes to about 1120 um2 instead of 1730 um2.

## Signoff steps

| check | two cores, run A (s) | eight cores, run B (s) | runs |
|---|---|---|---|
| lock, rebuilt, lef | 0 | 0 | |
| pex | 2 | 1 | |
| lvs | 2 | 1 | |
| drc | 9 | 9 | |
| spec | 76 | 26 | 13 butterfly runs |
| faults | 141 | 72 | 4 faults, with 13 butterfly runs and one drc and one lvs |
| whole signoff run | part of make test, 221 | 98 | |

## Simulation cost

| run | wall time (s) | source |
|---|---|---|
| ngspice start-up with the combined models, one device | 0.31 | run D |
| one butterfly run (two extracted colslices, 1201 DC points), start-up included | 3.05 | run C |

The plan assumed about 8 s of library loading per ngspice run. The combined models that signoff includes load in about 0.3 s, so a count of short runs is much cheaper than planned.

## CI

| step | time on two cores, run A (s) |
|---|---|
| install packages and check tools | 1 |
| make | 2 |
| make test (tcltest and signoff) | 221 |
| whole `.ci/run` | 224 |
