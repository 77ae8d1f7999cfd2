# ----------------------------------------------------------------------------
# Makefile    Views, sign-off and tests of fumsizer
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: views signoff test clean
.SECONDEXPANSION:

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

build/gds/%.gds: cells/$$*/$$*.layout.tcl cells/$$*/$$*.params.tcl magic/draw.tcl
	@mkdir -p build/mag build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/mag/$*.log 2>&1 \
	    || { tail -20 build/mag/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/mag/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: views
	signoff run signoff/harvester.toml

test:
	$(PYTHON) -m pytest -q
	$(MAKE) views
	$(MAKE) signoff

clean:
	rm -rf build
