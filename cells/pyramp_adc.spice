* ------------------------------------------------------------------------------
* pyramp_adc.spice  analog top of the converter
* ------------------------------------------------------------------------------
.subckt pyramp_adc VDDA VSSA VIN VIN33 VREF IBIAS SEL_IN SEL_LO SEL_HI SEL_HV RST_X
+ RST_RAMP PED TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 FTRIM0 FTRIM1 FTRIM2 KICK COMP

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* GB and GC are joined here, so that a testbench can break the boost loop at
* the block edge.
xramp   VDDA VSSA IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 FTRIM0 FTRIM1 FTRIM2
+       KICK RST_RAMP RAMP GATE GATE IBCMP ramp_source
xdiv    VREF VSSA V015 VB ref_divider
xrail   VIN33 VSSA V33T rail_divider
xsamp   VDDA VSSA VIN V015 VREF V33T VB RAMP X SEL_IN SEL_LO SEL_HI SEL_HV RST_X PED
+       sampler
xcomp   VDDA VSSA X VB IBCMP COMP comparator

* ------------------------------------------------------------------------------
* Ramp capacitor
* ------------------------------------------------------------------------------
* Four 2.65 pF units (C_ramp, 10.6 pF). With C_c, the X network and the ramp
* source's drains the ramp node carries about 11.3 pF, which puts the typical
* trim near code 72.
xcramp1 RAMP VSSA sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp2 RAMP VSSA sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp3 RAMP VSSA sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp4 RAMP VSSA sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Routing between the blocks at about 0.1 fF/um of metal 2 to 4, with the
* lengths of a floorplan of the ramp array, the capacitor block and the
* comparator side by side. Each stands for wiring of the top, outside every
* block, which is not drawn yet: the wiring inside the ramp source comes with
* its extracted netlist, and none of these stood for it, so all stay until
* the top is drawn.
cw_ramp RAMP   VSSA  40f
cw_x    X      VSSA  15f
cw_vb   VB     VSSA  30f
cw_v015 V015   VSSA  30f
cw_gate GATE   VSSA  10f
cw_ibc  IBCMP  VSSA  20f
cw_comp COMP   VSSA  10f
cw_vin  VIN    VSSA  25f
cw_rail VIN33  VSSA  25f
cw_v33t V33T   VSSA  15f
cw_vref VREF   VSSA  40f

.ends pyramp_adc
