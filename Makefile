# Hubsdm build, simulation and tests

CELLS := bias integrator1 integrator2 quantizer clock_generator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/hubsdm.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout setup sim test signoff crossings clean
.DELETE_ON_ERROR:

all: netlists layout

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: build/layout/integrator1.gds build/layout/integrator1_extracted.spice

build/layout/integrator1.gds: layout/integrator1.tcl
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The simulation netlist of the drawn core, with its parallel fingers merged
build/layout/integrator1_extracted.spice: layout/extract.tcl build/layout/integrator1.gds build/netlist/integrator1.spice
	$(MAGIC) $< </dev/null
	@grep -q '^\.ends' $@ || { echo "magic wrote no complete $@"; rm -f $@; exit 1; }

setup:
	@python3 -c 'import pytest, numpy, scipy' 2>/dev/null || python3 -m pip install --quiet pytest numpy scipy

sim: all
	signoff sim $(CONFIG) modulator --corner typical --at fast=0 --at vin=0.5

test: setup all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/integrator1.toml
	signoff run $(CONFIG)

# The bitstream at the ends of the input common-mode range, and the shortest bench of each
# block at the crossings of the supply, temperature and passive ranges, all outside CI.
# Settling is held at an input common mode of 1.5 V, because --corner would also move its
# two end-of-range rows to every crossing. Every run is made even after a miss, and the
# target then fails.
crossings: CROSSED := slow,fast_low_supply,slow_fast_passives,fast_slow_passives
crossings: all
	status=0; \
	signoff sim $(CONFIG) modulator --corner slow --at fast=0,1 --at vin=0.5 --at icm=1.65 \
	  --out build/signoff/crossings_icm_high || status=1; \
	signoff sim $(CONFIG) modulator --corner fast --at fast=0,1 --at vin=0.5 --at icm=1.35 \
	  --out build/signoff/crossings_icm_low || status=1; \
	signoff sim crossings/hubsdm.toml startup --corner $(CROSSED) -j 4 \
	  --out build/signoff/crossings_startup || status=1; \
	signoff sim crossings/hubsdm.toml phases --corner $(CROSSED) --at fast=1 -j 4 \
	  --out build/signoff/crossings_phases || status=1; \
	signoff sim crossings/hubsdm.toml settling --corner $(CROSSED) --at fast=1 --at icm=1.5 -j 4 \
	  --out build/signoff/crossings_settling || status=1; \
	signoff sim crossings/hubsdm.toml coefficients --corner $(CROSSED) -j 4 \
	  --out build/signoff/crossings_coefficients || status=1; \
	signoff sim crossings/hubsdm.toml loop_gain --corner $(CROSSED) -j 4 \
	  --out build/signoff/crossings_loop_gain || status=1; \
	exit $$status

# The offset samples of offset_chopped with integrator1's chopper held static, outside CI
.PHONY: offset-static
offset-static: all
	signoff sim crossings/hubsdm.toml offset_static --corner typical -j 4 --out build/signoff/offset_static

clean:
	rm -rf build
