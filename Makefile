# dineg: `make` characterises and signs off negres_core and writes the datasheet;
# `make test` runs the tests CI runs. One target per flow step; each step is tcl/flow.tcl.
KIT ?= ihp-sg13g2
export DINEG_KIT := $(KIT)
FLOW := tclsh tcl/flow.tcl
CORNERS := tt ss ff

.PHONY: all cdl layout drc lvs pex lef iv iv-pex datasheet spec test clean

all: datasheet

cdl:
	$(FLOW) cdl
layout: cdl
	$(FLOW) layout
drc: layout
	$(FLOW) drc
lvs: layout
	$(FLOW) lvs
pex: layout
	$(FLOW) pex
lef: layout
	$(FLOW) lef
# I-V characterisation of the schematic at typical and the extreme corners
iv:
	for c in $(CORNERS); do $(FLOW) iv -view sch -corner $$c || exit 1; done
# the same bench on the RC-extracted layout
iv-pex: pex
	$(FLOW) iv -view pex -corner tt
datasheet: iv iv-pex drc lvs lef
	$(FLOW) datasheet
	$(FLOW) spec
spec:
	$(FLOW) spec

test:
	tclsh tests/run.tcl

clean:
	rm -rf runs
