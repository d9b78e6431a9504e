# Hubsdm build, simulation and tests

CELLS := bias integrator1 integrator2 quantizer clock_generator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/hubsdm.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
REGENERATED := $(CELLS:%=build/sch/%.sch)

.PHONY: all schematics netlists setup sim test signoff clean
.DELETE_ON_ERROR:

all: netlists $(REGENERATED)

schematics: $(CELLS:%=xschem/%.sch)

# CI sets FROZEN, so that it netlists the committed schematics as they are and
# the rebuilt check compares them with fresh ones in build/sch.
ifndef FROZEN
xschem/%.sch: xschem/src/%.tcl tools/mksch.tcl
	tclsh tools/mksch.tcl $< $@
endif

build/sch/%.sch: xschem/src/%.tcl tools/mksch.tcl
	@mkdir -p $(@D)
	tclsh tools/mksch.tcl $< $@

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

setup:
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest

sim: netlists
	signoff sim $(CONFIG) modulator --corner typical --at fast=0 --at vin=0.5

test: setup all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
