# ------------------------------------------------------------------------------
# Makefile  builds, main run and tests of the converter
# ------------------------------------------------------------------------------
CTRL_RTL = rtl/pyramp_ctrl_cosim.sv rtl/pyramp_ctrl.sv
CTRL_LIB = build/ctrl/pyramp_ctrl.so
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYDEPS   = build/pydeps.stamp
ADC_LOG  = build/signoff/pyramp_adc.sim.adc/spec/adc/tt/run.log

.PHONY: all ctrl adc crossings test pytest signoff clean

all: ctrl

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
# alone it writes build/ctrl/.so, which is renamed.
ctrl: $(CTRL_LIB)

$(CTRL_LIB): $(CTRL_RTL)
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- --top-module pyramp_ctrl_cosim \
		$(addprefix ../../,$(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/ctrl/.so || { cat build/ctrl/vlnggen.log; exit 1; }
	mv build/ctrl/.so $@

# ------------------------------------------------------------------------------
# Main run: the whole converter at the typical corner
# ------------------------------------------------------------------------------
adc: $(CTRL_LIB) $(PYDEPS)
	signoff sim signoff/pyramp_adc.toml adc --corner tt
	@python3 -m pyramp.adc_table $(ADC_LOG)

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The block benches once at each crossing of the ranges, outside CI
CROSSING_BENCHES = ramp_dc boost_loop ramp_startup comp_delay sampler_settle ref_match

crossings: $(PYDEPS)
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
signoff: $(CTRL_LIB)
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
