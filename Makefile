# ----------------------------------------------------------------------------
# Makefile    Views, sign-off and tests of fumsizer
# ----------------------------------------------------------------------------

PDK      ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT is not set; the machine's environment names the folder of the PDKs)
endif
PYTHON   ?= python3

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := phase_gen ring_osc

# Crossing conditions of signoff/crossings.toml, run outside CI
CROSSING_CORNERS := ss_hot_low ff_cold_high ff_hot_low sf_typical fs_typical \
                    ss_cold_passives_low ff_hot_passives_high tt_passives_high tt_passives_low
empty     :=
space     := $(empty) $(empty)
comma     := ,
CROSSINGS := $(subst $(space),$(comma),$(strip $(CROSSING_CORNERS)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: size calibrate calibrate-clock clock views signoff test crossings clean
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

TOPOLOGY := topologies/solar_piezo.toml
TABLES   := fumsizer/data/devices_sky130.tsv

size:
	$(PYTHON) -m pip install -q -e ".[test]"
	fumsizer size $(TOPOLOGY) -o build/size

# The device tables are committed; this remakes them from ngspice
calibrate:
	fumsizer calibrate --corners signoff/harvester.limits.toml --corners signoff/crossings.toml -o $(TABLES)

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

CLOCK_TABLE := fumsizer/data/clock_sky130.tsv
PHASE_TABLE := fumsizer/data/phase_sky130.tsv

# The clock tables are committed; this remakes them from ngspice
calibrate-clock:
	fumsizer calibrate-clock --corners signoff/harvester.limits.toml -o $(CLOCK_TABLE) --phase-table $(PHASE_TABLE)

# Both parameter files from the clock tables, with the report in build/clock
clock:
	rm -rf build/clock
	fumsizer clock -o build/clock
	cp build/clock/ring_osc.params.tcl cells/ring_osc/ring_osc.params.tcl
	cp build/clock/phase_gen.params.tcl cells/phase_gen/phase_gen.params.tcl

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views: $(NETLISTS) $(LAYOUTS)

# xschem keeps state in ~/.xschem and fails without it
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.params.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "source cells/$*/$*.params.tcl; set top_is_subckt 1; set lvs_netlist 1; set undo_type memory" \
	    -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# Magic exits 0 after an error in a script, so an old GDS must not survive
build/gds/%.gds: cells/$$*/$$*.layout.tcl cells/$$*/$$*.params.tcl magic/draw.tcl
	@mkdir -p build/mag build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/mag/$*.log 2>&1 \
	    || { tail -20 build/mag/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/mag/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: views
	signoff run signoff/harvester.toml

# The shortest bench of each cell, once at each crossing
crossings: views
	@mkdir -p build/crossings
	signoff sim signoff/crossings.toml phases --corner $(CROSSINGS) --samples 0 \
	    | tee build/crossings/phases.txt
	signoff sim signoff/crossings.toml osc --corner $(CROSSINGS) --samples 0 \
	    | tee build/crossings/osc.txt

test:
	$(PYTHON) -m pytest -q
	$(MAKE) views
	$(MAKE) signoff

clean:
	rm -rf build
