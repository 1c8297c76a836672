SHELL := /bin/bash

# The sizings are independent, and each leaves a core idle in its serial
# search runs, so two run side by side. Their output is kept in one piece, but
# the check steps are marked with + so that theirs shows as it comes.
MAKEFLAGS += --jobs=2 --output-sync=target

LEAVES := bitcell taprow precharge writedriver senseamp outlatch datalatch decoder replica replicaoff replicabot
LEAF_MAG := $(LEAVES:%=build/leaf/%.mag)
TCL := $(wildcard tcl/mim/*.tcl)

CORNERS := tt ss ff sf fs
TEMPS := 0 27 85

.PHONY: all sizes models leaves colslice rowslice macro decks test signoff offset-budget offset-record pending clean

SIZED := build/sizes/bitcell.tcl build/sizes/senseamp.tcl build/sizes/writedriver.tcl build/sizes/replica.tcl \
	build/sizes/control.tcl
REPLICA_TEMPS := 0 85
VIEWS := build/colslice/colslice.gds build/colslice/colslice.lef build/rowslice/rowslice.gds build/rowslice/rowslice.lef \
	build/colbuf16x12/colbuf16x12.gds build/colbuf16x12/colbuf16x12.lef

all: build/models/alpha.tsv $(SIZED) leaves colslice rowslice macro
	@printf 'layout views:\n'
	@printf '  %s\n' $(VIEWS)

# SIZES
# The committed tables and sizes are rebuilt under build/ for signoff to
# compare. make sizes writes new ones in place.
build/models/alpha.tsv: tcl/mim/model.tcl tcl/mim/spice.tcl
	bin/mimsize model -corners '$(CORNERS)' -temp '$(TEMPS)' -out build/models -work build/mimsize/model

build/sizes/bitcell.tcl: tests/cases/models/alpha.tsv $(TCL) leaf/bitcell.tcl
	bin/mimsize bitcell -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)' -out $@

build/sizes/senseamp.tcl: tests/cases/models/alpha.tsv $(TCL)
	bin/mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7 -out $@

build/sizes/writedriver.tcl: $(wildcard sizes/*.tcl) $(wildcard leaf/*.tcl) $(TCL)
	bin/mimsize writedriver -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)' -out $@

# The replica reads the bitline's wiring from the extracted column.
build/sizes/replica.tcl: build/extracted/colslice.spice tests/cases/models/alpha.tsv $(wildcard sizes/*.tcl) $(wildcard leaf/*.tcl) $(TCL)
	bin/mimsize replica -vdd 1.2 -corners '$(CORNERS)' -temp '$(REPLICA_TEMPS)' -split '150 250' -out $@

build/extracted/colslice.spice: build/colslice/colslice.gds
	signoff extract signoff/colbuf16x12.toml colslice

# The control block's drivers see the wiring of both slices, and its write
# delay runs at ss and 85 C.
build/sizes/control.tcl: build/extracted/colslice.spice build/extracted/rowslice.spice tests/cases/models/alpha.tsv $(wildcard sizes/*.tcl) $(wildcard leaf/*.tcl) $(TCL)
	bin/mimsize control -vdd 1.2 -corner ss -temp 85 -out $@

build/extracted/rowslice.spice: build/rowslice/rowslice.gds
	signoff extract signoff/colbuf16x12.toml rowslice

# The write driver is sized last among the column's leaves, with the cell and
# the column around it, and the replica after the column is drawn.
sizes: models
	bin/mimsize bitcell -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'
	bin/mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7
	bin/mimsize writedriver -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'
	$(MAKE) colslice build/extracted/colslice.spice
	bin/mimsize replica -vdd 1.2 -corners '$(CORNERS)' -temp '$(REPLICA_TEMPS)' -split '150 250'
	$(MAKE) rowslice build/extracted/rowslice.spice
	bin/mimsize control -vdd 1.2 -corner ss -temp 85

models:
	bin/mimsize model -corners '$(CORNERS)' -temp '$(TEMPS)'

# LEAVES
leaves: $(LEAF_MAG) build/leaf/control.mag

build/leaf/%.mag: $(wildcard leaf/*.tcl) $(wildcard sizes/*.tcl) $(TCL)
	bin/mimtile leaf $* -out build/leaf

# COLUMN
colslice: build/colslice/colslice.gds

build/colslice/colslice.gds: $(LEAF_MAG) $(TCL)
	bin/mimtile column -rows 16 -tap_every 8 -leaves build/leaf -out build/colslice

# ROWS
rowslice: build/rowslice/rowslice.gds

build/rowslice/rowslice.gds: $(LEAF_MAG) $(TCL)
	bin/mimtile rows -rows 16 -tap_every 8 -leaves build/leaf -out build/rowslice

# MACRO
macro: build/colbuf16x12/colbuf16x12.gds

build/colbuf16x12/colbuf16x12.gds: $(LEAF_MAG) build/leaf/control.mag build/colslice/colslice.gds build/rowslice/rowslice.gds $(TCL)
	bin/mimtile macro -words 16 -bits 12 -leaves leaf/ -out build/colbuf16x12

# BENCHES
# The pattern deck is committed, and tests/pattern.test holds it to its
# generator. make decks writes it in place.
decks:
	MIM_ROOT=$(CURDIR) tclsh tcl/mim/shell_main.tcl mim::pattern::write tests/cases/patterns/main.pat bench/pattern.sp

# CHECKS
# The record of the last full run must match the run that make test just
# made, or the latch fault was judged against stale figures.
test: all
	+tclsh tests/all.tcl
	+signoff run signoff/colbuf16x12.toml
	tclsh bench/offset_budget.tcl compare
	@$(MAKE) --no-print-directory pending

# The latch fault's own check, and the record that it holds the samples to
offset-budget: build/colslice/colslice.gds
	tclsh bench/offset_budget.tcl check

offset-record:
	tclsh bench/offset_budget.tcl record

signoff: all
	+signoff run signoff/colbuf16x12.toml

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
