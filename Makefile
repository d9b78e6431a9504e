# Hubsdm build, simulation and tests

CELLS := bias integrator1 integrator2 quantizer clock_generator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/hubsdm.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists setup sim test signoff crossings clean
.DELETE_ON_ERROR:

all: netlists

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

# The bitstream at the ends of the input common-mode range, outside CI: the top of the
# range at the slow corner and the bottom at the fast corner, in both modes.
crossings: netlists
	signoff sim $(CONFIG) modulator --corner slow --at fast=0,1 --at vin=0.5 --at icm=1.65 \
	  --out build/signoff/crossings_icm_high
	signoff sim $(CONFIG) modulator --corner fast --at fast=0,1 --at vin=0.5 --at icm=1.35 \
	  --out build/signoff/crossings_icm_low

clean:
	rm -rf build
