* ------------------------------------------------------------------------------
* ramp_source.spice  trimmed ramp current with regulated cascode
* ------------------------------------------------------------------------------
.subckt ramp_source VDDA VSSA IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ FTRIM0 FTRIM1 FTRIM2 KICK RST RAMP GB GC IBCMP

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
* Minimum inverters. A high TRIMk pulls the gate of its PMOS switch low.
xt0_p   trim_n0 TRIM0   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0_n   trim_n0 TRIM0   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt1_p   trim_n1 TRIM1   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_n   trim_n1 TRIM1   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt2_p   trim_n2 TRIM2   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_n   trim_n2 TRIM2   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt3_p   trim_n3 TRIM3   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3_n   trim_n3 TRIM3   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt4_p   trim_n4 TRIM4   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4_n   trim_n4 TRIM4   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt5_p   trim_n5 TRIM5   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5_n   trim_n5 TRIM5   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xt6_p   trim_n6 TRIM6   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6_n   trim_n6 TRIM6   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xf0_p   ftrim_n0 FTRIM0 VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0_n   ftrim_n0 FTRIM0 VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xf1_p   ftrim_n1 FTRIM1 VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1_n   ftrim_n1 FTRIM1 VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xf2_p   ftrim_n2 FTRIM2 VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2_n   ftrim_n2 FTRIM2 VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Two inverters, so that a high RST closes the reset switch
xr1_p   rst_n   RST     VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1_n   rst_n   RST     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2_p   rst_g   rst_n   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2_n   rst_g   rst_n   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* The same for KICK. kick_b also supplies the sense leg and the pull-up of
* the kick gate, so the whole leg is unpowered while KICK is low.
xk1_p   kick_n  KICK    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1_n   kick_n  KICK    VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk2_p   kick_b  kick_n  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2_n   kick_b  kick_n  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Current mirror
* ------------------------------------------------------------------------------
* Unit 6/6 um, 3.9 nA in weak inversion, so that it saturates well inside the
* 0.2 V across it. Its 36 um2 holds the unit sigma near 1.9% at tt. A larger
* unit would slow the bias node past the start-up limit, because its 617
* units hang on the gate of a 1 uA diode.
xdiode  IBIAS   IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=254 mult=254 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbase   s       IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=190 mult=190 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Binary trim legs
xleg0   leg0    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg1   leg1    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=2  mult=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg2   leg2    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=4  mult=4  ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg3   leg3    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=8  mult=8  ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg4   leg4    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg5   leg5    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=32 mult=32 ad=1.74 as=1.74 pd=12.58 ps=12.58
xleg6   leg6    IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=64 mult=64 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Fine trim legs of about 0.2, 0.4 and 0.8 unit, single devices because the
* inner nodes of a series stack float while the kick drags IBIAS down and
* creep back over tens of microseconds, coupling into IBIAS. The 1.4 units
* they span overlap the next coarse code, so that a coarse step of up to
* 1.6 units (the carry from 63 to 64 under mismatch) leaves no gap wider
* than a fine step.
* 2/20 um for the smallest leg, because the model has no bin beyond l=20 and
* narrower devices stop scaling with W. It gives 0.19 to 0.20 unit at every
* corner, where 1/20 runs from 0.17 to 0.23.
xfine0  fine0   IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
* Twice leg 0, full width so that the ratio holds over the corners
xfine1  fine1   IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=15   ad=1.74 as=1.74 pd=12.58 ps=12.58
* Four times leg 0
xfine2  fine2   IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=7.5  ad=1.74 as=1.74 pd=12.58 ps=12.58

* Long switches, so that an open one leaks little of its leg into S
xsw0    s       trim_n0 leg0  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw1    s       trim_n1 leg1  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw2    s       trim_n2 leg2  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw3    s       trim_n3 leg3  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw4    s       trim_n4 leg4  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw5    s       trim_n5 leg5  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw6    s       trim_n6 leg6  VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Fine leg switches, drawn as the binary ones
xfsw0   s       ftrim_n0 fine0 VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsw1   s       ftrim_n1 fine1 VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsw2   s       ftrim_n2 fine2 VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Regulated cascode
* ------------------------------------------------------------------------------
* Short and wide, because the long-channel threshold would put GC under
* 0.4 V at ss_cold. The well on S removes the body effect.
xcasc   RAMP    GC      s     s     sky130_fd_pr__pfet_01v8  w=40   l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58

xboost  VDDA    VSSA    ref   s     GB    ibamp  boost_amp

* ------------------------------------------------------------------------------
* S reference and bias sinks
* ------------------------------------------------------------------------------
* 32 units (0.125 uA) into an NMOS diode, whose sinks set the reference drop
* (0.75 uA), the amplifier bias (1 uA) and the IBCMP mirror (0.5 uA). The
* NMOS units are small, so that the feed charges their gates within 1 us at
* power-up.
xfeed   nbias   IBIAS   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6    l=6    m=32 mult=32 ad=1.74 as=1.74 pd=12.58 ps=12.58
xndiode nbias   nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=2    ad=0.15 as=0.15 pd=1.58 ps=1.58
xnref   ref     nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=2    m=6  mult=6  ad=0.15 as=0.15 pd=1.58 ps=1.58
xnamp   ibamp   nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=2    m=8  mult=8  ad=0.15 as=0.15 pd=1.58 ps=1.58
xncmp   cmp_d   nbias   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=2    m=4  mult=4  ad=0.15 as=0.15 pd=1.58 ps=1.58

* 0.2 V at 0.75 uA
xrref   VDDA    ref     VSSA  sky130_fd_pr__res_high_po_0p35 l=254

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* At power-up the bank's gates follow VDDA, and the 1 uA sink alone needs 50 to
* 70 us to pull them to the working point. While KICK is high the pull-down
* drags IBIAS down, and the sense mirror throttles it once the diode carries
* about 1.4 times the sink current, so the bank returns from just above its
* working point when KICK falls. From a deeper overshoot the return takes 20 us
* or more at ff_hot, and from below the working point longer still.
* 0.5 um long, so that it leaks 0.03 nA off at ff_hot
xkick   IBIAS   kick_gate kick_source VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 13 kOhm: 34 uA at ss_cold, enough to bring the bank down within the 2 us
* that KICK stays high after reset. Its top node shows the leg's leakage.
xrkick  kick_source VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=12

* Sense leg on the bank's gate, powered from kick_b. W/L 112 on 3 units of
* gate area carries 0.4 of the diode current.
xksense kick_sense IBIAS kick_b VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 m=7 mult=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* A diode four times wider than a mirror unit keeps the hold between 1.3 and
* 1.4 times the sink current at every corner. A diode of one unit's width ran
* from 1.1 at ss_cold to 1.8 at ff_hot.
xksd    kick_sense kick_sense VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xksm    kick_gate  kick_sense VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=31 mult=31 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 4.6 uA of pull-up on the kick gate at tt, which the mirror must match
xrup    kick_b  kick_gate VSSA  sky130_fd_pr__res_high_po_0p35 l=254

* ------------------------------------------------------------------------------
* Comparator bias
* ------------------------------------------------------------------------------
* Ten copies of a 0.5 uA diode give 5 uA
xcmpd   cmp_d   cmp_d   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp    IBCMP   cmp_d   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2    l=2    m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ramp reset
* ------------------------------------------------------------------------------
* About 2 kOhm at ss_cold, and 0.04 nA off at 1 V and ff_hot, which adds
* straight to the ramp flatness
xreset  RAMP    rst_g   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ramp_source
