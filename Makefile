SHELL := /bin/bash

# The sizings are independent, and each leaves a core idle in its serial
# search runs, so two run side by side. Their output is kept in one piece, but
# the check steps are marked with + so that theirs shows as it comes.
MAKEFLAGS += --jobs=2 --output-sync=target

LEAVES := bitcell taprow precharge writedriver senseamp outlatch datalatch
LEAF_MAG := $(LEAVES:%=build/leaf/%.mag)
TCL := $(wildcard tcl/mim/*.tcl)

CORNERS := tt ss ff sf fs
TEMPS := 0 27 85

.PHONY: all sizes models leaves colslice test signoff pending clean

SIZED := build/sizes/bitcell.tcl build/sizes/senseamp.tcl build/sizes/writedriver.tcl
VIEWS := build/colslice/colslice.gds build/colslice/colslice.lef

all: build/models/alpha.tsv $(SIZED) leaves colslice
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

# The write driver is sized last, with the cell and the column around it.
sizes: models
	bin/mimsize bitcell -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'
	bin/mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7
	bin/mimsize writedriver -vdd 1.2 -corners '$(CORNERS)' -temp '$(TEMPS)'

models:
	bin/mimsize model -corners '$(CORNERS)' -temp '$(TEMPS)'

# LEAVES
leaves: $(LEAF_MAG)

build/leaf/%.mag: $(wildcard leaf/*.tcl) $(wildcard sizes/*.tcl) $(TCL)
	bin/mimtile leaf $* -out build/leaf

# COLUMN
colslice: build/colslice/colslice.gds

build/colslice/colslice.gds: $(LEAF_MAG) $(TCL)
	bin/mimtile column -rows 16 -tap_every 8 -leaves build/leaf -out build/colslice

# CHECKS
test: all
	+tclsh tests/all.tcl
	+signoff run signoff/colbuf16x12.toml
	@$(MAKE) --no-print-directory pending

signoff: all
	+signoff run signoff/colbuf16x12.toml

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
