* ------------------------------------------------------------------------------
* comparator.spice  preamp, gain stage and output inverter
* ------------------------------------------------------------------------------
.subckt comparator VDDA VSSA INP INN IB OUT

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 5 uA diode, long so that the mirrors copy it well at every supply
xbias   IB      IB      VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Three bias units (15 uA), most of the budget, because the pair sets the noise
xtail   tail    IB      VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4  l=2   m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wide lvt pair, in weak inversion for noise and with tail headroom at 1.62 V
* and -40 C. The diode side faces X so that X sees little Miller kickback.
xinp    mirror  INP     tail  VSSA  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.9 as=13.9 pd=96.58 ps=96.58
xinn    stage1  INN     tail  VSSA  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.9 as=13.9 pd=96.58 ps=96.58

* Three load units each, gm about a quarter of the pair's
xdiode  mirror  mirror  VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2  l=4   m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload   stage1  mirror  VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2  l=4   m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

xlimit  stage1  VDDA    sky130_fd_pr__cap_mim_m3_1 w=3 l=3


* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* Two load units against one bias unit (5 uA), so that the stage sits
* mid-swing when the inputs are equal
xgain   stage2  stage1  VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=1  l=2   m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink   stage2  IB      VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* Small, so that its load on the gain stage stays a few fF
xout_p  OUT     stage2  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n  OUT     stage2  VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends comparator
