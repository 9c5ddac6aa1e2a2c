# Dryspan build: netlists, controller, bench data, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := ds_bias ds_vcm ds_unit ds_msb_array ds_fine_array ds_dither_array ds_ota ds_feedback
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test clean
.DELETE_ON_ERROR:

all: netlist rtl

# Schematics to SPICE
# xschem needs ~/.xschem to exist, and a private undo store so that parallel runs do not collide.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $* (see $@.log)"; rm -f $@; exit 1; }

clean:
	rm -rf build
