.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and what covers them
.. ----------------------------------------------------------------------------

========================
pyramp-adc design review
========================

1 Findings
==========

The plan was reviewed before design work by reviewers who saw only the
requirement and the plan. Each finding below was shown by a worked case, and
the plan carries its fix. The last column names the test or run that covers
it. A row, test or run that is not built yet says so, and its part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - VB decoupled with 10 pF or more keeps up to 5 mV of the X reset charge
       at period 80, so alternating V015 and VREF frames read the span up to
       21 counts short.
     - blocks
     - No large decoupling on VB. Its total capacitance stays under 5 pF, so
       it settles within 25 uV by period 80.
     - Row ``vb_residue`` (adc bench, ``vb_residue_uv``, every corner). The
       adc bench converts 0.30, 0.60, 0.90 V and then the reverse order.
   * - R2
     - At ss_cold a plain transmission gate has a dead band near 0.9 V, so X
       and C_s settle tens of mV short.
     - blocks
     - Low-threshold or bootstrapped switches for X reset and the VIN and
       VREF legs. Targets 40 uV on X and 0.1 mV on C_s.
     - Rows ``sampler_x_residue`` and ``sampler_cs_error`` (sampler_settle
       bench, every corner), and ``code_error`` at ss_cold.
   * - R3
     - With S at VDDA - 0.35 V the cascode gate needs 0.23 V at ss_cold and
       trim 127, below the boost amplifier's floor, so flatness fails.
     - blocks
     - S at VDDA - 0.2 V, cascode well tied to S.
     - Row ``cascode_headroom`` (ramp_dc bench, ``gc_v`` at trim 127 and
       1.0 V, every corner) and ``ramp_flatness``.
   * - R4
     - The trim target on the 63 to 64 carry and whole-count bracket choice
       give 2.4 to 3.3 LSB at 0.90 V from trim alone.
     - blocks
     - Target at code 72, unit sigma 2% or less, comparator sampled on both
       clock edges.
     - ``code_error_mismatch``; row ``trim_step`` (trim_steps bench, every
       step of codes 62 to 82 within 0.5 units of one unit leg, ten mismatch
       samples at tt); row ``trim_sweep`` (model bench, worst error of 0.30,
       0.60 and 0.90 V over ramp slopes across one trim step and ramp starts
       across one period, every corner); the controller bench case
       ``logic_cal_noise`` for the bracket choice.
   * - R5
     - At power-up the bias node couples to VDDA and needs 9 to 17 us to
       settle, so the first calibration frames run slow.
     - blocks
     - The controller waits 4096 periods and repeats V015 until two counts
       agree. Row ramp_startup at 20 us.
     - ``ramp_startup`` (every corner), and row ``adc_power_up_ss_cold``:
       the whole converter from zero supplies at ss_cold, calibrating after
       the 4096-period wait.
   * - R6
     - A VREF frame with no trip was read as a short span, every bit was
       cleared and calibration ended at trim 1.
     - costs margin, failure silent
     - A VREF frame with no trip keeps the bit. A V015 frame with no trip, or
       a final pair far from 1023, raises cal_fail and restarts.
     - Controller bench cases ``logic_high_targets`` (targets 93 and 127,
       offsets 0 to 15 mV, trim exactly on the model's) and
       ``logic_no_trip_frames`` (a VREF frame with no trip keeps its bit; a
       V015 frame with no trip and the bias absent raise cal_fail), row
       ``logic_bench``.
   * - R7
     - A grounded input started X above VB, so an edge-triggered trip never
       fired and 0 V read 1023.
     - minor
     - The trip is the comparator level, and a comparator already high when
       it is first read gives count 0.
     - Row ``rail_errors`` (adc bench converts 0 V and VDDA at every corner
       and expects 0 with under and 1023 with over); the rails of the
       controller bench's ``logic_sweep`` and ``logic_comp_high_at_start``.
   * - R8
     - VREF through 100 Ohm with a 10 uA divider shrinks the span by 1 LSB at
       0.90 V.
     - blocks
     - VREF source resistance 10 Ohm or less, given in the datasheet.
     - The adc bench drives VREF through 10 Ohm and prints ``vref_pin_v`` and
       ``vref_ua`` at every corner.
   * - R9
     - Narrow divider segments give 1.4 mV sigma on V015, 1.3 LSB at 0.30 V.
     - costs margin
     - Segments 2.85 um wide (res_high_po_2p85): 3 sigma 0.42 LSB at 0.30 V
       (``signoff run signoff/pyramp_adc.toml``, 2026-12-25, schematic).
     - Row ``divider_match`` (ref_match bench, mismatch samples). Also
       ``code_error_mismatch``.
   * - R10
     - A ramp reset time constant of 100 ns leaves 0.34 mV after a frame with
       no trip.
     - minor
     - Reset time constant under 85 ns at ss_cold.
     - Row ``ramp_residue`` (adc bench, ``ramp_residue_uv``, every corner):
       the ramp at period 79.5 of the frame after the VDDA frame against the
       frame after a 0.60 V frame. Up to X release only the reset acts on
       the ramp, so the residue is largest there; from period 81 the input
       gate and the pedestal kick the ramp by amounts that follow the new
       input.
   * - R11
     - The ramp current noise was under-counted.
     - minor
     - Noise budget restated, 0.28 LSB rms.
     - Stretch row ``transition_noise`` of the model bench, every corner,
       an estimate from .noise of the comparator, the references, the X
       reset, the sampling of C_s and the ramp current over the ramp time.

2 Second review
===============

A second reading of the plan gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Calibration noise of 0.4 count rms makes a final pair that nearly
       brackets 1023 miss it, so cal_fail is raised for a trim that is almost
       ideal, about one attempt in ten.
     - costs margin
     - The final pair keeps the code whose difference is closer to 1023, and
       cal_fail is raised only when that difference is more than 4 counts
       from 1023.
     - Controller bench case ``logic_cal_noise``: model noise on and the
       target between the two bracket codes, frame by frame against the
       model with the same noise draws.
   * - S2
     - A PMOS VIN leg with its well tied to VIN conducts when VIN is at 0.15 V
       and C_s is at 1.05 V, and miscalibrates the gain.
     - blocks
     - The VIN leg has no well tied to a signal pin.
     - Row ``sampler_vin_leak`` (sampler_settle bench, VIN at 0.15 V in a
       VREF frame and at 1.05 V in a V015 frame, every corner). The adc bench
       calibrates with VIN at 0.15 V.
   * - S3
     - No row holds the boost loop's phase margin on the extracted layout.
     - blocks
     - ``boost_pm`` on the extracted netlist, loop broken between GB and GC,
       in the drawn block's own configuration.
     - Row ``boost_pm`` on the extracted ramp source, every corner, in
       ``signoff/ramp_source.toml`` and ``signoff/pyramp_adc.toml``.
   * - S4
     - A comparator still high from reset at count 0 gives a false trip.
     - blocks
     - The comparator is ignored until count 8 (100 ns after PED), and a
       comparator high then gives count 0.
     - Controller bench case ``logic_comp_high_at_start``: a comparator held
       high from the frames before, and trips forced at the samples around
       count 8.

3 Review of the layout, model and verification plan
====================================================

A third reading covered the layout, the behavioural model and the
verification plan. Each case below was shown by a worked case or a
measurement; the last column names what covers it here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - S carries about 0.7 pF of junctions and, in the schematic, no wiring.
       The S pole sits a few times above the loop's unity gain, and each
       0.1 pF more on S costs about 2 degrees of phase margin, so a long S
       route through a common-centroid array takes boost_pm under 60
       degrees.
     - blocks
     - Estimated wire loads on S and the seven leg nets in the schematic
       first; the base as one compact block beside the cascode, the trim
       legs alone in common centroid with the diode, S as one spine on
       metal5.
     - ``boost_pm`` on the schematic with the estimates: 64.5, 69.5 and
       63.4 degrees at tt, ss_cold and ff_hot (``signoff sim
       signoff/pyramp_adc.toml boost_loop``, each corner, 2026-12-25, the
       estimates since removed). Then row ``boost_pm`` on the extracted
       ramp source in ``signoff/ramp_source.toml`` and
       ``signoff/pyramp_adc.toml``, every corner; the drawn S carries
       0.5 pF of wiring, and the compensation was enlarged to hold it
       (design notes, section 6).
   * - T2
     - One trim code moves the 0.90 V code by about 3 LSB, so a model that
       calibrates on its own may pick the next trim from a 0.05% error and
       differ from the transistors by 3 LSB while being right.
     - blocks
     - The agree bench converts in the model at the transistors' own final
       trim, and a project row holds the model's own calibrated trim within
       one code of the transistors'.
     - Row ``model_agreement`` (agree bench, ``diff_lsb``) and row
       ``model_trim`` (the model's own trim against the transistors'), every
       corner.
   * - T3
     - With noise in the sweep, DNL taken at the first reach of each code
       reads about 0.95 LSB on a straight ramp, and a refused record for a
       missing code turns a fault into a crash.
     - blocks
     - INL and DNL from a noiseless model sweep, a missing code read as DNL
       of -1, only a truncated or garbled record refused.
     - Rows ``inl`` and ``dnl`` (model bench, noiseless sweep, every
       corner), and the tests of pyramp/linearity.py: a quadratic bow of
       known INL and sign, a missing code read as DNL of -1, both orders, a
       truncated and a garbled record refused.
   * - T4
     - The extracted ramp source is written unit by unit, so the
       whole-converter run grows from seconds to minutes and CI nears its
       30 minutes.
     - blocks CI
     - The run time on the extracted netlist in the README; KLU in the adc
       deck; no row eased.
     - The adc deck runs with ``.option klu``. The extracted netlist that
       the benches simulate has the parallel units merged as the schematic
       writes them (m = mult = N, junctions kept); its figures against
       Magic's own netlist and the run times are in the design notes,
       section 6, and the README. The CI run's own time is in the README.
   * - T5
     - The falling-edge comparator sample reaches most state registers in
       half a period, and misses setup at the slow corner.
     - blocks
     - The falling-edge sample is retimed into a rising-edge register before
       any logic.
     - Row ``flow_setup_slack`` from the controller's run through the stock
       flow, slow and fast corners with a 5% derate.

4 Review of the finished specification
======================================

With every row met, the finished design was read again by three reviewers
(cells and benches; model, linearity and noise; controller, its bench and
the flow), and the start-up finding was measured on copies of the decks.
The plan for power-up, the second range, the fine trim and the drawn top
was then reviewed by one more reviewer, whose findings V4 and V5 belong to
this work. Each finding below was shown by a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The start-up bench drove IBIAS from an ideal source, which pulls the
       pin below ground while VDDA is still zero and pre-biases the 603
       gates. A sink that cannot pull below ground gives 50 to 69 us to
       0.1%, against the 20 us row.
     - blocks
     - A start-up kick on IBIAS, driven by the controller's KICK, with no
       current at the operating point. Every power-up bench drives IBIAS
       from a sink that cannot pull below ground, in both orders.
     - Row ``ramp_startup`` (both orders in one run, every corner,
       extracted ramp source); row ``kick_leak``; rows
       ``adc_power_up_ss_cold``, ``adc_power_up_ff_hot`` and
       ``calibration_power_up`` (adc bench from zero supplies, the sink
       with VDDA and 10 us after it).
   * - U2
     - V015 counts alternating by two periods kept calibration in the settle
       step for ever, with cal_done and cal_fail both low.
     - failure silent
     - The settle step ends after eight frames, and the attempt counts
       towards cal_fail.
     - Controller bench case ``logic_settle_alternating``; failed on the
       landed controller (design notes, section 9).
   * - U3
     - A glitch in the stored-count frame was stored, and every later code
       read about 24 LSB high with cal_fail low; V015 frames reading count 0
       ended calibration good.
     - failure silent
     - A V015 count of 0 is a frame with no trip in every step; the stored
       count must agree within the settle tolerance with the bracket's V015
       count at the kept code.
     - Controller bench cases ``logic_store_glitch`` and
       ``logic_v015_zero``; both failed on the landed controller.
   * - U4
     - The window-end case tripped past the window, and most checks compared
       the controller with the model's transcription of itself.
     - costs margin
     - Trips on the last accepted and the first refused samples; checks
       against the specification.
     - Row ``logic_bench``: every good calibration is held to a final pair
       of 2046 plus or minus 8 half counts and to a stored count equal to
       the rounded STORE frame's count, the sweep to the datasheet's
       transfer function within one code, and every clock edge to results
       that change only with valid (``logic_cal_pulse`` covers cal at the
       end of a frame).
   * - U5
     - The X reset term was taken with the C_s plate on V015, and a C_s
       plate term was counted after X's release, where the V015 switch
       overwrites it.
     - costs margin
     - The noise of the charge on X at its release, with the plate on the
       input through its source resistance; no plate term after it.
     - Row ``transition_noise`` (stretch, every corner) and the tests of
       pyramp/noise.py with unequal g_s and g_c.
   * - U6
     - INL and DNL were read from a sweep in 1/16 LSB steps, so DNL was the
       step itself.
     - costs margin
     - Transition levels by bisection on the noiseless model to 1/1000 LSB;
       the stepped sweep kept as a record check.
     - Rows ``inl`` and ``dnl`` (model bench, every corner) and the tests
       of pyramp/linearity.py.
   * - U7
     - The trip line was fitted through the levels that the agreement then
       compared, and its residual was thrown away, so a bow on the
       transistors would pass.
     - costs margin
     - The fit residual printed and held; fractional trip times at 0.45 and
       0.75 V, which the fit never saw, compared after the calibrated line;
       RAMP's capacitance against voltage checked.
     - Rows ``fit_residual`` (model bench) and ``fraction_agreement``
       (agree bench), every corner.
   * - U8
     - sampler_cs_error read the C_s plate after X's release, so it judged
       the reset kick through 10 kOhm instead of what X holds.
     - costs margin
     - The plate read at X's release less 0.1 ns, against the source.
     - Row ``sampler_cs_error`` (sampler_settle bench, every corner).
   * - U9
     - A d_cosim line saying that a simulated event is in the past passed
       silently.
     - failure silent
     - Such a line fails the adc bench; the count of steps behind the
       digital time is printed.
     - Row ``cosim_order`` (adc bench, post script
       pyramp/cosim_log.py, every run), and ``cosim_behind_steps`` printed.
   * - V4
     - With the C_s row read at X's release, the planted dummy-phase fault,
       which acts at and after the release, was no longer caught.
     - blocks CI
     - A row on the charge that the release leaves on X, which the fault
       targets.
     - Row ``sampler_x_charge`` (sampler_settle bench, every corner) and
       ``fault_circuit``; the faulty copy reads 984 uV at tt against
       400 uV (design notes, section 8).
   * - V5
     - A start-up leg that lets go below the working point leaves a slow
       tail, about 22 us at ff_hot for 100 mV short.
     - blocks
     - The kick overshoots: it pulls IBIAS to a few uA of diode current and
       the bank returns from above.
     - Row ``ramp_startup`` in both orders, ff_hot with the late sink
       deciding it; the power-up rows of the adc bench.

The minor findings were handled as follows. The datasheet gives absolute
maximum ratings (section 3.1), cal's minimum width and the rule that code,
over and under change only with valid (section 5), and states that the
controller is timed up to 100 C only, because the kit's libraries stop
there (section 8). comp_delay and sampler_settle load the comparator with
15 fF, the top's wire estimate and the controller's input. The bias
current's noise enters the transition noise as its own term, with IBIAS
sunk by an NMOS mirror in the ramp noise bench (datasheet, section 4); with
it the stretch goal is missed at ff_hot.

5 Review of the landed start-up kick, calibration checks and figures
====================================================================

The landed converter was run against cases that no bench held: other
power-up orders, calibration disturbances in a behavioural bench, the main
job on a fresh clone, and twenty mismatch samples of the whole converter at
ss_cold and ff_hot with other inputs. The findings below are taken in this
work; W1 to W4 (start-up order, main job, the X-charge row's gain, a glitch
in one calibration frame) and W7 (the ramp's release) stand for later work
with their own rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W5
     - Every adc run printed 28 to 88 lines "XSPICE time is behind vtime",
       and at ff_hot with inputs of 0.20 to 1.05 V two of twenty mismatch
       samples broke after the 1.05 V frame: every later frame lasted 1199
       periods and valid never rose. No row read the frames' timing.
     - failure silent
     - The adc bench checks its own events on every run (frame length,
       one valid of one period, each code against COMP's trip counted in
       the analog domain). The controller's outputs come 11 ns after the
       clock edge with a 10 ns step limit, so d_cosim never cuts a step and
       no edge is replayed; no run prints a line behind.
     - Rows ``frame_errors``, ``frame_errors_mismatch``,
       ``frame_errors_power_up`` and ``frame_errors_vin_cal`` (adc bench,
       post pyramp/adc_events.py); the check fired on a copy that lost a
       valid (design notes, section 12); ``make samples`` (twenty samples
       at ss_cold and ff_hot, doc/crossings.rst).
   * - W6
     - The model's INL at ss_cold was 0.395 LSB against the transistors'
       endpoint INL of 0.584 LSB from trip times, because the model
       interpolated the ramp's start between five fit levels while the
       release still settles; fraction_agreement's 0.25 LSB let a 0.19 LSB
       difference pass.
     - costs margin
     - The model carries the ramp's lost time after its release and X's
       lag as it climbs to VB, with anchors every 50 mV, each measured in
       model_top; fraction_agreement is held to 0.1 LSB.
     - Row ``fraction_agreement`` at every corner; ``make linearity``
       (sixteen levels at each corner, design notes, section 12).

6 Review of the plan for the second range and the fine trim
============================================================

Two findings of the plan's review bear on the second input range and the
fine trim, and both are taken in this work. V3, the macro's LVS against the
top's estimated wire loads, stands for the drawn top.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The rail divider's own body capacitance gives the ladder a time
       constant with C_s of 118 to 143 ns, so an 800 ns sample phase would
       leave up to 1.8 LSB at 3.0 V on VIN33 at ss_cold, and an 11 uA bound
       on the rail current is missed at ff_hot.
     - blocks
     - VIN33 frames sample for 300 periods (X released at period 300,
       1420 periods a frame). The divider is ten 37.5 kOhm segments of
       res_high_po_2p85, sized from the kit's model, and the rail current is
       bound at 12 uA.
     - Rows ``hv_settle`` (sampler_settle, the plate at X's release against
       the unloaded tap, VIN33 at 3.5 V after a V015 frame), ``rail_current``,
       ``rail_ratio`` and ``rail_ratio_mismatch`` (rail_match), and
       ``adc_hv_tt``, ``code_error_hv`` and ``code_error_hv_mismatch`` on the
       whole converter, every corner; ``make crossings`` (doc/crossings.rst).
   * - V2
     - A digital gain on the 10-bit code makes missing and doubled codes,
       so the span error that the 7-bit trim leaves (1.4 to 1.8 LSB at full
       scale) cannot be taken out after the count.
     - blocks
     - Three fine legs in the ramp source, searched after the coarse bits,
       each fine decision on two V015 and VREF pairs, the number weighed
       on the model's calibration under transition noise. The legs are
       single long devices of about 0.2, 0.4 and 0.8 unit, because stacks
       of unit devices neither divided by their count in the kit's models
       nor let the bias start up within 20 us (design notes, section 13).
     - Rows ``code_error_fine`` and ``code_error_fine_mismatch`` (1 LSB),
       ``dnl`` and ``inl`` with the fine trim, ``fine_step_largest`` and
       ``fine_step_monotonic`` (trim_steps), ``trim_sweep`` recomputed with
       the fine trim; the logic bench at both settings of fine.

7 Operating conditions outside the specification
================================================

Runs at conditions that no row of the specification holds gave the case
below. The circuit meets every row, so only the documents change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - A calibration held across a temperature change, or a calibration or
       VIN33 frame with VIN near VDDA, misses the 4 LSB limit with no
       cal_fail.
     - failure silent
     - The datasheet and README state both conditions.
     - None, no row holds either.
