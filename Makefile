# ------------------------------------------------------------------------------
# Makefile  builds, main run and tests of the converter
# ------------------------------------------------------------------------------
CTRL_RTL = rtl/pyramp_ctrl_cosim.sv rtl/pyramp_ctrl.sv
CTRL_LIB = build/ctrl/pyramp_ctrl.so
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYDEPS   = build/pydeps.stamp
GDS      = build/layout/ramp_source.gds
MERGED   = build/extracted/ramp_source.merged.spice
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ADC_LOG  = build/signoff/pyramp_adc.sim.adc/spec/adc/tt/run.log

.PHONY: all ctrl layout extracted picture adc linearity samples model logic flow flow-picture datasheet crossings test pytest signoff clean

all: ctrl extracted

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
$(PYDEPS): requirements.txt
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names the library after an argument ending in .v. With .sv sources
# alone it writes build/ctrl/.so, which is renamed. The adc testbench lists
# the outputs in the order of the generated outputs.h, which is checked.
ctrl: $(CTRL_LIB)

$(CTRL_LIB): $(CTRL_RTL)
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- --top-module pyramp_ctrl_cosim \
		$(addprefix ../../,$(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/ctrl/.so || { cat build/ctrl/vlnggen.log; exit 1; }
	test "$$(grep -o '[a-z_]*,[0-9]*,0)' build/ctrl/_obj_dir/outputs.h | tr '\n' ' ')" = "code_out,12,0) pins_out,23,0) " \
		|| { echo "d_cosim takes the outputs in another order:"; cat build/ctrl/_obj_dir/outputs.h; exit 1; }
	mv build/ctrl/.so $@

# ------------------------------------------------------------------------------
# Ramp source layout
# ------------------------------------------------------------------------------
# Magic reports a Tcl error in its log and still exits 0, so the log is read.
layout: $(GDS)

$(GDS): layout/ramp_source.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/ramp_source.tcl > magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || ! test -f $@; then \
		grep "^Error" build/layout/magic.log; rm -f $@; exit 1; fi

# Magic's netlist (merged= takes the configuration's own netlist away), then
# the same with its parallel units merged, which the benches simulate
extracted: $(MERGED)

$(MERGED): $(GDS) pyramp/merge_parallel.py
	signoff extract -D merged= signoff/ramp_source.toml ramp_source
	python3 -m pyramp.merge_parallel build/extracted/ramp_source.spice $@

picture: $(GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/ramp_source_layout.png

# ------------------------------------------------------------------------------
# Main run: the whole converter at the typical corner
# ------------------------------------------------------------------------------
adc: $(CTRL_LIB) $(MERGED) $(PYDEPS)
	signoff sim signoff/pyramp_adc.toml adc --corner tt
	@python3 -m pyramp.adc_table $(ADC_LOG)

# ------------------------------------------------------------------------------
# Longer runs of the whole converter, outside CI
# ------------------------------------------------------------------------------
# Each prints its summary whatever the rows say, then returns the verdict.
# linearity converts sixteen levels at each corner and takes the transistors'
# endpoint INL from the trip times, samples runs twenty mismatch samples at
# the slow-cold and fast-hot corners.
linearity: $(CTRL_LIB) $(MERGED) $(PYDEPS)
	@signoff sim signoff/pyramp_adc.toml adc --corner tt,ss_cold,ff_hot --samples 0 \
		--at sequence=1 --out build/linearity; status=$$?; \
	python3 -m pyramp.adc_linearity build/linearity/spec/adc/* || status=1; exit $$status

samples: $(CTRL_LIB) $(MERGED) $(PYDEPS)
	@signoff sim signoff/pyramp_adc.toml adc --corner ss_cold,ff_hot --samples 20 \
		--out build/samples; status=$$?; \
	python3 -m pyramp.adc_runs build/samples/spec/adc/* || status=1; exit $$status

# ------------------------------------------------------------------------------
# Model and controller
# ------------------------------------------------------------------------------
# The model bench at every corner, and the controller bench with its reset test
model: $(MERGED) $(PYDEPS)
	signoff sim signoff/pyramp_adc.toml model

logic: $(PYDEPS)
	python3 benches/logic/run.py

# ------------------------------------------------------------------------------
# Controller through the stock flow
# ------------------------------------------------------------------------------
# FLOW_RUN is the flow's work folder: build/flow after make flow, or the flow
# folder of a sign-off run (make flow-picture FLOW_RUN=...).
# FLOW_LABEL names the run in the picture's caption.
FLOW_RUN   ?= build/flow
FLOW_LABEL ?= $(FLOW_RUN)

flow:
	bash flow/run.sh

flow-picture:
	klayout -zz -r flow/plot_routed.py -rd run=$(FLOW_RUN) -rd png=doc/controller_routed.png \
		-rd "label=$(FLOW_LABEL)"

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Plots and result tables of doc/datasheet.rst and the README, from the last
# sign-off run of the converter (make test)
datasheet: $(PYDEPS)
	python3 -m pyramp.datasheet

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The block benches once at each crossing of the ranges, outside CI
CROSSING_BENCHES = ramp_dc boost_loop ramp_startup comp_delay sampler_settle ref_match rail_match

crossings: $(MERGED) $(PYDEPS)
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: $(PYDEPS)
	python3 -m pytest -q tests

# Every configuration is run whole. SIGNOFF OPEN passes with the pending list
# printed, and SIGNOFF FAIL stops the build.
signoff: $(CTRL_LIB) $(MERGED)
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
