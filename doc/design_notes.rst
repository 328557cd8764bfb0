.. ----------------------------------------------------------------------------
.. design_notes.rst  failures met while building, with cause and fix
.. ----------------------------------------------------------------------------

=======================
pyramp-adc design notes
=======================

1 Whole-converter testbench
===========================

Each note below gives a failure met while bringing up the converter, its
cause and its fix.

**Codes compared as unequal to themselves.** The adc testbench reported a
rail error for a frame that read 1023 with over set. The code is read with
``meas find ... at=``, which interpolates between time points and returned
1023 less 1e-13. Codes and the trim are now rounded to whole numbers before
they are compared.

**Comparisons lost in the control script.** A ``let`` holding ``a > b`` wrote
a file named after ``b`` and left the vector undefined, because ngspice reads
``>`` and ``<`` in a control line as redirection. The testbench uses ``gt``,
``lt``, ``ne`` and ``eq``.

**Controller library without a name.** ``ngspice vlnggen`` names the library
after a source ending in ``.v``, and with SystemVerilog sources alone it
wrote ``.so``. The Makefile renames it to ``build/ctrl/pyramp_ctrl.so``.

2 Sampler
=========

**C_s error at period 81.** The sampler settling testbench (``signoff sim
signoff/pyramp_adc.toml sampler_settle``, schematic) read 0.196 mV at
ss_cold and 0.098 mV at tt against the 0.1 mV target, alike after a VREF and a
V015 frame, although the bottom plate was within 40 uV at 799.9 ns. When the
X reset gate opens at period 80 its channel charge kicks X by about -0.3 mV
and the bottom plate by about -0.7 mV, and through the 10 kOhm source the
kick decays in 6 to 10 ns, so it is still there at period 81. Half-size
dummies on X, closed one and two inverter delays after the gate opens, took
it to 0.06 mV at tt. The rest came from the kick on VB, which reaches X
through the comparator's input pair, and the same dummies on VB leave 0.013
to 0.037 mV over the three corners (``signoff run signoff/pyramp_adc.toml``,
2026-12-25, schematic). The compensation depends on the corner
(slightly short at ss_cold, slightly over at ff_hot).

**Solver noise on X.** The X residue read 1 to 4 uV at reltol=1e-5 from
solver noise alone. The sampler testbench runs at reltol=1e-6, where it reads
at most 1.6 uV (ss_cold, ``signoff run signoff/pyramp_adc.toml``, 2026-12-25,
schematic).

3 Reference divider
===================

**Divider mismatch.** A 30-sample mismatch run of ref_match at tt with
1.41 um segments (``signoff sim signoff/pyramp_adc.toml ref_match``,
schematic) gave a sigma of 0.295 LSB at 0.30 V (3 sigma 0.85 LSB, against
1.0 LSB). Segments of res_high_po_2p85 of the same resistance take it to
3 sigma 0.42 LSB (``signoff run signoff/pyramp_adc.toml``, 2026-12-25,
schematic). In that run the VREF pin carries 9.97 uA at tt, 9.04 uA at
ss_cold and 10.99 uA at ff_hot (adc testbench, ``vref_ua``).

4 Ramp source
=============

**Start-up near the limit.** The bias node carries the gates of every mirror
unit, and the NMOS sinks of the S reference, the amplifier and IBCMP hung on a
feed of a quarter of the bias through long 1/4 um units. The feed now carries
32 units (0.125 uA) into 0.5/2 um units, which charge within 1 us, and the
mirror unit is 6/6 um, so that it saturates well inside the 0.2 V across it.
ramp_startup then reads 15.8 us at tt, 15.4 us at ss_cold and 18.1 us at
ff_hot against 20 us (``signoff sim signoff/pyramp_adc.toml ramp_startup``,
each corner, schematic).

**Ringing in the start-up testbench.** With the hold source straight on the
cascode drain, the ramp current rang by 0.2% between time steps, which the
0.1% settling test read as late settling. The testbench now holds RAMP at
0.5 V through 1 kOhm against the ramp node's 11.3 pF, as the reset switch and the
capacitor load it in the converter.

**Ramp residue read at the wrong time.** The adc testbench first read the
ramp at period 81.5 of the frame after the VDDA frame and of the frame after a
0.60 V frame, and found 0.26 mV at tt and 0.37 mV at ff_hot against 0.2 mV
(``signoff sim signoff/pyramp_adc.toml adc`` with that reading, schematic).
The ramp itself had settled: written out at tt by a copy of the adc
testbench that saved the ramp (schematic, not committed), it sat within 3.4 uV of the
other frame at period 80 (its reset level, 2.28 mV, is the ramp current
through the switch). The difference came from the input gate, which closes at
period 81 and kicks X, and through C_c the ramp, by an amount that follows the
new input (0 V after the VDDA frame, 0.90 V after the 0.60 V frame); the
reset takes the kick out with a 23 ns time constant, so 5 ns later most of it
was still there. The residue that the review names is what the last frame
leaves, which is largest just before X is released, so the testbench reads it
at period 79.5. It then reads 1.8 uV at tt, 0.73 uV at ss_cold and 2.3 uV at
ff_hot (``signoff run signoff/pyramp_adc.toml``, 2026-12-25, schematic).

5 Whole-converter testbench (continued)
=======================================

**Counting frames by a measure that fails.** The VB residue loop asked for
the next fall of RST_X until a measure found none. ``signoff`` takes a failed
measure that other lines use as a run that cannot measure, and judged no row
of the bench. The falls are now counted on the vector first, and a fall that
is then not found is an error.

**d_cosim ahead of the analog time.** With the controller's outputs 1 ns
after the clock edge and a 20 ns step limit, every adc run printed "XSPICE
time is behind vtime" 28 to 88 times. d_cosim runs the controller on a step
that ngspice has accepted. When an output changes at a clock edge more than
the output delay before the end of that step, d_cosim cuts the step back to
just past the edge, and ngspice solves the shorter step again at first order.
Its truncation error can reject that step, and the step finally accepted then
ends behind the edge that the controller has taken. Each logged controller
time is an edge at which an output changes: periods 82 and 84 (pedestal
and ramp release), the edge that takes a trip and period 0 (5, 8, 14 and 1
of the 28 lines of the tt run). Where the step fell back past the falling
edge before it (5 to 16 ns in the logs), the next steps hand the controller
its clock edges again, and it takes a rising edge twice. No message says so,
because each replayed edge is later than the controller's own time.

With the inputs after calibration set to 0.20, 0.45, 0.75, 1.00, 1.05 and
0.15 V, the nominal ff_hot run and 13 of 20 mismatch samples at ff_hot began
their first conversion frame one or two periods early. In samples 12 and 14 a
frame end was taken twice in every frame after the 1.05 V frame, so each frame
lasted 1199 periods, valid never rose again and the run ended without its
last results.

The testbench now delays the outputs by 11 ns and limits the step to 10 ns.
A step then ends within the delay of any clock edge it holds, so d_cosim never
cuts a step, and no step holds two rising edges. The second condition is
needed because d_cosim posts only one edge per output in a step. With the
11 ns delay and the 20 ns limit, the calibration at tt did not finish. The
controls keep the phase against the clock that the 1 ns delay gave them, so
the codes are unchanged, and after a trip the ramp is reset one period later.
A 2.5 ns delay, which moves the controls off the clock edges, still left 10
and 11 lines and a first frame one to three periods early, and a 1 ns delay
with the 10 ns limit left 80 lines at tt. The counts before and after the
change are given in the table below (``signoff sim`` of the adc bench,
2026-12-26, extracted ramp source, three runs at a time).

.. list-table::
   :header-rows: 1

   * - Runs
     - Lines, 1 ns and 20 ns
     - Lines, 11 ns and 10 ns
     - Results, 11 ns and 10 ns
   * - tt, nominal, power-up and vin_cal
     - 28 to 34
     - 0
     - codes 170, 511, 852, 852, 511, 170, 1023, 0 and trim 72, as before
   * - ss_cold and ff_hot, nominal
     - 44 and 68
     - 0
     - codes and trims as before (109 and 38)
   * - ss_cold and ff_hot, power-up and vin_cal
     - 39 to 45 and 60 to 66
     - 0
     - the codes of the nominal run
   * - ff_hot, 0.20 to 1.05 V, nominal, power-up, vin_cal and 20 samples
     - 34 to 88, samples 12 and 14 broken
     - 0
     - every frame on its period, worst error 0.2 to 2.8 LSB

The tt run takes 71 s against 55 s before (two runs side by side). Setting
``xtrtol=7`` in place of the trtol of 1 that ngspice forces with XSPICE
devices brought it back to 54 s with the same codes, but moved the VB residue
from 3.8 to 14.2 uV, so the tolerance is left alone.

6 Ramp source layout and extraction
===================================

The ramp source is drawn by ``layout/ramp_source.tcl`` (``make layout``) and
extracted by ``signoff extract``; the notes below are the failures met on the
way, each with its cause and fix.

**Metal4 to metal5 cut missing.** The first extraction left S open between
the metal5 spine and the metal4 under it. Magic's via4 type is the cut
together with its metal4 enclosure, so a via4 box drawn at the 0.8 um cut
size is too small to hold a cut, and none was written. Each via4 is now drawn
1.2 um wide, with its metal4 and metal5 pads around it.

**Metal5 notch.** Magic's DRC found a metal5 spacing error where the
horizontal S strap met the pads of the two via4 at the top of the spine: the
strap was narrower than the pads and left notches under the spacing rule. The
strap now has the pads' height, 101.6 to 103.4 um, and the spine ends at the
strap's top edge.

**Ideal wire loads against LVS.** The estimated wire loads put on S and the
seven leg nets before drawing (finding T1) are ideal capacitors, and LVS
refuses a schematic that holds ideal elements. They came out of
cells/ramp_source.spice once the layout was drawn; the extracted netlist
carries the drawn wiring in their place.

**S wiring three times the estimate.** The schematic estimate put 150 fF on
S (metal2 and metal3 at 0.08 fF/um). The extraction finds 510 fF: the base
block's S tracks run in metal2 over the units' poly gates (IBIAS, 211 fF) and
their metal1 source straps (VDDA, 260 fF), where a lone wire's figure does
not hold. With the first compensation, two 28 x 28 um MIM capacitors, boost_pm
on the extracted ramp source read 60.7, 65.7 and 58.6 degrees at tt, ss_cold
and ff_hot (``signoff run signoff/ramp_source.toml``, 2026-12-25), under 60 at
ff_hot. On a copy of that run's ff_hot netlist, capacitors of 32 x 32 um gave
64.3 degrees and 34 x 34 um 66.7, and halving S's wiring gave only 61.7. Each
side is now two 28 x 18 um plates, 29% more capacitance, and boost_pm reads
66.0, 70.5 and 64.2 degrees (``signoff run signoff/ramp_source.toml``,
2026-12-25, extracted), with ramp_startup at 15.8 to 18.4 us against 20 us
(``signoff run signoff/pyramp_adc.toml``, 2026-12-25, extracted ramp source).

**MIM plate longer than the generator draws.** A single 28 x 36 um plate was
drawn 28 x 30 um without a message, because the kit's MIM generator holds
each side to 30 um; the metal4 that was placed for a 36 um plate then missed
the top plates, and LVS found two unconnected top-plate nets. Each capacitor
is now a pair of plates (``ny = 2``), which the schematic writes as two
devices. C_ramp's four 36.25 um units in cells/pyramp_adc.spice are over the
same limit and must be drawn as smaller plates when the top is drawn.

**DC sweeps solved from scratch.** On the extracted ramp source the ramp_dc
bench ran for over 2 minutes a sweep. The sign-off runs ngspice with
``ngbehavior=hsa``, in which a DC sweep solves every point as a new operating
point; in this loop each needs gmin stepping, about 900 Newton iterations a
point on the schematic alone, against about 45 when a point starts from the
last. The ramp_dc bench now sweeps RAMP with a transient at 1 V/s and
resamples it every 10 mV. A copy of the tt deck with trim 72 took 150 s for
21 DC points and 4.5 s for the 101-point transient, with the same current at
0.5 V to five digits (1.00913 uA, 2026-12-25, extracted ramp source). At
1 V/s the current into RAMP's own capacitance is under 1 pA, 1e-6 of the ramp
current, and C_ramp is left out of that bench because RAMP is forced.

**Extracted units and run time.** Magic writes each unit of the mirror array
as its own device, 869 MOSFETs in all. The whole-converter run at tt took
658 s on one thread with KLU (a copy of the nominal tt deck of ``signoff run
signoff/pyramp_adc.toml``, 2026-12-25, run alone), and the run's 35
converter decks (three corners, ten mismatch samples at each, two cases)
would take about 380 CPU minutes. ``pyramp/merge_parallel.py``
writes the netlist that the benches simulate (``make extracted``): the
MOSFETs that share their four nets, model and size become one device with
m = mult = N, as the schematic writes each leg, with the mean junction area
and perimeter, so that the totals are kept, and every capacitor and resistor
line copied. That leaves 66 MOSFETs. The same deck then took 71 s with Sparse
and 62 s with KLU, and gave the same codes (170, 511, 852), trim 72 and error
0.5 LSB as on Magic's own netlist; supply current 35.836 against 35.834 uA,
VB residue 4.3 against 5.0 uV. The row figures of ramp_dc (flatness at the
three trims, gc_v, the ramp current) and of boost_loop (pm_deg) are the same
to the printed digits on the two netlists (``signoff sim
signoff/ramp_source.toml``, tt for ramp_dc and ff_hot for boost_loop,
2026-12-25); the headroom sweep's loss point moved by 0.02 mV. With mult = N the kit draws one mismatch for the
merged device, scaled by 1/sqrt(N): the spread of the sum of N independent
unit draws, which is how the schematic's legs are drawn too. The draws are
not the unit-by-unit ones of Magic's netlist. The ten-sample mismatch set at
tt on Magic's own netlist (``signoff sim -D merged= signoff/pyramp_adc.toml
adc --corner tt``, 2026-12-25, six runs at a time) gave trims of 71 to 73 and
errors of 0.5 to 1.5 LSB in the nine samples that finished; sample 8 passed
the bench's 20-minute limit and gave nothing. The same set on the merged
netlist (``signoff sim signoff/pyramp_adc.toml adc --corner tt``,
2026-12-25) gave trims of 70 to 73 and errors of 0.5 to 1.5 LSB. The draws
differ sample by sample, as they must; the spreads agree within what ten
samples can show. ``-D merged=`` runs any configuration on Magic's own
netlist.

**Operating point of the converter.** With KLU, tt sample 3 of the adc bench
found no operating point: dynamic and true gmin stepping and source stepping
failed, and the transient operating point stopped with a time step too small
(``signoff run signoff/pyramp_adc.toml`` through ``make test``, 2026-12-25).
At the operating point the controller's outputs are all low, because its
reset acts at the first clock edge: the ramp reset is off, so RAMP has no DC
path and the ramp source saturates against it (RAMP at 1.78 V, GB at
0.02 V), and X and the C_s bottom plate float. Every run found that point only
through gmin stepping, and with Sparse sample 3 needed true gmin stepping.
The adc bench now starts those three nodes with ``.ic`` where the reset puts
them five nanoseconds later: RAMP at 0, X at VB and C_s at V015 (all at zero
when the supplies rise from zero). Every tt run then converges by dynamic
gmin stepping, sample 3 included, and the nominal tt run keeps its codes,
trim and error (``signoff sim signoff/pyramp_adc.toml adc --corner tt``,
2026-12-25).

7 Behavioural model and controller
===================================

**Model ramp started at its release.** The first model followed the ramp
from its level at release and ran 0.22% fast against the top's transient:
0.90 V tripped 21 ns early, the model calibrated to trim 71 against the
transistors' 72 and the agree bench read 2 LSB at tt (``signoff sim`` of the
agree bench at tt, 2026-12-25, extracted ramp source). The charge of C_s
lifts V015 by about 70 mV when the bottom plate switches, and for some
20 ns after the ramp's release the recovering V015 pulls X and, through C_c,
RAMP by about 2 mV. The model now follows the ramp from an anchor 200 ns
after release, where RAMP is measured at each input, and the agree bench reads
0 LSB at tt with the same trim (same bench, 2026-12-25).

**Ramp gain taken at each input.** With g_c as the chord from the anchor to
the trip at each of the five inputs and interpolated between them, the model
read 0.52 LSB of INL at ss_cold. RAMP at the trip is a straight line in the
input to 0.001 LSB, because X holds the same charge at every trip, but X at
the anchor is not (0.5 mV of residue), so the interpolated chords bent a
straight transfer. The model now takes one g_c (the mean chord) and g_s from
the slope of the trip level against the input, as the equations of the frame
have them, and reads 0.03 to 0.06 LSB (``signoff sim`` of the model bench,
every corner, 2026-12-25).

**A figure read as an error.** The command benches refuse a run whose log
holds an ngspice error line, and the first pattern also matched the adc
bench's figure ``error_lsb = 0.5``. Only a line starting with "error"
followed by a colon or a space now counts.

**Operating points in a loop.** Each ``op`` opens a plot of its own, and
vectors made in the one before are gone, so the trim step bench lost its
currents. They are now kept in a list variable.

**Planted model fault.** A VIN leg with its PMOS half left out moved the first
model's INL at ss_cold from 0.52 to 0.51 LSB, because the lvt NMOS alone
still settles 1.05 V there. A VIN leg 100 times too long gave no figure: the
kit has no model bin for it, so ngspice stopped, which is a crash and not a
catch. A 10 pF capacitor on VB moved the transistors' codes by 1 LSB against
the model at tt, and 100 pF by 8 LSB with the trim 4 codes apart; that slip
stands as ``fault_circuit_model`` (``tests/faults/vb_decoupling.patch``,
caught by ``model_agreement``).

**Retimed comparator sample.** Both comparator samples pass one more
rising-edge register before any logic (finding T5), which adds one period
of constant latency to every count. The whole converter at tt still reads
170, 511 and 852 with trim 72 (``signoff sim signoff/pyramp_adc.toml adc
--corner tt``, 2026-12-25). Icarus refused the frame-kind decode, a ``?:``
of the enum's own constants, until it was written with a cast.

**Controller timing at the cold slow corner.** With both comparator samples
retimed, the controller routed with 0.41 ns of setup slack against the slow
library at 100 C, but the same routed block timed with the library at -40 C
and 1.60 V, which is slower and is where the converter's ss_cold corner
runs, had -1.34 ns, and a flow repairing against the cold library still ended
at -0.36 ns. The path ran from the trip flag through the count judge (the
subtractions against the target and the stored count, the distance and its
comparisons) into the frame-end decisions and the trim. Registering the
judge's result one period before the frame's end left -0.03 ns; keeping twice
the stored count less one beside it (a code is then one subtraction and a
shift) and taking the distance from two subtractions side by side left
between +0.05 and -0.05 ns from one flow run to the next, with the trip
flag's selection of the count still at the head of the path. The count of
the frame is now registered, then judged and registered again, and the
decisions use that; the last two periods of a frame take no trip (the window
is 1114 counts, against a largest valid count of about 1090). A bit-level
Python transcription of the old and the new expressions gave the same codes
and flags for every half count up to 2232 and every stored count up to 1116,
and the same distances for every third count against every seventh target,
and the controller bench passes. The flow
repairs against the cold library, and flow/run.sh times the slow library hot
and cold and the fast library. Leaving the adders to ABC instead of the
kit's full-adder cells took a further 2 ns off the judge.

**Sweep record refused as gapped.** The model bench writes its sweep and
reads it back through the same reader as the tests, and the first record,
written with nine decimals, was refused for a gap wider than its 1/16 LSB
step: the rounding had moved neighbouring inputs apart by 1e-10 V. The
record is now written with twelve decimals and a gap counts only beyond 1%
over the step. A sweep that stops short of its input range is still refused.

8 Figures taken where the circuit sets them
===========================================

**C_s read after X was frozen.** The row sampler_cs_error read the C_s
bottom plate at 810 ns, after X's release at 800 ns. The charge on X is
frozen at the release, and the plate is overwritten when it switches to
V015 at 820 ns, so the row judged the reset kick through 10 kOhm instead of
what the code keeps. The plate is now read at 799.9 ns against its source,
and reads 0.1 to 1.7 uV over the three corners (``signoff sim
signoff/pyramp_adc.toml sampler_settle``, each corner, 2026-12-25,
schematic). Printed in mV, the figure read 0.0001 and the sign-off refused
it as lacking its unit's prefix, so it is printed in uV.

**Planted sampler fault out of sight.** The planted fault (the X dummies on
each other's gate phase) acts only at and after X's release. On a copy of
the project with the fault applied, the corrected C_s row read 0.1 uV at tt,
so it no longer caught the fault. A new row, sampler_x_charge, holds the
charge that the release leaves on X: X at period 81.5 against VB before the
release, less g_s (0.43) times the plate's move since the release, because
between periods 81 and 82 the plate floats and moves X only through C_s.
The design reads 243 uV at tt, 264 uV at ss_cold and 181 uV at ff_hot, and
the faulty copy 984 uV at tt, against a limit of 400 uV, about one LSB
referred to X (same bench and runs). The fault now targets that row.

**VB kicked at period 81.5.** The first form of the X-charge figure took VB
at period 81.5 too and read up to 916 uV at tt on the design, input by
input from 77 to 916 uV. X's own move after the release reaches VB through
the comparator's input pair, and VB had not recovered 15 ns later, so the
figure read VB's transient and not charge on X. VB is now taken just before
the release, the level it returns to by the trip.

**Bias sink without a kick.** With IBIAS from the tanh sink and no start-up
kick, the whole converter still calibrated and converted within 0.5 LSB at
tt from the operating point and from zero supplies in both orders, and at
ff_hot with the sink arriving 10 us after VDDA (``signoff sim
signoff/pyramp_adc.toml adc --samples 0``, tt, and ``--at power_up=2`` at
ff_hot, 2026-12-25, extracted ramp source), because the settle step repeats
until two V015 counts agree. The slow start is a fault of the block, which
ramp_startup holds.

9 Calibration integrity
=======================

**Calibration checks of the landed controller.** The controller bench's
new cases were run once against a copy of the controller as it stood before
this work (``python3 benches/logic/run.py`` pointed at the copy,
2026-12-25). With V015 trips alternating by two periods, calibration never
left the settle step: after 119 V015 frames at trim 64, cal_done and
cal_fail were both still low. With a trip at count 26 in the stored-count
frame (true count 50), the controller stored 26 with cal_fail low, and every
later code read 24 LSB high (195, 536 and 878 against 171, 512 and 854 for
0.30, 0.60 and 0.90 V). With every V015 frame reading count 0, calibration
ended good at trim 84 with a stored count of 0, and a count of 0 in a single
V015 frame was never abandoned: in the bracket frame at the found code it
moved the final trim from 71 to 72, and in the stored-count frame it stored
0. A cal pulse at the end of a conversion frame changed the code from 341 to
854 while valid stayed low. Leaving out the checks of the kick output,
which the old controller lacks, the cases failed 12, 12 and 32 checks there
(logic_settle_alternating, logic_store_glitch, logic_v015_zero), and
logic_cal_pulse 2.

The settle step now ends after eight frames, a V015 count of 0 is a frame
with no trip in every calibration step, the stored count must agree within
the settle tolerance (2 half counts) with the bracket frame at the kept
code, and code, over and under load only with valid. Every case then passes
(``signoff sim signoff/pyramp_adc.toml logic``, 3807 checks, 0 failed,
2026-12-25).

**Window-end case.** With the latency of four half periods, the old case's
trips at samples 2226 to 2228 all fell past the window, so the last
accepted samples were never tried. The case now trips on samples 2222 and
2223, which are held as half counts 2226 and 2227, and on samples 2223.5,
2224 and 2225, which are refused. Both controllers pass it.

**Bracket fault regenerated.** The planted bracket fault no longer applied
to the new controller, because the choice of the bracket frame's V015 count
now sits beside the choice of code. Its hunk swaps both arms, and the bench
still catches it in every case.

**Reset test and KICK.** The reset test connects the controller by ``.*``
and stopped compiling once kick was added, and its summary line first read
trim 64 and code 0 because it was printed after the new second reset. Both
were fixed in the testbench.

10 Noise, linearity and agreement of the model
==============================================

**Frozen charge on X.** X floats from its release, so the frozen error is
X's charge over its whole capacitance: v(X) less each coupled node times its
gain into X (the C_s plate, RAMP, the pedestal plate and the comparator's
tail through the input device's 77 fF gate-source capacitance), taken in
the last reset period with the plate on VIN through 10 kOhm. The plate
alone leaves the others in the figure, 66.1 uV against 44.2 uV at tt. The
term is within 6% of kT over C_s / g_s at every corner (0.117, 0.090 and
0.145 LSB against 0.112, 0.092 and 0.138 by hand, ``signoff sim
signoff/pyramp_adc.toml model``, each corner, 2026-12-25, extracted ramp
source).

**Bias sink noise.** With IBIAS sunk by an NMOS mirror, the bias current's
noise is as large as the ramp source's own (0.249 against 0.204 LSB at tt,
same runs). Flicker noise dominates a small mirror: 16 um2 of gate a side
gave 0.544 LSB over the ramp time at tt and 1024 um2 gave 0.221 (trial
copies of the ramp noise bench). The bench uses 1024 um2 a side, and the
term holds for a chip whose sink is no noisier. With it the transition
noise is 0.392, 0.337 and 0.475 LSB at tt, ss_cold and ff_hot, so the
stretch goal of 0.4 LSB is missed at ff_hot (0.302, 0.265 and 0.374
without the bias term).

**Ramp anchors must be measured, not fitted.** V015's recovery still pulls
RAMP through C_c when the ramp is released, by an amount that bows with the
input: RAMP at 1040 ns departs from a line by up to 0.05 mV at tt and
0.26 mV at ss_cold. With the fitted line, the model was 0.143 LSB (tt) and
0.557 LSB (ss_cold) off the transistors' fractional code at 0.75 V, which
would fail fraction_agreement. The model now takes the measured ramp start
at each level of the fit and interpolates between them, and the
differences are 0.064 and 0.187 LSB (agree bench, tt and ss_cold,
2026-12-25). The model's INL at ss_cold rose from 0.058 to 0.396 LSB with
it: the transistors' own endpoint bow at trim 72 is -0.558 LSB at 0.75 V
there. About 0.075 LSB of the 0.187 comes from interpolating the anchor
between 0.60 and 0.90 V, where a slow settling after the ramp's release is
still under way at 1040 ns.

**Comparator kick on RAMP.** After the comparator switches, its kick
reaches RAMP through C_c. On the 0.90 V frame at tt the 0.9 and 1.0 V
crossings came 1.04 and 1.77 ns later than the model's integral, so the
check of RAMP's capacitance uses the 1.05 V frame from 0.2 to 0.9 V, below
its trip.

**No capacitance against voltage on RAMP.** RAMP's crossings depart from
the model's integral of C / I by at most 0.067 LSB (ss_cold), all of it in
the first segment after 0.2 V, and the capacitance of each 0.1 V segment
is flat within 0.002% above 0.5 V at every corner. The departure is a
settling after the release, not a capacitance against voltage, so the
model keeps one C_RAMP.

**Counters lost across analyses.** Vectors made by ``let`` belong to the
current plot, so a counter set before a ``noise`` or ``tran`` was gone after
it: the first sampler noise bench stopped with "&j: no such variable" and
model_top with 'RHS "unset" invalid'. Counters are now shell variables, and
model_top's sentinel is set before the first analysis. ``.noise`` also
needs an AC value on its input source, and trip times are printed with
``print`` to 1 ps because ``echo`` keeps six digits (0.1 ns at 10 us).

**Ramp bow after the release.** After its anchor the ramp departs from the
integral of C / I in two ways. At every input it runs up to 0.4% slow for
about a microsecond after its release, and by 2 us it has lost 1.7 ns
(ss_cold) to 2.0 ns (ff_hot). On the high inputs a further deficit follows X
rather than time: at equal X the 0.90 V and 1.05 V frames show the same
deficit, because the capacitance on X grows by about 40 fF as X goes 0.4 V
below VB, and the charge that X takes back on its way up delays the 1.05 V
trip by 2.8 ns at ss_cold. The device that carries it was not traced; the
comparator's input device is the likely one. The model now carries a lost
time against the time since release, measured on the 0.30 V frame of
model_top (X stays within 0.1 V of VB), and a lag in volts of RAMP against
X's depth below VB, measured on the 1.05 V frame less that lost time. Its
anchors come from short frames every 50 mV with the check levels left out,
because the anchor bows by 66 uV between 0.60 and 0.90 V at ss_cold.
fraction_agreement then reads 0.010, 0.007 and 0.015 LSB at tt, ss_cold and
ff_hot, against 0.064, 0.186 and 0.039 before, and the model's INL reads
0.154, 0.546 and 0.071 LSB, within 0.04 LSB of the transistors' endpoint
INL (``signoff sim signoff/pyramp_adc.toml agree`` and ``model``, each
corner, 2026-12-26, extracted ramp source). Before it was built, three
other forms were tried by refitting the recorded model_top figures. A lost
time taken from the 1.05 V frame alone and applied to every trip would read
0.113, 0.261 and 0.069 LSB, the same with anchors every 50 mV 0.103, 0.195
and 0.061, and the dense anchors alone 0.054, 0.121 and 0.047: most of the
1.05 V frame's late deficit is X's lag, not time since the release. With
the bow carried, the model's INL at ss_cold misses the stretch goal of
0.5 LSB, and its calibration at ss_cold lands on trim 110 against the
transistors' 109 (a tie within 0.3 half periods), the limit of model_trim.

**Figure split by a note.** ngspice buffers its standard output, so a note
on standard error could land inside a printed figure, and once model_top
printed about 200 samples a gmin-stepping note cut one. The command benches
now keep standard error in ``run.err`` and check both files for error lines.

11 Start-up kick
================

**Ideal bias source in the start-up bench.** ramp_startup drove IBIAS from
an ideal 1 uA source, which pulled the pin below ground while VDDA was
still zero and pre-biased the 603 gates, so the bench read 16 to 18 us.
With a sink that cannot pull below ground (1 uA times tanh(V_IBIAS /
50 mV)) and no kick, the extracted ramp source took 61.5 us (tt), 70.7 us
(ss_cold) and 51.7 us (ff_hot) to settle to 0.1% (plain ngspice copies of
the bench, 2026-12-25). The bench now uses that sink in both orders, with
VDDA and 10 us after it, and measures from KICK's release.

**A plain resistor kick misses ff_hot.** At ff_hot the tail time constant
is 2.9 us (n UT about 60 mV, about 49 pF on the line), and a release from a
deep overshoot needs about seven of them. Bench kicks of an nfet and an
ideal resistor on the extracted ramp source gave 20.46 us (with VDDA) and
20.69 us (late) for 50 kOhm, 19.26 us late for 400 kOhm, which cannot move
the bank within 2 us when the sink rises with VDDA, and 32.9 us for 1 MOhm,
which let go below the working point (plain ngspice copies of the bench,
2026-12-25). The pull-down is now strong (12.9 kOhm of res_high_po at tt)
and its gate is throttled by a sense of the diode current, so the bank is
held just above its working point in both orders.

**Sensing through nbias was too slow.** The first sense used the existing
nbias node, which VDDA's ramp couples up to about 0.6 V and which charges
from only 0.13 of the diode current. The kick overshot to about eight times
the sink current at tt when the sink rose with VDDA, and ff_hot settled in
20.0 us. A dedicated sense pfet on IBIAS (16/1 um, seven devices, about 0.4
of the diode current) now feeds a small NMOS mirror onto the pull-down's
gate.

**Hold level against the corner.** With a mirror of equal units, the hold
ran from 1.1 times the sink current at ss_cold to 1.8 times at ff_hot, and
ff_hot settled in 18.1 us. A mirror diode four times wider than the mirror
units holds 1.30 to 1.41 times at every corner, 14 to 20 mV of VSG above the
working point, and ramp_startup reads 15.5, 14.8 and 16.9 us at tt, ss_cold
and ff_hot, the late sink deciding each (``signoff sim
signoff/pyramp_adc.toml ramp_startup``, each corner, 2026-12-25, extracted
ramp source).

**Kick leg against the well-tap rule.** Magic's DRC found LU.3 at eight
points, pdiff more than 15 um from an n-tap, because the 16 um sense pfet
was too tall for the single tap below it. A second VDDA tap sits above the
sense leg.

**KICK beside S.** KICK's first track ran beside the S spine and added
6.7 fF to S, about 0.1 degrees of boost_pm at ff_hot. It now runs between
nbias and VSSA, 0.23 fF to S, and boost_pm reads 65.97, 70.40 and 64.13
degrees (``signoff run signoff/ramp_source.toml``, 2026-12-25, extracted).

**Leakage read through a stepping node.** The node between the pull-down
and its resistor steps by about 2 uV a time step, several times the 0.3 uV
that the real leakage gives at ff_hot, so kick_leak is the node's average
over the last 20 us, divided by the resistor's value read at the corner in
the same run. It reads 0.027 nA at ff_hot. The drain junction of the
pull-down to the substrate is not in that figure; an operating point of the
same device at 1.35 V and ff_hot puts it at about 0.015 nA more.

12 Events of the co-simulation
==============================

**Lost controller events went unchecked.** Each adc run prints "XSPICE time
is behind vtime" 27 to 66 times (``signoff sim signoff/pyramp_adc.toml adc``
at tt, ss_cold and ff_hot with the power-up and VIN-high cases, 2026-12-26):
ngspice rejected a step after d_cosim had run the controller through it,
and Verilator cannot step back. No row read the frames' timing, so an event
lost in such a step, or moved to another time, could change a code without
an error line. The adc bench now writes a record of COMP, RST_X, RST_RAMP,
valid, cal_done, over, under and the code (``adc_events.txt``), and
``pyramp/adc_events.py`` checks the stored-count frame and every whole
conversion frame after it. Each frame must last 1200 periods within 1 ns
(RST_X's rises), release the ramp at period 84 on the clock, and end in
exactly one valid of one period that rises with the next frame. Its code
and flags must be those that the controller's transfer (the model's
transcription of the judge) makes of the half counts read off COMP in the
analog domain, at the instants at which the controller samples it, against
the stored count read the same way from the stored-count frame. A trip
within 0.5 ns of a sample instant may be counted on either side of it,
because the bridge sees COMP's edge at the first time point past
mid-supply. The count of frames that break any of these is frame_errors,
held at 0 at every corner, over the mismatch set, in the power-up cases
and with VIN high during calibration. The trips of those runs lie 0.09 ns
or more from a sample instant.

**The check fires on a lost valid.** A copy of the nominal tt deck in which
an AND gate kept the fourth conversion frame's valid pulse from the
analog side (341.08 us) read frame_errors = 1, the frame at 329.08 us
with "0 valid pulses", while every other frame passed (plain ngspice run of
the copy and ``python3 -m pyramp.adc_events`` on its record, 2026-12-26).
The bench's own codes then moved by one frame, and error_lsb read 852.5.

**A break at tt, caught.** While the bench was being changed, a deck that
differed from the one before only in writing d_cosim's own default output
delay (1 ns) into its model line as a parameter and printing the output lag ran the
nominal tt case with 37 lines behind, and one frame (the ground frame that
began at 365.08 us) lasted 1199 periods. frame_errors read 1 and the codes
were right (``signoff sim signoff/pyramp_adc.toml adc --corner tt``,
2026-12-26). With the 11 ns output delay and the 10 ns step limit no run
has printed a line behind since.

**The transistors' own linearity.** ``make linearity`` converts sixteen
levels from 0.15 to 1.05 V at each corner and places each level's trip time
on the line through the 0.15 V and 1.05 V frames of the same run. At commit
a95e54a (2026-12-26, extracted ramp source) the endpoint INL reads as in the
table below, with the same figures within 0.002 LSB in the power-up and
VIN-high cases of each corner. Every run had frame_errors = 0 and no line
behind.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Corner
     - INL at 0.15, 0.21 .. 1.05 V (LSB)
   * - tt
     - 0, +0.026, -0.007, -0.037, -0.064, -0.090, -0.113, -0.133, -0.146,
       -0.155, -0.160, -0.152, -0.136, -0.109, -0.065, 0
   * - ss_cold
     - 0, -0.022, -0.097, -0.177, -0.251, -0.324, -0.393, -0.457, -0.511,
       -0.550, -0.569, -0.556, -0.499, -0.391, -0.225, 0
   * - ff_hot
     - 0, +0.050, +0.027, +0.003, -0.018, -0.035, -0.048, -0.058, -0.065,
       -0.069, -0.070, -0.066, -0.058, -0.045, -0.026, 0

The model's full-code INL at the same corners is 0.154, 0.546 and 0.071 LSB,
within 0.025 LSB of these.

**Twenty mismatch samples.** ``make samples`` ran the adc bench over twenty
mismatch samples at ss_cold and ff_hot, with the nominal, power-up and
VIN-high cases of both corners (48 runs, commit a95e54a, 2026-12-26,
extracted ramp source). No run broke: every one calibrated with cal_fail
low, had frame_errors = 0 and printed no line behind and no event in the
past. The worst errors of 0.30, 0.60 and 0.90 V were 0.5 to 1.5 LSB at
ss_cold (trims 108 to 112) and 0.5 to 2.5 LSB at ff_hot (trims 37 to 40,
samples 4 and 7 at 2.5 LSB). The target returned signoff's failure all the
same, because the three second-range rows, which no bench prints yet, read
"not measured". With no line behind in any run of these records, of the
sign-off or of ``make linearity``, the steps behind are now held at 0 by
rows of their own (cosim_behind and its mismatch, power-up and VIN-high
forms), beside frame_errors.


13 Second input range and fine trim
===================================

**Rail current over its bound at a crossing.** Ten rail divider segments of
36 kOhm drew 12.12 uA from a 3.6 V rail with the resistors low at -40 C
(``signoff sim crossings/crossings.toml rail_match``, ss_cold_passive_low,
2026-12-26), over the 12 uA bound of rail_current. Segments of 37.5 kOhm
(2.85 um by 328 um) draw 11.63 uA there and 9.60, 8.71 and 10.57 uA at tt,
ss_cold and ff_hot. The kit's models in the configuration put only area
capacitance on each segment (about 100 fF at tt and 119 fF with the
capacitors high, not 140 and 170 fF), and the ratio's mismatch sigma at
3.0 V is 0.36 LSB (30 samples at tt, rail_match).

**Fine legs as stacks of unit devices.** Fine legs built as series stacks of
2, 4 and 8 unit devices (w=6 l=6) carried 0.605, 0.342 and 0.183 of a unit
at tt on the extracted ramp source (trim_steps), because in the kit's models
a stack of N carries 1.21/N (N=2) to 1.47/N (N=8) of a unit. The stacks
also broke the start-up: ramp_startup read 20.68 us (tt), 23.40 us (ss_cold)
and 24.15 us (ff_hot) against 20 us, with the bias sink rising with VDDA
(``signoff sim signoff/pyramp_adc.toml ramp_startup``, extracted, commit
a0cca45, 2026-12-26). The kick pulls IBIAS down, which
pulls the floating nodes inside the stacks down by about 0.25 V, and they
climb back over 20 to 60 us on sub-nA currents, coupling into IBIAS. With the
fine devices removed the start-up at tt settled in 14.3 us. Each fine leg is
now one device with no inner node (w=2 l=20, w=6 l=15 and w=6 l=7.5: 0.194,
0.387 and 0.780 of a unit at tt). Smaller legs of about 0.18, 0.23 and
0.48 unit left a fine step of up to 0.289 unit after the carry from code 63
to 64 in 2 of 10 mismatch samples at tt (schematic), so the legs step by
about 0.2 unit and span 1.36 units, over a coarse step widened by mismatch.
ramp_startup reads 15.53, 14.80 and 16.95 us with the fine legs off and
15.63, 14.85 and 17.00 us with all three on.

**Controller outputs wider than 32 bits.** With the second range the d_cosim
wrapper had one output vector of 37 bits, and the adc bench's calibration
never converted: RST_X rose for 12 us after the wait and RST_RAMP never
fell (``signoff sim signoff/pyramp_adc.toml adc --corner tt``, 2026-12-26).
ngspice's Verilator shim reads an output bit as ``(1 << i)`` on an int, so
bit 32 and above read bits 0 and up (RST_X read the frame kind's bit 0). The
wrapper now has two output vectors of 13 and 24 bits, and ``make ctrl``
checks that the generated outputs.h lists them in the order that the
testbench takes.

**Steps lost at the first control edge with KLU.** The adc bench stopped
with "Timestep too small" at 11 ns in both power-up cases, as the first
controls rose while VDDA was still near zero, and at a ramp release
(53.93 us at tt, 77.93 us with VIN high during calibration). The power-up
failure repeated on a copy of the deck; with the rail at 0 V, with the
schematic ramp source, or with Sparse in place of KLU it passed, and the
failure at a ramp release moved or went away with any change of the
stepping. ngspice named no node. A shunt of 1e15 Ohm on every node (1 fA at
1 V, ``.option rshunt``) let every case pass with KLU at tt, ss_cold and
ff_hot, in 158 s for a tt run of 735 us against 182 s for one of 767 us with
Sparse (four cases side by side each time). The cause in the solver was not
found.

**Noisy conversions expected from a second draw.** The logic bench's noisy
calibration cases took the expected code of each conversion from a second
conversion of the noisy model, which draws its own noise, and with four
fine pairs one seed read 170 against 171. The noisy cases now judge the
frame that the bench drove.

**Pairs for a fine decision.** The model bench calibrates the model with
fine high a hundred times under its own transition noise (each frame's trip
level drawn from the .noise estimate) for 1, 2, 4 and 8 pairs a fine
decision and prints the span left against 1023 periods. At tt the mean was
0.301, 0.324, 0.248 and 0.254 LSB and the 90th percentile 0.632, 0.632,
0.523 and 0.523 LSB (``signoff sim signoff/pyramp_adc.toml model --corner
tt``, 2026-12-26), and at ff_hot 0.474, 0.385, 0.333 and 0.330 LSB with a
90th percentile of 1.119, 0.614, 0.614 and 0.614 LSB (``--corner ff_hot``),
and the sign-off at e166e5f (clean clone, 2026-12-26) printed the same at tt
and ff_hot and 0.425, 0.319, 0.288 and 0.292 LSB, with a 90th percentile of
0.499, 0.454, 0.454 and 0.454 LSB, at ss_cold.
Beyond four pairs the spread is set by the coarse bits, each decided on one
pair, which the fine search cannot undo when a coarse decision near its
threshold goes the wrong way. The controller first took four pairs. With
four, the sign-off's rows alone took 1384 s on the 8-core machine (clean
clone at 86099df, 2026-12-26) and its faults take about 7 min more, over
the 30 minutes that CI allows, because the 41 adc runs are nearly two
thirds of its work. It now takes two: the fine step of about 0.2 unit (0.7 to 0.9 LSB
at full scale) is still above the rms of a decision's span at every corner,
the 90th percentile at ff_hot is the same, and the mean span at tt is
0.07 LSB larger. A calibration with fine high takes 245 us at tt.

**Model against transistors with the fine trim.** At tt the transistors
calibrate to trim 71, ftrim 5 and the model to the same code; the codes of
0.30, 0.60 and 0.90 V and of 1.0, 2.0 and 3.0 V on the rail agree within one
code (``signoff sim signoff/pyramp_adc.toml agree --corner tt``,
2026-12-26). trim_difference now compares the two trims in unit legs, the
fine legs counted at their share of a unit.

**Calibration's V015 frames shortened.** With the fine search a calibration
holds about 22 V015 frames, each idle after its trip at about 45 counts,
and the adc bench spent about a quarter of its simulated time in them: a tt
run of the whole converter took 158 s with four cases side by side, and a
sign-off of its 41 adc runs would not have finished in 30 minutes on 8
cores. A V015 frame now lasts 300 periods, its count window ending in
period 297, and every other frame keeps its length. The ramp has at least
1.4 us of reset between a V015 trip of up to 160 counts and the next
release, against a time constant under 85 ns. A typical calibration with
fine high and four fine pairs took 335 us (0.53 ms before), and the logic bench run against the
RTL with 1200-period V015 frames failed in its sweep, settle, stored-count
and fine cases and crashed in three more. The frame check of the adc bench
takes each frame's length from the model's frame timing, 300 periods for
the stored-count frame.


**Half an LSB lost in the stored count.** In the sign-off at commit 762d2cd
(clean clone, 2026-12-26) code_error_fine_mismatch read 1.5 LSB against
1 LSB in one of thirty samples (ss_cold sample 4: 170, 510 and 851 against
170.5, 511.5 and 852.5), and 0.5 LSB in the other 29. The stored count was
the V015 half count rounded up to whole periods, so an odd half count stored
half a count too many and moved every later code down by up to half an LSB,
on top of the ramp's bow at ss_cold (0.55 LSB near mid-scale). The
controller now stores the half count less one, so that each code is the
half-count difference rounded half up for either parity. The same sample
reads 0.5 LSB (``signoff sim signoff/pyramp_adc.toml adc --corner ss_cold
--samples 4``, 2026-12-26), and so does every run of that call.

**Sign-off time.** That sign-off took 30 min 28 s on the 8-core machine:
22.7 min for the rows, of which the converter's 41 adc runs took 2.5 to
4 minutes each eight side by side, and 7 min for the faults, where the
model fault's three agree runs and the controller bench are the longest.
sampler_settle and trim_steps started last, after every mismatch run of the
converter, and the rail rows failed on a missing reason (their bench has no
supply). signoff starts a bench's runs when a row first asks for them, so
the sampler's rows now come first among the project's rows, the converter's
mismatch and power-up rows next and the short block benches last, and the
adc run stops 12 us after its last frame instead of 30 us.

**Sign-off with two pairs.** With two pairs a fine decision, the rows first
asked for in the new order and the shorter run end, the sign-off took
25 min 20 s (``.ci/run`` on a clean clone at e166e5f with an empty HOME,
2026-12-26): 1088 s for the rows and 354 s for the faults. Every row is met,
among them code_error_fine_mismatch at 0.5 LSB in all thirty samples and the
rail rows, and all five faults are caught.

