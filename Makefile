SHELL := /bin/bash

LEAVES := bitcell taprow
LEAF_MAG := $(LEAVES:%=build/leaf/%.mag)
TCL := $(wildcard tcl/mim/*.tcl)

.PHONY: all leaves colslice test signoff pending clean

all: leaves colslice

# LEAVES
leaves: $(LEAF_MAG)

build/leaf/%.mag: leaf/%.tcl leaf/rules.tcl $(wildcard sizes/*.tcl) $(TCL)
	bin/mimtile leaf $* -out build/leaf

# COLUMN
colslice: build/colslice/colslice.gds

build/colslice/colslice.gds: $(LEAF_MAG) $(TCL)
	bin/mimtile column -rows 16 -tap_every 8 -leaves build/leaf -out build/colslice

# CHECKS
test: all
	tclsh tests/all.tcl
	signoff run signoff/colbuf16x12.toml
	@$(MAKE) --no-print-directory pending

signoff: all
	signoff run signoff/colbuf16x12.toml

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
