.. ----------------------------------------------------------------------------
.. datasheet.rst  pyramp-adc datasheet
.. ----------------------------------------------------------------------------

====================
pyramp-adc datasheet
====================

1 Description
=============

pyramp-adc is a 10-bit single-slope housekeeping ADC for SKY130
power-management chips, built from the kit's 1.8 V devices, MIM capacitors and
high-resistance poly. It converts inputs of 0.15 to 1.05 V, driven through up
to 10 kOhm, once every 12 us from a 100 MHz count clock, a 1 uA bias current
and a 1.05 V reference. A second input, VIN33, takes a 3.3 V rail of 0.5 to
3.5 V directly through an on-chip divider of 3/10, once every 14.2 us. The
converter calibrates its own gain and offset after every reset, with a coarse
and a fine trim of the ramp current. The supply is 1.62 to 1.98 V over -40 to 125 C, and the analog supply
current during conversion is about 36 uA at the typical corner.

The input is sampled as charge on a summing node X that is reset to VB
(0.90 V). A ramp from a gain-boosted PMOS cascode current source is coupled
into X through a matched capacitor, and the count runs until X returns to VB.
X is at the same voltage at every trip, so the transfer rests on the
capacitor ratio and the flatness of the ramp current. The controller counts
on both clock edges and trims the ramp current so that the 1.05 V reference
lands 1023 counts above a 0.15 V tap of it.

2 Block diagram
===============

The analog top ``pyramp_adc`` holds five leaf blocks and the ramp capacitor,
and the digital controller ``pyramp_ctrl`` drives it.

::

      IBIAS, TRIM0..6, FTRIM0..2, RST_RAMP
              |
      +-------v---------+  RAMP   +---------------------+  X   +------------+
      | ramp_source     |-------->| sampler             |----->| comparator |--> COMP
      | bias, trim,     |  C_ramp | mux, C_s, C_c, C_ped|  VB  |            |
      | boost cascode   |         | X reset to VB       |----->|            |
      +-------+---------+         +---^-------^---^-----+      +-----^------+
              | IBCMP          V33T   |  V015 |   | VB               |
              |          rail_divider-+       |   |                  |
              |          (VIN33)              |   |                  |
              +-------------------------------+---+------------------+
                             ref_divider (VREF to V015 and VB)

      COMP --> pyramp_ctrl --> SEL_IN SEL_LO SEL_HI SEL_HV RST_X RST_RAMP PED
                               TRIM0..6 FTRIM0..2 KICK
                           --> code[9:0] code_hv valid cal_done cal_fail over under

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - ramp_source
     - PMOS bias diode, base array of 190 units and a 7-bit binary trim of
       unit legs, three fine legs of about 0.2, 0.4 and 0.8 unit, start-up
       kick on the bias node, regulated cascode with its boost amplifier,
       ramp reset switch, comparator bias leg. Drawn in Magic.
   * - sampler
     - Transmission-gate mux (VIN, V015, VREF, V33T) onto C_s (1 pF), ramp
       coupling C_c (1 pF), pedestal C_ped (0.25 pF), X reset gate with
       dummies.
   * - ref_divider
     - Seven equal res_high_po segments from VREF, taps V015 (1/7) and VB
       (6/7).
   * - rail_divider
     - Ten equal res_high_po segments of 37.5 kOhm from VIN33, tap V33T at
       3/10.
   * - comparator
     - Five-transistor NMOS-input preamp, PMOS common-source stage, inverter.
   * - pyramp_adc
     - The five leaves, C_ramp (four 2.65 pF MIM units) and the top's wire
       loads.
   * - pyramp_ctrl
     - SystemVerilog controller: frame sequence, count, calibration.

3 Pins
======

The analog top and the controller have the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 54

   * - Pin
     - Block
     - Direction
     - Function
   * - VDDA, VSSA
     - pyramp_adc
     - supply
     - 1.62 to 1.98 V analog supply and ground
   * - VIN
     - pyramp_adc
     - in
     - Input, 0.15 to 1.05 V, source resistance up to 10 kOhm, at most
       1.05 V while the converter calibrates or converts VIN33 (section 5)
   * - VIN33
     - pyramp_adc
     - in
     - Rail input, 0.5 to 3.5 V, source resistance up to 100 Ohm (the divider
       draws 9.6 uA from 3.6 V at tt)
   * - VREF
     - pyramp_adc
     - in
     - 1.05 V reference, source resistance 10 Ohm or less (the divider draws
       10 uA)
   * - IBIAS
     - pyramp_adc
     - in
     - 1 uA bias current sunk by the chip
   * - SEL_IN, SEL_LO, SEL_HI, SEL_HV
     - pyramp_adc
     - in
     - Input select (VIN, V015, VREF, V33T)
   * - RST_X, RST_RAMP, PED
     - pyramp_adc
     - in
     - X reset, ramp reset, pedestal
   * - TRIM0 .. TRIM6
     - pyramp_adc
     - in
     - Ramp current trim, (190 + code) / 254 of the bias
   * - FTRIM0 .. FTRIM2
     - pyramp_adc
     - in
     - Fine trim legs of about 0.2, 0.4 and 0.8 of a trim unit
   * - KICK
     - pyramp_adc
     - in
     - Start-up kick: while high, IBIAS is pulled down through a poly
       resistor so that the bias bank returns to its working point from above
   * - COMP
     - pyramp_adc
     - out
     - Comparator, high when X is above VB
   * - clk, rst_n, cal
     - pyramp_ctrl
     - in
     - 100 MHz count clock, asynchronous reset, calibration request
   * - hv
     - pyramp_ctrl
     - in
     - Convert VIN33 instead of VIN, taken at period 0 of each conversion
       frame through a two-stage synchroniser
   * - fine
     - pyramp_ctrl
     - in
     - Search the fine trim after the coarse trim, taken as the coarse search
       ends. Low leaves ftrim at 0 and the calibration as with the coarse
       trim alone
   * - code[9:0], valid
     - pyramp_ctrl
     - out
     - Result and its one-period strobe
   * - code_hv
     - pyramp_ctrl
     - out
     - High when the present code belongs to VIN33, moves with valid
   * - cal_done, cal_fail
     - pyramp_ctrl
     - out
     - Calibration state
   * - over, under
     - pyramp_ctrl
     - out
     - Input above or below the range
   * - kick
     - pyramp_ctrl
     - out
     - Start-up kick, to KICK

3.1 Absolute maximum ratings
----------------------------

The mux and reset PMOS devices have their wells on VDDA, so VIN or VREF
driven above VDDA forward-biases their junctions into the well. This also
holds while VDDA is still rising, so neither may come up ahead of the supply.
The control pins drive only the gates of local buffers and are held to the
same limit. VIN33 reaches only the head of the rail divider, over field
oxide, and every transistor sees the tap (1.09 V at 3.63 V). With VDDA off
and the rail up, the mux PMOS devices have their gates at ground and conduct
from the tap, through the divider's 79 kOhm, into VIN and VREF. With VDDA,
VIN and VREF held at 0 V and VIN33 at 3.63 V, the tap sits at 0.40 to
0.63 V, the rail draws 10.4 to 13.6 uA, 2.7 to 4.8 uA flows out of each of
VIN and VREF, and VDDA takes under 20 nA (operating points of the schematic
rail divider and sampler at tt, ss_cold and ff_hot, 2026-12-26). These
ratings keep the devices safe and do not keep the codes correct (section 5).
The limits are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Minimum
     - Maximum
   * - VIN, VREF, IBIAS and every control pin
     - VSSA - 0.3 V
     - VDDA + 0.3 V
   * - VIN33
     - VSSA - 0.3 V
     - 3.63 V

4 Electrical characteristics
============================

Every row of the specification is judged at the typical corner (tt, 1.8 V,
27 C), slow and cold (ss_cold, 1.62 V, -40 C, high resistors and
capacitors) and fast and hot (ff_hot, 1.98 V, 125 C, low resistors and
capacitors), and the mismatch rows on ten fixed-seed samples. The table
below is written by ``python3 -m pyramp.datasheet`` (``make datasheet``)
from the figures of the sign-off run that it names, and its last column
says where each figure comes from. The whole converter's rows are run with
fine high, and at each corner they are taken after a calibration at that
same corner. The ramp source is drawn, so every bench that holds it
simulates its extracted netlist; the sampler, the divider and the comparator
are simulated from their schematics. Rows marked stretch are goals that gate
nothing.

.. generated by python3 -m pyramp.datasheet, do not edit below

Figures of signoff run signoff/pyramp_adc.toml, 2026-12-26 08:05 UTC, commit e166e5f.

.. list-table::
   :header-rows: 1
   :widths: 14 26 9 5 22 10 14

   * - Row
     - Description
     - Limit
     - Unit
     - Figure by corner
     - Status
     - From
   * - ramp_flatness
     - Ramp current change from 0 to 1.0 V, reset-switch leakage included
     - <= 0.2
     - %
     - tt 0.00017, ss_cold 0.00017, ff_hot 0.00535
     - met
     - extracted ramp source
   * - boost_pm
     - Boost-loop phase margin
     - >= 60
     - deg
     - tt 65.88, ss_cold 70.43, ff_hot 64.08
     - met
     - extracted ramp source
   * - ramp_startup
     - Ramp current within 0.1% of its final value after power-up, half the controller's start-up wait
     - <= 20
     - us
     - tt 15.53, ss_cold 14.8, ff_hot 16.95
     - met
     - extracted ramp source
   * - comp_delay_spread
     - Comparator delay variation across the input range
     - <= 3
     - ns
     - tt 0.039, ss_cold 0.056, ff_hot 0.075
     - met on the schematic
     - schematic comparator and sampler, extracted ramp source
   * - adc_tt
     - Worst error of 0.30, 0.60 and 0.90 V after calibration, typical corner
     - <= 4
     - LSB
     - tt 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error
     - Worst error of 0.30, 0.60 and 0.90 V after calibration
     - <= 4
     - LSB
     - tt 0.5, ss_cold 0.5, ff_hot 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error_mismatch
     - Worst error of 0.30, 0.60 and 0.90 V after calibration, mismatch set
     - <= 4
     - LSB
     - tt 0.5 to 0.5 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - supply_current
     - Analog supply current during conversion
     - <= 130
     - uA
     - tt 35.84
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - adc_hv_tt
     - Worst error of 1.0, 2.0 and 3.0 V on VIN33 after calibration, typical corner
     - <= 4
     - LSB
     - tt 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error_hv
     - Worst error of 1.0, 2.0 and 3.0 V on VIN33 after calibration
     - <= 4
     - LSB
     - tt 0.5, ss_cold 0.5, ff_hot 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error_hv_mismatch
     - Worst error of 1.0, 2.0 and 3.0 V on VIN33 after calibration, mismatch set
     - <= 4
     - LSB
     - tt 0.5 to 0.5 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - inl
     - Integral nonlinearity, model with this corner's block parameters
     - <= 1
     - LSB
     - tt 0.153, ss_cold 0.5582, ff_hot 0.0736
     - met on the schematic
     - model, block figures from the transistors at the corner
   * - dnl
     - Differential nonlinearity, model with this corner's block parameters
     - <= 0.5
     - LSB
     - tt 0.0044, ss_cold 0.0048, ff_hot 0.0054
     - met on the schematic
     - model, block figures from the transistors at the corner
   * - inl_stretch
     - Integral nonlinearity, stretch goal
     - <= 0.5
     - LSB
     - tt 0.153, ss_cold 0.5582, ff_hot 0.0736
     - missed on the schematic (stretch)
     - model, block figures from the transistors at the corner
   * - transition_noise
     - Transition noise, estimated from .noise
     - <= 0.4
     - LSB
     - tt 0.3914, ss_cold 0.3366, ff_hot 0.4741
     - missed on the schematic (stretch)
     - model, block figures from the transistors at the corner
   * - model_agreement
     - Model against transistors on the codes of 0.30, 0.60 and 0.90 V
     - <= 2
     - LSB
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - model against transistors
   * - logic_bench
     - Failed checks of the controller bench around the model
     - <= 0
     - 
     - tt 0
     - met
     - RTL, Icarus
   * - logic_reset
     - Unknown controller outputs after reset, Icarus
     - <= 0
     - 
     - tt 0
     - met
     - RTL, Icarus
   * - flow_violations
     - Routing and DRC violations of the controller
     - <= 0
     - 
     - tt 0
     - met
     - routed controller, OpenROAD
   * - flow_setup_slack
     - Worst setup slack, slow and fast corners, 5% derate
     - >= 0
     - ns
     - tt 0.754
     - met
     - routed controller, OpenROAD
   * - flow_hold_slack
     - Worst hold slack, slow and fast corners, 5% derate
     - >= 0
     - ns
     - tt 0.127
     - met
     - routed controller, OpenROAD
   * - sampler_x_residue
     - X against VB when X is released
     - <= 40
     - uV
     - tt 0.7, ss_cold 1.5, ff_hot 1
     - met on the schematic
     - schematic sampler, extracted ramp source
   * - sampler_cs_error
     - C_s bottom plate against the selected input when X is released
     - <= 100
     - uV
     - tt 0.1, ss_cold 1.7, ff_hot 1
     - met on the schematic
     - schematic sampler, extracted ramp source
   * - sampler_x_charge
     - Charge that X's release leaves on X, as X against VB at period 81.5 less g_s times the plate's move
     - <= 400
     - uV
     - tt 243.5, ss_cold 263.2, ff_hot 179.9
     - met on the schematic
     - schematic sampler, extracted ramp source
   * - sampler_vin_leak
     - Current out of the VIN pin while its leg is off, VIN at 0.15 and 1.05 V
     - <= 10
     - nA
     - tt 0.001505, ss_cold 0.00132, ff_hot 0.02628
     - met on the schematic
     - schematic sampler, extracted ramp source
   * - hv_settle
     - C_s bottom plate against the unloaded V33T tap when X is released, VIN33 frame at 3.5 V after a V015 frame
     - <= 100
     - uV
     - tt 0.09753, ss_cold 0.186, ff_hot 6.501
     - met on the schematic
     - schematic sampler, extracted ramp source
   * - cascode_headroom
     - Cascode gate at trim 127 with RAMP at 1.0 V
     - >= 0.4
     - V
     - tt 0.8417, ss_cold 0.4412, ff_hot 1.307
     - met
     - extracted ramp source
   * - kick_leak
     - Current of the start-up kick leg with KICK low, at the operating point
     - <= 1
     - nA
     - tt -4.242e-05, ss_cold -0.0001118, ff_hot 0.02682
     - met
     - extracted ramp source
   * - model_trim
     - Trim of the model's own calibration against the transistors' final trim, in unit legs with the fine legs' share
     - <= 1
     - 
     - tt 0.221, ss_cold 0, ff_hot 0
     - met on the schematic
     - model against transistors
   * - fit_residual
     - Largest departure of the trip levels from the model's straight line, five inputs
     - <= 0.25
     - LSB
     - tt 0.0017, ss_cold 0.001, ff_hot 0.0019
     - met on the schematic
     - model, block figures from the transistors at the corner
   * - fraction_agreement
     - Model against transistors on the fractional codes of 0.45 and 0.75 V
     - <= 0.1
     - LSB
     - tt 0.0103, ss_cold 0.0078, ff_hot 0.0158
     - met on the schematic
     - model against transistors
   * - trim_sweep
     - Worst error of 0.30, 0.60 and 0.90 V over ramp slopes across one trim step and ramp starts across one period, model
     - <= 4
     - LSB
     - tt 0.6, ss_cold 0.59, ff_hot 0.46
     - met on the schematic
     - model, block figures from the transistors at the corner
   * - vb_residue
     - VB against its settled level when X is released, every frame
     - <= 25
     - uV
     - tt 5.4, ss_cold 2.7, ff_hot 9
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - ramp_residue
     - Ramp left half a period before X is released, after a frame with no trip, against a frame after a trip
     - <= 200
     - uV
     - tt 2.332, ss_cold 15.28, ff_hot 3.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - cosim_order
     - Events that d_cosim took after the digital time had passed them
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - frame_errors
     - Frames from the stored count on that last other than their length (300 periods for V015, 1200 for VIN, 1420 for VIN33), sample the rail against hv, give other than one valid of one period with its code_hv, or whose code differs from COMP's trip counted in the analog domain
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - frame_errors_mismatch
     - Frame errors of the whole converter, mismatch set at each corner
     - <= 0
     - 
     - tt 0 to 0 (10 samples), ss_cold 0 to 0 (10 samples), ff_hot 0 to 0 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - frame_errors_power_up
     - Frame errors of the whole converter after a calibration from zero supplies
     - <= 0
     - 
     - ss_cold power_up=1 0, ss_cold power_up=2 0, ff_hot power_up=1 0, ff_hot power_up=2 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - frame_errors_vin_cal
     - Frame errors of the whole converter after a calibration with VIN at 1.05 V
     - <= 0
     - 
     - ff_hot vin_cal=1.05 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - cosim_behind
     - Steps that ngspice rejected after d_cosim had run the controller through them
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - cosim_behind_mismatch
     - Steps behind the digital time, mismatch set at each corner
     - <= 0
     - 
     - tt 0 to 0 (10 samples), ss_cold 0 to 0 (10 samples), ff_hot 0 to 0 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - cosim_behind_power_up
     - Steps behind the digital time after a calibration from zero supplies
     - <= 0
     - 
     - ss_cold power_up=1 0, ss_cold power_up=2 0, ff_hot power_up=1 0, ff_hot power_up=2 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - cosim_behind_vin_cal
     - Steps behind the digital time after a calibration with VIN at 1.05 V
     - <= 0
     - 
     - ff_hot vin_cal=1.05 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - hv_rail_errors
     - Wrong code or flag for VIN33 at 0.3 V (0, under) and at 3.6 V (1023, over)
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - rail_errors
     - Wrong code or flag for VIN at ground (0, under) and at VDDA (1023, over)
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - calibration
     - cal_fail after the start-up calibration of the whole converter
     - <= 0
     - 
     - tt 0, ss_cold 0, ff_hot 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - trim_range
     - Trim code after the start-up calibration, clear of both ends of the range
     - >= 8 and <= 119
     - 
     - tt 72, ss_cold 109, ff_hot 38
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - trim_range_mismatch
     - Trim code after the start-up calibration, mismatch set at each corner
     - >= 8 and <= 119
     - 
     - tt 70 to 72 (10 samples), ss_cold 107 to 110 (10 samples), ff_hot 37 to 38 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error_fine
     - Worst error of 0.30, 0.60 and 0.90 V after calibration with the fine trim
     - <= 1
     - LSB
     - tt 0.5, ss_cold 0.5, ff_hot 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - code_error_fine_mismatch
     - Worst error of 0.30, 0.60 and 0.90 V after calibration with the fine trim, mismatch set at each corner
     - <= 1
     - LSB
     - tt 0.5 to 0.5 (10 samples), ss_cold 0.5 to 0.5 (10 samples), ff_hot 0.5 to 0.5 (10 samples)
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - adc_power_up_ss_cold
     - Worst error of 0.30, 0.60 and 0.90 V after a calibration from zero supplies
     - <= 4
     - LSB
     - ss_cold power_up=1 0.5, ss_cold power_up=2 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - adc_power_up_ff_hot
     - Worst error of 0.30, 0.60 and 0.90 V after a calibration from zero supplies
     - <= 4
     - LSB
     - ff_hot power_up=1 0.5, ff_hot power_up=2 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - calibration_power_up
     - cal_fail after the calibration from zero supplies
     - <= 0
     - 
     - ss_cold power_up=1 0, ss_cold power_up=2 0, ff_hot power_up=1 0, ff_hot power_up=2 0
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - adc_cal_vin_high
     - Worst error of 0.30, 0.60 and 0.90 V after a calibration with VIN at 1.05 V
     - <= 4
     - LSB
     - ff_hot vin_cal=1.05 0.5
     - met on the schematic
     - transistors: extracted ramp source, schematic sampler, dividers and comparator
   * - divider_match
     - 0.30 V code error from the V015 tap, 3 sigma of the mismatch set
     - <= 1
     - LSB
     - tt, 3sigma of 30 samples: -0.4568 to 0.4175
     - met on the schematic
     - schematic divider
   * - rail_current
     - Current into the VIN33 pin from a 3.6 V rail through 100 Ohm
     - <= 12
     - uA
     - tt 9.597, ss_cold 8.71, ff_hot 10.57
     - met on the schematic
     - schematic rail divider
   * - rail_ratio
     - V33T against 3/10 of the VIN33 pin at 3.0 V, in LSB at the tap
     - >= -0.5 and <= 0.5
     - LSB
     - tt 7.76e-10, ss_cold -3.667e-10, ff_hot -6.451e-10
     - met on the schematic
     - schematic rail divider
   * - rail_ratio_mismatch
     - V33T against 3/10 of the VIN33 pin at 3.0 V, 3 sigma of the mismatch set
     - <= 2
     - LSB
     - tt, 3sigma of 30 samples: -1.055 to 1.107
     - met on the schematic
     - schematic rail divider
   * - trim_step
     - Largest departure of a trim step from one unit leg, codes 62 to 82, mismatch set
     - <= 0.5
     - 
     - tt 0.05078 to 0.2843 (10 samples)
     - met
     - extracted ramp source
   * - fine_step_largest
     - Largest fine trim step within a coarse code and on to the next coarse code at fine code 0, codes 62 to 82, mismatch set
     - <= 0.25
     - 
     - tt 0.1921 to 0.2147 (10 samples)
     - met
     - extracted ramp source
   * - fine_step_monotonic
     - Smallest fine trim step within a coarse code, codes 62 to 81, mismatch set
     - >= 0
     - 
     - tt 0.1815 to 0.1929 (10 samples)
     - met
     - extracted ramp source

.. end of generated table

In that run every binding row is met, and both the converter and the drawn
ramp source end SIGNOFF PASS. Only the parts not built yet stand in
``signoff/pending``: the undrawn sampler, comparator and dividers and the
drawn top. Two stretch goals are missed: the transition noise at ff_hot is
0.474 LSB against 0.4 LSB, with the bias sink's noise counted as below, and
the model's INL at ss_cold is 0.558 LSB against 0.5 LSB, with the bow of the
ramp's release carried as the transistors show it.

The INL and DNL figures come from transition levels found by bisection on
the noiseless model to 1/1000 LSB; the model's stepped sweep in 1/16 LSB is
kept as a check of its record and must agree with them within its step.

The transistors' own linearity is measured outside CI by ``make
linearity``: the adc bench converts sixteen levels from 0.15 to 1.05 V in
steps of 60 mV after calibration, and each level's time from the ramp's
release to the comparator's trip is placed on the line through the 0.15 V
and 1.05 V frames of the same run. The table below gives that endpoint INL
beside the model's full-code INL. The transistors' figures come from ``make
linearity`` at commit a95e54a (2026-12-26, extracted ramp source, schematic
sampler, divider and comparator), before the fine trim and the second range
were built, and ``make linearity`` was not run again since. The model's
figures are from the sign-off run named above (the inl row). Both peak near 0.75 V, where the ramp's slow start after
its release and the charge that X takes back as it climbs to VB are largest
against the line through the ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Endpoint INL (LSB)
     - tt
     - ss_cold
     - ff_hot
   * - Transistors, trip times at sixteen levels
     - 0.160
     - 0.569
     - 0.070
   * - Model, full-code transition levels
     - 0.153
     - 0.558
     - 0.074

The transition noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. Each term
below is the rms error of the trip, in LSB of input, from the model bench of
the same run. The comparator and reference terms are the preamp's output
noise integrated over all frequency and referred to X. The X term is the
noise of the charge that X holds when it is released at period 80, taken in
the last reset period with the C_s bottom plate on the input through its
source resistance, which is kT over the whole capacitance on X; the plate's
noise after the release is overwritten when the plate switches to V015 and
is no term. The ramp current term is the current noise integrated over the
longest ramp (VREF at the calibrated trim). The bias current term is the
extra ramp noise when IBIAS is sunk by an NMOS mirror from a noiseless 1 uA
reference (16 devices of 4/16 um a side, 1024 um2 of gate), against an
ideal sink, so it holds for a chip whose bias sink is at least that quiet. Every poly resistor of each
.noise bench is checked to make noise.

.. noise terms generated by python3 -m pyramp.datasheet, do not edit below

Figures of signoff run signoff/pyramp_adc.toml, 2026-12-26 08:05 UTC, commit e166e5f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term (LSB rms)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator and its bias leg
     - 0.157
     - 0.140
     - 0.208
   * - References (VB and V015 at the comparator)
     - 0.106
     - 0.102
     - 0.119
   * - Sampler switches during the ramp
     - 0.008
     - 0.007
     - 0.009
   * - Charge frozen on X at its release
     - 0.117
     - 0.090
     - 0.145
   * - Ramp current over the ramp time
     - 0.205
     - 0.180
     - 0.247
   * - Bias current (NMOS mirror sink) over the ramp time
     - 0.248
     - 0.207
     - 0.292
   * - Total (root sum of squares)
     - 0.391
     - 0.337
     - 0.474

.. end of generated noise terms

5 Transfer function and calibration
===================================

The code of an input V_IN is

    code = 1023 (V_IN - VREF/7) / (6 VREF/7)

limited to 0 .. 1023, with under set below 0.15 V and over set above
1.05 V. VIN must stay at or below 1.05 V while the converter calibrates and
while it converts VIN33. Nearer VDDA the open VIN switch conducts below
threshold into V015 and V33T, and at ff_hot a calibration or a VIN33 frame
with VIN at VDDA misses the 4 LSB of code_error or code_error_hv and raises
no cal_fail.

A VIN33 frame converts the rail divider's tap, three tenths of the
rail, on the same stored count, so its code is

    code = 1023 (0.3 V_IN33 - VREF/7) / (6 VREF/7)

which is V_IN33 = 0.5 + 3.0 code / 1023 V at VREF = 1.05 V, with under set
below 0.5 V and over set above 3.5 V, and code_hv high. The divider's ratio
is set by matching and is not calibrated. Its sigma is 0.36 LSB at 3.0 V
(rail_ratio_mismatch), and a rail source of 100 Ohm moves the 3.0 V code
by about 0.27 LSB. The charge on X at the trip gives

    C_c V_RAMP,trip = C_s (V_sel - V015) + C_ped V015

so with C_s = C_c and C_ped = C_c/4 the ramp trips at V_sel - 0.15 V plus a
pedestal of 37.5 mV, which keeps the 0.15 V count positive.

After reset, and again whenever cal is asserted, the controller waits 4096
periods, converts V015 until two counts agree within one count, and searches
the trim from bit 6 down. Each step converts V015 and then VREF with the trial
code and keeps the bit when the difference exceeds 1023 counts or the VREF
frame has no trip. With fine low, the two codes that bracket 1023 are then
compared at half-period resolution and the closer one is kept. With fine
high, the fine trim is searched instead at the code found, from FTRIM2 down.
Each fine bit is decided on two V015 and VREF pairs, and is kept unless the
VREF counts, summed over the two pairs, fall short of the V015 counts plus
1023 by one count or more. A VREF frame with no trip keeps the bit too. Under the model's own transition noise, two pairs leave a span of 0.32 LSB
at tt on average and four pairs 0.25 LSB, with the same 90th percentile at
ff_hot (model bench, design notes, section 13).
Finally V015 is converted with the final trim, and that count is stored at
half-period resolution. Every later code is the difference of the frame's
count from the stored count, rounded to the nearest whole count with a half
count rounded up.

The calibration trims the ramp current at the temperature and supply at
which it runs, and the code errors of section 4 are taken after a
calibration at that same corner. At a held trim the ramp current's ratio to
IBIAS moves with temperature, so a calibration made at 27 C or at one end of
the temperature range misses the 4 LSB of code_error at the other end. After
the temperature or the supply has moved, cal must be asserted again.

The V015 frames of the calibration last 300 periods and the VREF frames 1200
(section 6). A calibration whose first two V015 counts agree takes the frames
of the following table, counted from the start of its wait.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 34 18

   * - fine
     - V015 frames
     - VREF frames
     - Periods
     - Duration
   * - low
     - 12
     - 9
     - 4096 + 12 x 300 + 9 x 1200 = 18496
     - 185 us
   * - high
     - 16
     - 13
     - 4096 + 16 x 300 + 13 x 1200 = 24496
     - 245 us

With fine low the V015 frames are the two settle frames, seven search
frames, two bracket frames and the stored-count frame. A search that ends at
code 127 has no code above it to bracket, so it takes one V015 and one VREF
frame fewer. With fine high the six fine pairs take the place of the
bracket.

An attempt is abandoned, raising cal_fail and restarting the calibration
(three times at most, then converting with cal_fail set), in the cases of
the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Limit
   * - V015 counts do not agree
     - eight V015 frames in the settle step
   * - A V015 frame with no trip by period 297, or with count 0 (the
       comparator high when it is armed)
     - any calibration step
   * - A VREF frame with count 0
     - any fine pair
   * - The final pair far from 1023 counts
     - 1023 plus or minus 4 counts
   * - The last fine bit's two pairs far from 1023 counts
     - 1023 plus or minus 4 counts on average
   * - The stored V015 count against the V015 count of the bracket at the
       kept code, or of the last fine pair
     - one count (two half counts)

The longest calibration has four attempts, each with eight settle frames and
a stored-count frame that fails. It lasts 4 (4096 + 22 x 300 + 13 x 1200) =
105184 periods (1.05 ms) with fine high and 4 (4096 + 18 x 300 + 9 x 1200) =
81184 periods (0.81 ms) with fine low. A calibration whose V015 counts never
agree ends with cal_fail after 4 (4096 + 8 x 300) = 25984 periods (0.26 ms).

cal is taken on its rising edge through a two-stage synchroniser and must be
high for at least 12 ns and low for 12 ns before the next request. The wait
starts 2 to 3 periods after cal rises. A request at the end of a conversion
frame gives that frame no valid, and code, over and under change only with
valid.

KICK is high while rst_n is low and for the first 200 periods (2.00 us) of
every calibration wait, after reset, after cal and after an abandoned
attempt, and low in every frame. It pulls IBIAS down so that the bias bank
returns to its working point from above. The chip should release rst_n once
its bias sink is up.

6 Frame timing
==============

A VIN or VREF frame is 1200 periods of the count clock (12.00 us). A V015
frame is 300 periods (3.00 us), because V015 trips within about 60 counts
over the trim range and the corners. The ramp still has more than 1.4 us of
reset between a V015 trip and the next release. A VIN33 frame is 1420
periods (14.20 us), with every event from the release of X on 220 periods
later. The controller drives the analog top as the following table gives,
in periods from the start of each frame.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - VIN, VREF
     - V015
     - VIN33
     - Action
   * - 0 .. 79
     - 0 .. 79
     - 0 .. 299
     - RST_RAMP, RST_X and the selected input gate high, PED low; the trim
       changes at period 0 only; the comparator is ignored
   * - 80
     - 80
     - 300
     - RST_X low, X released
   * - 81
     - 81
     - 301
     - Input gate low
   * - 82
     - 82
     - 302
     - SEL_LO and PED high
   * - 84
     - 84
     - 304
     - RST_RAMP low, count 0
   * - 84 .. 1197
     - 84 .. 297
     - 304 .. 1417
     - Count. The first half period with the comparator high is the trip;
       the count is captured and RST_RAMP is raised
   * - 1198, 1199
     - 298, 299
     - 1418, 1419
     - No trip is taken. The count is judged in the first of these periods
       and the frame's decisions are taken at the end of the second

A frame with no trip by the end of its count reads as no trip, so a V015
trip that a VIN frame would still count ends the calibration attempt.

The comparator is sampled on both clock edges, each sample through a
two-stage synchroniser and one more rising-edge register, so a count
resolves half a period and carries a constant latency of two periods, which
the stored count takes out. A comparator already high at count 0 gives code 0
with under; a frame with no trip gives code 1023 with over. valid is high for
one period at the end of each conversion frame.

7 Typical curves
================

Each plot is made by ``python3 -m pyramp.datasheet`` from the sign-off run
named at its foot.

.. figure:: ramp_current.png

   Ramp current against the RAMP voltage at trim 72 at the three corners, as
   a change from its value at 0.5 V (ramp_dc bench, extracted ramp source).

.. figure:: linearity.png

   INL and DNL of the behavioural model against code at the corner of the
   largest INL, from a noiseless sweep in 1/16 LSB steps.

.. figure:: code_error.png

   Code error after calibration against the input at each corner: the model's
   sweep (lines) and the whole converter on transistors (points, adc bench).

8 Layout
========

The ramp source is drawn by one Magic script (``layout/ramp_source.tcl``)
from the kit's device generators. It passes Magic's and KLayout's DRC with
no error and matches its schematic in LVS (``signoff run
signoff/ramp_source.toml``). The diode and the seven trim legs sit in common
centroid inside a ring of dummies, the three fine legs in a column of their
own west of the ring, the base block beside them, and the core
holds the cascode in its own well tied to S, the boost amplifier with its
ABBA input quad and compensation capacitors, the bias sinks and the reset
switch at the RAMP pin. The start-up kick sits at the top of the channel
between the array and the base, under the IBIAS track. S runs on metal5.

.. figure:: ramp_source_layout.png

   The ramp source as drawn, from the GDS of the sign-off run named under it
   (layout/plot_layout.py through ``python3 -m pyramp.datasheet``).

The controller goes through the kit's stock OpenROAD flow on sky130hd with a
10 ns clock (``flow/run.sh``); the routed block is shown below. The kit's
sky130_fd_sc_hd libraries stop at 100 C, so the controller is timed with the
slow library at 100 C and at -40 C (1.60 V) and with the fast library at
-40 C (1.95 V). Its timing between 100 C and the converter's 125 C is not
verified.

.. figure:: controller_routed.png

   The routed controller (flow/plot_routed.py, from the flow run named in
   the picture).

9 Verification
==============

What was run is listed below, with what it covers.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Run
     - Covers
   * - Block benches
     - Ramp flatness and cascode headroom (ramp_dc), boost-loop phase margin
       (boost_loop), start-up (ramp_startup), trim steps over mismatch
       (trim_steps) and fine steps over mismatch, comparator delay
       (comp_delay), sampler settling with the rail frame (sampler_settle),
       divider matching (ref_match), the rail divider's ratio over mismatch
       and its current (rail_match), every corner.
   * - Whole converter
     - The adc bench runs calibration with the fine trim and thirteen
       conversions (eight of VIN, then 1.0, 2.0 and 3.0 V, 3.6 V and 0.3 V on
       VIN33 through 100 Ohm) with the controller co-simulated through
       d_cosim and Verilator, at every corner, over mismatch, from zero supplies at ss_cold and ff_hot with
       the bias sink rising with VDDA and arriving 10 us after it, and with
       VIN high during calibration at ff_hot. IBIAS comes from a sink that
       cannot pull below ground. A log line saying that d_cosim took an
       event in the past fails the run. Every run checks its own frames from
       the stored count on: each lasts its length (300 periods for the
       stored-count V015 frame, 1200 for VIN, 1420 for the rail), samples the
       rail exactly when hv asked for it, gives one valid
       of one period with code_hv for its input, and gives the code that the
       controller's transfer makes of the comparator's trip read in the
       analog domain (frame_errors).
   * - Longer runs
     - Outside CI, ``make linearity`` measures the transistors' endpoint
       INL from trip times at sixteen levels at each corner (section 4),
       and ``make samples`` runs the adc bench over twenty mismatch samples
       at ss_cold and ff_hot.
   * - Behavioural model
     - The model bench simulates the ramp source with each fine leg
       (ramp_dc), the analog top (model_top), the rail divider (rail_match)
       and three .noise benches at the corner, calibrates with the fine trim,
       prints the span that the calibration leaves under transition noise
       for 1 to 8 pairs a fine decision, and computes the
       full-code INL and DNL from transition levels found by bisection, the
       residual of its trip-level fit, the transition noise and the code
       error over ramp slopes across one trim step and ramp starts across
       one period. The agree bench adds the adc bench and compares the codes
       of 0.30, 0.60 and 0.90 V and of the rail's 1.0, 2.0 and 3.0 V at the
       transistors' own final trim and fine trim, the
       model's own calibrated trim with the transistors', and the fractional
       codes of 0.45 and 0.75 V, which the fit never sees, on the line
       through each side's own 0.15 and 1.05 V trips.
   * - Controller
     - A cocotb bench on Icarus around the model checks every code and flag
       against the model on input sweeps with both rails, calibration with
       noise at a bracket threshold, a comparator high at count 0, frames
       with no trip, targets 93 and 127 with offsets up to 15 mV, cal during
       a conversion, cal pulses of the shortest width, reset in every part
       of a frame, V015 counts that never agree, a glitch in the
       stored-count frame, V015 frames reading 0, trips on the last accepted
       and first refused samples of the window, KICK, rail frames (their
       timing, codes, code_hv, both range ends and hv changing around
       period 0) and the fine search (against the model, bit by bit from the
       comparator's counts, with noise, with every kind of missing frame in
       the fine pairs, and with fine lowered). Every good
       calibration is held to the specification's span and stored count,
       the sweep's codes to the transfer function of section 5, and every
       clock edge to results that change only with valid. A plain Icarus
       testbench counts unknown outputs after reset with every input unknown.
   * - Flow
     - The kit's stock OpenROAD flow routes the controller and times it at
       the slow and fast corners with a 5% derate.
   * - Layout
     - DRC (Magic and KLayout) and LVS of the ramp source.
   * - Planted faults
     - A sampler dummy on the wrong phase (sampler_x_charge), a via left out
       of the S spine (LVS), 100 pF on VB (model_agreement), a swapped
       bracket choice in the controller (logic_bench) and one rail divider
       segment of the wrong length (rail_ratio), each caught.

The following were not verified. The sampler, the dividers and the
comparator are not drawn, and the top's wiring is an estimate. Transition noise is an
estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient; no transient run carries noise. The
full-code linearity comes from the model; the transistors' linearity is
measured at sixteen levels outside CI, not over every code. The
controller is verified at RTL and through the flow's own timing; no
gate-level simulation was run.
