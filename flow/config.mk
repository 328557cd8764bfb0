# ------------------------------------------------------------------------------
# config.mk  stock flow settings for the controller on sky130hd
# ------------------------------------------------------------------------------
# DESIGN_CONFIG must be given as an absolute path, because the flow runs from
# its own folder.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = pyramp_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/pyramp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# Adders are left to ABC instead of the kit's full-adder cells. Mapped onto
# those cells, the judge's subtractors missed setup at the slow corner by 2 ns.
export ADDER_MAP_FILE     =

# Corners
export CORNERS            = slow fast
# The slow library is slower cold than hot at 1.60 V, so the flow repairs
# against the cold one. flow/run.sh times both.
export SLOW_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60

# Runs share the machine, so the router and the placer take two threads.
export NUM_CORES          = 2
