* ------------------------------------------------------------------------------
* boost_amp.spice  folded-cascode amplifier of the ramp cascode
* ------------------------------------------------------------------------------
.subckt boost_amp VDDA VSSA INP INN OUT IB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* IB is a 1 uA sink in the ramp source. Every PMOS source is a 0.5 uA unit of
* this diode and every NMOS sink a 0.5 uA unit of nbias.
xpdiode IB      IB      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2   l=2   m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfeed  nbias   IB      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2   l=2   m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode nbias   nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2   l=2   m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate references, narrow and long so that each sits about 0.25 V
* beyond the gate of the cascode it biases
xpcgen  vcn     IB      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2   l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xncdiode vcn    vcn     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
xncgen  vcp     nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2   l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcdiode vcp    vcp     VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The inputs sit near VDDA - 0.2 V, so an NMOS pair has ample tail headroom
xtail   tail    nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2   l=2   m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp    fold_l  INP     tail  VSSA  sky130_fd_pr__nfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn    fold_r  INN     tail  VSSA  sky130_fd_pr__nfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* Three units each, so that either side still slews OUT with 1.5 uA
xsrc_l  fold_l  IB      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2   l=2   m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_r  fold_r  IB      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2   l=2   m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas_l mirror  vcp     fold_l VDDA sky130_fd_pr__pfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_r OUT     vcp     fold_r VDDA sky130_fd_pr__pfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* Low-voltage cascode mirror, so that OUT swings to about 0.25 V
xncas_l mirror  vcn     sink_l VSSA sky130_fd_pr__nfet_01v8  w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas_r OUT     vcn     sink_r VSSA sky130_fd_pr__nfet_01v8  w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_l sink_l  mirror  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2   l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_r sink_r  mirror  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2   l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Dominant pole of the loop, split between the rails so that OUT starts near
* mid-supply at power-up and slews little to its working level. Each side is
* two 28 x 18 um plates (about 1 pF each): against 28 x 28 um plates they take
* the loop's unity gain low enough that the drawn S node, 0.5 pF of wiring
* over the base block, still leaves 60 degrees at ff_hot.
xcomp_p0 OUT    VDDA    sky130_fd_pr__cap_mim_m3_1 w=28 l=18
xcomp_p1 OUT    VDDA    sky130_fd_pr__cap_mim_m3_1 w=28 l=18
xcomp_n0 OUT    VSSA    sky130_fd_pr__cap_mim_m3_1 w=28 l=18
xcomp_n1 OUT    VSSA    sky130_fd_pr__cap_mim_m3_1 w=28 l=18

.ends boost_amp
