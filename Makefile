# ------------------------------------------------------------------------------
# Makefile  builds of the project
# ------------------------------------------------------------------------------
CTRL_RTL = rtl/pyramp_ctrl_cosim.sv rtl/pyramp_ctrl.sv
CTRL_LIB = build/ctrl/pyramp_ctrl.so

.PHONY: ctrl clean

ctrl: $(CTRL_LIB)

# Controller for d_cosim
# vlnggen names the library after an argument ending in .v. With .sv sources
# alone it writes build/ctrl/.so, which is renamed.
$(CTRL_LIB): $(CTRL_RTL)
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- --top-module pyramp_ctrl_cosim \
		$(addprefix ../../,$(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/ctrl/.so || { cat build/ctrl/vlnggen.log; exit 1; }
	mv build/ctrl/.so $@

clean:
	rm -rf build/ctrl
