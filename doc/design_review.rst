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
     - ``code_error_mismatch``. The mismatch run of the trim steps around the
       target and the model's sweep of slope and start phase are not built
       yet (they come with the mismatch work and the model).
   * - R5
     - At power-up the bias node couples to VDDA and needs 9 to 17 us to
       settle, so the first calibration frames run slow.
     - blocks
     - The controller waits 4096 periods and repeats V015 until two counts
       agree. Row ramp_startup at 20 us.
     - ``ramp_startup`` (every corner). The adc run from zero supplies at
       ss_cold is not built yet (it comes with the corner work).
   * - R6
     - A VREF frame with no trip was read as a short span, every bit was
       cleared and calibration ended at trim 1.
     - costs margin, failure silent
     - A VREF frame with no trip keeps the bit. A V015 frame with no trip, or
       a final pair far from 1023, raises cal_fail and restarts.
     - Controller bench cases are not built yet (they come with the logic
       bench around the model).
   * - R7
     - A grounded input started X above VB, so an edge-triggered trip never
       fired and 0 V read 1023.
     - minor
     - The trip is the comparator level, and a comparator already high when
       it is first read gives count 0.
     - Row ``rail_errors`` (adc bench converts 0 V and VDDA at every corner
       and expects 0 with under and 1023 with over).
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
     - Stretch row ``transition_noise`` of the model, not built yet (pending
       as ``stretch_rows_model``).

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
     - Controller bench with model noise and the target at a decision
       threshold, not built yet (logic bench).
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
     - Not built yet: the ramp source layout and its configuration are open.
   * - S4
     - A comparator still high from reset at count 0 gives a false trip.
     - blocks
     - The comparator is ignored until count 8 (100 ns after PED), and a
       comparator high then gives count 0.
     - Controller bench case, not built yet (logic bench).
