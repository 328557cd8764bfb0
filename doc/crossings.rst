.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the specification's ranges
.. ----------------------------------------------------------------------------

====================
pyramp-adc crossings
====================

1 What was run
==============

The sign-off corners hold the transistors and the passives together: tt at
1.8 V and 27 C, ss at -40 C and ff at 125 C, each with its supply. The
specification's ranges also allow crossings that no sign-off corner visits.
``make crossings`` runs the shortest bench of each block once at each of
them, from ``crossings/crossings.toml``, which CI does not run:

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 16 32

   * - Crossing
     - Devices
     - VDDA
     - Temperature
     - Resistors and capacitors
     - Why
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - typical
     - fast and hot at the low supply: the highest leakage with the least
       supply
   * - ss_cold_passive_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transistors against low resistors and capacitors
   * - ff_hot_passive_high
     - ff
     - 1.98 V
     - 125 C
     - high
     - fast transistors against high resistors and capacitors

The benches are ramp_dc, boost_loop and ramp_startup for the ramp source
(its extracted netlist, with the parallel units merged), comp_delay for the
comparator, sampler_settle for the sampler with its rail frame, ref_match
for the reference divider and rail_match for the rail divider (their
schematics; comp_delay and sampler_settle drive RAMP and the comparator bias
from the extracted ramp source). The limits are the specification's,
repeated in the configuration so that each figure is printed against its
row.

2 Figures
=========

Every figure below is from one run of ``make crossings`` on 2026-12-26 at
commit 9a22396, with the fine trim legs and the rail divider in place,
typed from its records (``signoff sim crossings/crossings.toml BENCH``,
runs in ``build/signoff/crossings.sim.BENCH``). Every row is met at every
crossing; no block stopped working and none was mended.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Row (figure)
     - Limit
     - ff_hot_low
     - ss_cold_passive_low
     - ff_hot_passive_high
   * - ramp_flatness (flatness_pct), %
     - at most 0.2
     - 0.00535
     - 0.00017
     - 0.00532
   * - cascode_headroom (gc_v), V
     - at least 0.4
     - 0.907
     - 0.504
     - 1.232
   * - boost_pm (pm_deg), degrees
     - at least 60
     - 68.6
     - 64.7
     - 69.8
   * - ramp_startup (settle_us), us
     - at most 20
     - 18.15
     - 16.84
     - 16.25
   * - comp_delay_spread (spread_ns), ns
     - at most 3
     - 0.072
     - 0.017
     - 0.061
   * - sampler_x_residue (x_residue_uv), uV
     - at most 40
     - 0.7
     - 0.5
     - 0.8
   * - sampler_cs_error (cs_error_uv), uV
     - at most 100
     - 1.2
     - 0.1
     - 1.0
   * - sampler_vin_leak (vin_leak_na), nA
     - at most 10
     - 0.032
     - 0.0013
     - 0.026
   * - hv_settle (hv_settle_uv), uV
     - at most 100
     - 7.89
     - 0.134
     - 8.65
   * - divider_tap (divider_error_lsb), LSB
     - -1 to 1
     - 2.4e-11
     - -2.3e-11
     - 1.1e-11
   * - rail_current (rail_current_ua), uA
     - at most 12
     - 9.01
     - 11.63
     - 7.91
   * - rail_ratio (rail_error_lsb), LSB
     - -0.5 to 0.5
     - -6.4e-10
     - -3.9e-11
     - -1.9e-10

Other figures of the same run: the ramp current at trim 72 and RAMP at
0.5 V is 1.0238, 0.9861 and 1.0304 uA; the comparator delay is 44.7 to
44.8 ns at ff_hot_low, 30.8 ns at ss_cold_passive_low and 50.2 to 50.3 ns
at ff_hot_passive_high. The divider taps are ratios of like resistors, so
without mismatch their errors are solver noise; their matching is held by
the divider_match and rail_ratio_mismatch rows of the sign-off, which are
mismatch sets at tt. The rail current is largest with the resistors low at
-40 C, and 36 kOhm segments read 12.12 uA there, over the bound, before the
segments were lengthened to 37.5 kOhm (design notes, section 13).

3 What was not run
==================

The whole converter (adc bench) was not run at the crossings: the crossings
hold the blocks, and the converter's rows are held at the sign-off corners
and over the mismatch set. No mismatch set was run at a crossing.
