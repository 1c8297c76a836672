# mimcolumnsizer

We design `colbuf16x12`, a 16-word by 12-bit single-port SRAM macro that buffers the words of a two-step column ADC for an image sensor. It is drawn on SKY130 for 1.2 V with our own bitcell and periphery. The Tcl package `mim` sizes it (`mimsize`), places its hand-drawn leaves in Magic (`mimtile`) and writes its views (`mimviews`). A StrongARM comparator from the same latch generator is the second proof block.

The design is described in doc/, starting with the design review table (doc/design_review.rst) and the run budget (doc/run_budget.md).

## Set-up

On a fresh machine with the tools below:

    make          # model tables, sizes, leaves, colslice, rowslice and the macro colbuf16x12, with their GDS and LEF
    make test     # tcltest, then signoff on every configuration, then signoff/pending

`make` writes the model tables and sizes under build/, where signoff holds them to the committed ones in tests/cases/models and sizes/. `make sizes` rewrites the committed ones. `make test` builds what it needs first.

The pattern bench (bench/pattern.sp) is written from tests/cases/patterns/main.pat by `make decks`. `make stages` prints the stage table of the extracted macro at tt 27 C, ss 85 C and fs 0 C (doc/control.md), and `make fixpoint` sizes the replica and the control block, draws and extracts the macro, and sizes again until no width moves by more than one grid step. `make offset-budget` is the latch fault's own check, and `make offset-record` writes the figures of the last full signoff run that it holds the offset to (doc/readwrite.md). The comparator and the views join `make` as they are built. CI runs `.ci/run`, which installs missing apt packages, checks every tool, runs both commands and prints the time of each step.

## Using the tool

The package loads in tclsh from any folder:

    $ tclsh
    % lappend auto_path /path/to/mimcolumnsizer/tcl
    % package require mim
    % mimsize bitcell -help

In Magic we start with the kit's start-up file and load it the same way, so that `mimtile` draws in the open layout window:

    $ magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/mimcolumnsizer/tcl
    % package require mim
    % mimtile leaf senseamp -out /tmp/leaves

The shell wrappers in bin/ take the same arguments (`bin/mimsize bitcell -help`), and `bin/mimtile` runs Magic without a window. Default paths (model tables, sizes files, run folders and leaves) are taken from the project's root, and a path that is given is taken from the current folder. `-help` on any command prints every option with its default and unit.

| command | example |
|---|---|
| `mimsize model` | `mimsize model -corners {tt ss ff sf fs} -temp {0 27 85}` |
| `mimsize bitcell` | `mimsize bitcell -vdd 1.2 -corners {tt ss} -temp {27} -out /tmp/bitcell.tcl` |
| `mimsize senseamp` | `mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7` |
| `mimsize writedriver` | `mimsize writedriver -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 27 85}` |
| `mimtile leaf` | `mimtile leaf outlatch -out build/leaf` |
| `mimsize replica` | `mimsize replica -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 85} -split {150 250} -k 2` |
| `mimsize control` | `mimsize control -vdd 1.2 -corner ss -temp 85 -macro_extracted ""` |
| `mimtile column` | `mimtile column -rows 16 -tap_every 8 -leaves build/leaf -out build/colslice` |
| `mimtile rows` | `mimtile rows -rows 16 -tap_every 8 -leaves build/leaf -out build/rowslice` |
| `mimtile macro` | `mimtile macro -words 16 -bits 12 -leaves leaf/ -out build/colbuf16x12` |

A sizing over fewer corners, temperatures or samples than the full set does not replace a committed sizes file unless `-out` names a file or `-force` is given. When a sizes file is replaced, each size that changed is printed with its old and new value, and the file's first line records every option that bears on the result. `mimsize replica` reads the bitline wiring from the extracted colslice, which `signoff extract signoff/colbuf16x12.toml colslice` writes to build/extracted (`make` does this first), and runs its split on a slice deck with the wiring of the extracted macro. `mimsize control` also reads the extracted rowslice, and the extracted macro unless `-macro_extracted ""` is given. `mimtile macro` reads the leaf plans from the scripts under `-leaves` and places the drawn leaves, colslice and rowslice from build/ (`-cells`). `mimsize comparator` and `mimviews` are not built yet and say so.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the `mim` package and its tests (tcltest) |
| Magic 8.3 | leaf layouts, tiling, GDS and LEF |
| netgen | LVS, inside signoff |
| ngspice 45 with the kit's combined models | every simulation |
| KLayout | DRC, inside signoff |
| Icarus Verilog | the behavioural model's pattern run |
| `signoff` | the project's sign-off |
| SKY130 (`$PDK_ROOT/sky130A`) | the process kit |

`signoff` is the sign-off command of this machine, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## Layout of the repository

| folder | holds |
|---|---|
| tcl/mim/ | the Tcl package |
| bin/ | shell wrappers of the commands |
| sizes/ | sizing results read by leaves and schematics |
| leaf/ | one Magic Tcl script per leaf, with its schematic procedure |
| bench/ | ngspice decks for signoff and their post scripts |
| signoff/ | configurations, copies of the locked limits, pending list |
| lef/ | committed LEF views |
| doc/ | design notes |
| tests/ | tcltest files, our own cases, fixtures and fault patches |
