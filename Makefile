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

.PHONY: all sizes models fixpoint leaves colslice rowslice macro decks stages test signoff offset-budget offset-record pending clean

SIZED := build/sizes/bitcell.tcl build/sizes/senseamp.tcl build/sizes/writedriver.tcl build/sizes/replica.tcl \
	build/sizes/control.tcl
REPLICA_TEMPS := 0 85
VIEWS := build/colslice/colslice.gds build/colslice/colslice.lef build/rowslice/rowslice.gds build/rowslice/rowslice.lef \
	build/colbuf16x12/colbuf16x12.gds build/colbuf16x12/colbuf16x12.lef

all: build/models/alpha.tsv $(SIZED) leaves colslice rowslice macro build/extracted/control.spice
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

# The replica's split runs on the slice deck with the extracted macro's
# wiring. k is held at 2, because there DONE hangs on its detector and its
# load, and more cells on RWL only slow RWL (Row side note).
REPLICA := -vdd 1.2 -corners '$(CORNERS)' -temp '$(REPLICA_TEMPS)' -split '150 250' -k 2
build/sizes/replica.tcl: build/extracted/colbuf16x12.spice build/extracted/colslice.spice build/extracted/rowslice.spice tests/cases/models/alpha.tsv $(wildcard sizes/*.tcl) $(wildcard leaf/*.tcl) $(TCL)
	bin/mimsize replica $(REPLICA) -out $@

build/extracted/colslice.spice: build/colslice/colslice.gds
	signoff extract signoff/colbuf16x12.toml colslice

# The control block's drivers see the wiring of the slices and their own
# drawn drains, and its write delay runs at ss and 85 C. With the extracted
# macro's wiring the gates grow past what the control leaf's router can
# join (Control block note), so that count is left out.
CONTROL := -vdd 1.2 -corner ss -temp 85 -macro_extracted ""
build/sizes/control.tcl: build/extracted/colslice.spice build/extracted/rowslice.spice tests/cases/models/alpha.tsv $(wildcard sizes/*.tcl) $(wildcard leaf/*.tcl) $(TCL)
	bin/mimsize control $(CONTROL) -out $@

build/extracted/rowslice.spice: build/rowslice/rowslice.gds
	signoff extract signoff/colbuf16x12.toml rowslice

build/extracted/control.spice: build/leaf/control.mag
	signoff extract signoff/colbuf16x12.toml control

build/extracted/colbuf16x12.spice: build/colbuf16x12/colbuf16x12.gds
	signoff extract signoff/colbuf16x12.toml colbuf16x12

# The write driver is sized last among the column's leaves, with the cell and
# the column around it, and the replica after the column is drawn.
sizes: models
	bin/mimsize bitcell -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'
	bin/mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7
	bin/mimsize writedriver -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'
	$(MAKE) colslice build/extracted/colslice.spice
	bin/mimsize replica $(REPLICA)
	$(MAKE) rowslice build/extracted/rowslice.spice
	bin/mimsize control $(CONTROL)

models:
	bin/mimsize model -corners '$(CORNERS)' -temp '$(TEMPS)'

# FIXED POINT
# The timed lines are sized on the extraction of the layout drawn from their
# own sizes: size the replica and the control block, draw, extract and size
# again, until no width moves by more than one grid step.
FIXPOINT_PASSES := 5
fixpoint: macro build/extracted/colbuf16x12.spice
	@for pass in $$(seq 1 $(FIXPOINT_PASSES)); do \
		mkdir -p build/fixpoint/$$pass && cp sizes/control.tcl sizes/replica.tcl build/fixpoint/$$pass/ && \
		bin/mimsize replica $(REPLICA) && \
		bin/mimsize control $(CONTROL) || exit 1; \
		result=$$(MIM_ROOT=$(CURDIR) tclsh tcl/mim/shell_main.tcl mim::control::fixpoint_pass build/fixpoint/$$pass sizes) || exit 1; \
		printf 'fixpoint pass %s: %s\n' $$pass "$$result"; \
		[ "$$result" = fixed ] && exit 0; \
		$(MAKE) --no-print-directory macro build/extracted/colbuf16x12.spice build/extracted/rowslice.spice \
			build/extracted/control.spice || exit 1; \
	done; \
	echo "fixpoint: the sizes still move after $(FIXPOINT_PASSES) passes"; exit 1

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

# The stage table of the extracted macro at tt 27 C, ss 85 C and fs 0 C
stages: build/extracted/colbuf16x12.spice
	MIM_ROOT=$(CURDIR) tclsh tcl/mim/shell_main.tcl mim::stages::run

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
