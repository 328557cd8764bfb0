* ------------------------------------------------------------------------------
* sampler.spice  input mux, X capacitor network and X reset
* ------------------------------------------------------------------------------
.subckt sampler VDDA VSSA VIN V015 VREF V33T VB RAMP X SEL_IN SEL_LO SEL_HI SEL_HV
+ RST_X PED

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
* Minimum inverters, each loaded by one or two switch gates
xin_p   gate_in_n     SEL_IN        VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n   gate_in_n     SEL_IN        VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xip_p   gate_in       gate_in_n     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip_n   gate_in       gate_in_n     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xlon_p  gate_lo_n     SEL_LO        VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon_n  gate_lo_n     SEL_LO        VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlop_p  gate_lo       gate_lo_n     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlop_n  gate_lo       gate_lo_n     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xhin_p  gate_hi_n     SEL_HI        VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin_n  gate_hi_n     SEL_HI        VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xhvn_p  gate_hv_n     SEL_HV        VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhvn_n  gate_hv_n     SEL_HV        VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhvp_p  gate_hv       gate_hv_n     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhvp_n  gate_hv       gate_hv_n     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* The last two stages drive the reset dummies, which must close after the
* reset gate has opened
xrsn_p  gate_rst_n    RST_X         VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn_n  gate_rst_n    RST_X         VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrsp_p  gate_rst      gate_rst_n    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp_n  gate_rst      gate_rst_n    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrdn_p  gate_dummy_n  gate_rst      VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn_n  gate_dummy_n  gate_rst      VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrdp_p  gate_dummy_p  gate_dummy_n  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp_n  gate_dummy_p  gate_dummy_n  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* The V015 switch opens one inverter delay before the ground switch closes
xpdn_p  gate_ped_n    PED           VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn_n  gate_ped_n    PED           VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdp_p  gate_ped      gate_ped_n    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp_n  gate_ped      gate_ped_n    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Input mux onto the C_s bottom plate
* ------------------------------------------------------------------------------
* The VIN and VREF legs are lvt devices so that they still conduct near 0.9 V at
* 1.62 V and -40 C (about 10 kOhm there). Every PMOS well is on VDDA, because a
* well tied to the input side forward-biases the drain when the other side of
* an open leg sits 0.9 V higher.
xvin_n  VIN   gate_in    bottom  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_p  VIN   gate_in_n  bottom  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V015 is low enough for a plain NMOS (0.5 kOhm)
xlo_n   V015  gate_lo    bottom  VSSA  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF is high enough for a PMOS alone (6 kOhm at 1.62 V and -40 C)
xhi_p   VREF  gate_hi_n  bottom  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The rail tap spans the same 0.15 to 1.05 V as VIN, so its leg is the VIN
* pair. With VDDA down and the rail up, the tap feeds the PMOS well through
* the divider's 79 kOhm.
xhv_n   V33T  gate_hv    bottom  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhv_p   V33T  gate_hv_n  bottom  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* X capacitor network
* ------------------------------------------------------------------------------
* C_s, C_c and C_ped are built from one 0.25 pF unit (11.03 um square), four
* units each for C_s and C_c and one for C_ped. The top plates face X.
xcs1    X  bottom    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2    X  bottom    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3    X  bottom    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs4    X  bottom    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

xcc1    X  RAMP      sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcc2    X  RAMP      sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcc3    X  RAMP      sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcc4    X  RAMP      sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

xcped   X  pedestal  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Pedestal switches, both near ground
xped_lo V015  gate_ped_n  pedestal  VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xped_gn VSSA  gate_ped    pedestal  VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* X reset gate
* ------------------------------------------------------------------------------
* lvt pair, about 10 kOhm at 0.9 V when slow and cold. X stays below VDDA over
* the whole input range, so the PMOS well can sit on VDDA.
xrst_n  VB    gate_rst      X       VSSA  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_p  VB    gate_rst_n    X       VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dummies with source and drain shorted, half of a reset device on each side,
* for its half of the channel charge. Without them the reset gate leaves its
* channel charge on X as it opens, where X has just been frozen. The VB pair
* keeps the kick on VB from reaching X through the comparator input pair.
xdxn    X     gate_dummy_n  X       VSSA  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdxp    X     gate_dummy_p  X       VDDA  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn    VB    gate_dummy_n  VB      VSSA  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp    VB    gate_dummy_p  VB      VDDA  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sampler
