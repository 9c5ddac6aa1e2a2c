# Dryspan build: netlists, controller, bench data, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := ds_bias ds_vcm ds_unit ds_msb_array ds_fine_element ds_fine_array ds_dither_array ds_ota ds_feedback ds_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl bench test clean cm-seeds crossings model-noise-floor
.DELETE_ON_ERROR:

all: netlist rtl bench layout

# Schematics to SPICE
# xschem needs ~/.xschem to exist, and a private undo store so that parallel runs do not collide.
netlist: $(NETLISTS)

# The netlist is written under a temporary name and moved, so a simulation never reads half a file.
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F).tmp $< > $@.log 2>&1
	@grep -q '^\.subckt $*\b' $@.tmp || { echo "$@: no .subckt $* (see $@.log)"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

clean:
	rm -rf build

# ds_vcm with its amplifier output (VG) cut from the core gates, for the loop bench's double
# injection: the drains of XMLO and XMINN move to VGX, and the loop closes again through a probe.
netlist: build/netlist/ds_vcm_open.spice

build/netlist/ds_vcm_open.spice: build/netlist/ds_vcm.spice
	sed -e 's/^\.subckt ds_vcm /.subckt ds_vcm_open /' -e 's/^\(XMLO\|XMINN\) VG /\1 VGX /' $< > $@.tmp
	@test $$(grep -c '^XM\(LO\|INN\) VGX ' $@.tmp) = 2 || { echo "$@: amplifier drains not found"; exit 1; }
	@mv $@.tmp $@

# Drawn arrays from the kit's devices; Magic prints the centroid of every class and group.
# Magic reads stdin after a failed script, so it gets /dev/null and must leave a new GDS.
.PHONY: layout picture
ARRAYS := ds_msb_array ds_fine_array ds_dither_array
layout: $(ARRAYS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "$@: not written (see $(@D)/$*.log)"; exit 1; }
	@grep -E '^(centroid|unit|array) ' $(@D)/$*.log

picture: $(ARRAYS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd script=layout/$*.tcl

# Controller for d_cosim
rtl: build/rtl/ds_controller_cosim.vvp

build/rtl/ds_controller_cosim.vvp: rtl/ds_controller.sv sim/ds_controller_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ds_controller_cosim -o $@ $^

# Bench ADC transfer from its INL case
bench: build/bench/bench_adc.spice

# Case 0 is the bow, case 1 the missing code; the function bench's adc_case parameter picks one.
ADC_CASES := tests/cases/bench_adc_inl.txt tests/cases/bench_adc_missing_code.txt

build/bench/bench_adc.spice: $(ADC_CASES) tools/dsmeas/benchadc.py
	@mkdir -p $(@D)
	PYTHONPATH=tools $(PYTHON) -m dsmeas.benchadc $@ $(ADC_CASES)

# Control sources of the dc, power and unit benches
bench: build/bench/dc_codes.spice build/bench/power_codes.spice build/bench/unit_codes.spice

build/bench/%_codes.spice: tools/dsmeas/stairs.py
	@mkdir -p $(@D)
	PYTHONPATH=tools $(PYTHON) -m dsmeas.stairs $* $@

# Tests of the measurement code and the controller
test: bench
	$(PYTHON) tests/run.py

# Sweeps outside CI, recorded in doc/ with their failures

# Output common mode over 30 fixed mismatch seeds at tt and slow, both ranges, on the schematics
CM_SEEDS := 30
cm-seeds: all
	rm -rf build/sweeps/cm_seeds
	-signoff sim signoff/dryspan.toml dc --corner tt,slow --samples $(CM_SEEDS) --at upper=0,1 --schematic \
	    --out build/sweeps/cm_seeds
	PYTHONPATH=tools $(PYTHON) -m dsmeas.sweep seeds build/sweeps/cm_seeds/spec/dc cm_error_signed_mv 25 \
	    doc/common_mode_seeds.md "make cm-seeds"

# Short benches once at the crossings of sweeps/crossings.toml, without mismatch, on the schematics
CROSSINGS := ff_lowv_hot,ss_bcs_cold,ff_wcs_hot,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := settle loop startup carry dc
crossings: all
	rm -rf build/sweeps/crossings
	-for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --schematic \
	        --out build/sweeps/crossings/$$bench; \
	done
	PYTHONPATH=tools $(PYTHON) -m dsmeas.sweep crossings doc/crossings.md "make crossings" \
	    $(CROSSING_BENCHES:%=build/sweeps/crossings/%/spec)

# Model ADC profile with random DNL, from its generator and fixed seed
tests/cases/model_adc_random.txt: tools/dsmeas/adcprofile.py
	PYTHONPATH=tools $(PYTHON) -m dsmeas.adcprofile $@

# Model noise floor: the model bench's search over 20 noise seeds on both ranges with the block
# parameters of one slow run without mismatch. The sign-off configuration must hold the model bench.
MODEL_CONFIG ?= signoff/dryspan.toml
MODEL_PROFILES := tests/cases/model_adc_bow.txt tests/cases/model_adc_segments.txt \
    tests/cases/model_adc_random.txt tests/cases/model_adc_missing_code.txt
NOISE_FLOOR_SEEDS := 20
model-noise-floor: all
	rm -rf build/sweeps/model_noise_floor
	signoff sim $(MODEL_CONFIG) model --corner slow --samples 0 --out build/sweeps/model_noise_floor
	PYTHONPATH=tools $(PYTHON) -m dsmeas.model --noise-floor \
	    build/sweeps/model_noise_floor/spec/model/slow/blocks/stimulus.txt $(NOISE_FLOOR_SEEDS) \
	    doc/model_noise_floor.md '`make model-noise-floor`' $(MODEL_PROFILES)

# Datasheet plots from the run folders of the last `signoff run signoff/dryspan.toml`; needs matplotlib
PLOT_PYTHON ?= $(PYTHON)
SIGNOFF_SPEC ?= build/signoff/dryspan/spec
.PHONY: plots
plots:
	$(PLOT_PYTHON) tools/datasheet_plots.py $(SIGNOFF_SPEC) doc/plots

# Fine rotation in the model: the model bench at slow over 5 samples, then the same searches with a
# copy of the controller that keeps the static fine order, each with the fine span as built and
# made ideal, and the ideal stimulus with one element 5% high
.PHONY: fine-rotation
FINE_ROTATION_SAMPLES := 5
fine-rotation: all
	rm -rf build/sweeps/fine_rotation
	-signoff sim $(MODEL_CONFIG) model --corner slow --samples $(FINE_ROTATION_SAMPLES) -j 2 \
	    --out build/sweeps/fine_rotation
	PYTHONPATH=tools $(PYTHON) -m dsmeas.model --fine-rotation build/sweeps/fine_rotation/spec/model \
	    doc/fine_rotation.md '`make fine-rotation`' $(MODEL_PROFILES)
