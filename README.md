# pyramp-adc

pyramp-adc is a 10-bit single-slope housekeeping ADC for SKY130 power-management chips, drawn at transistor level from the kit's 1.8 V devices, MIM capacitors and high-resistance poly. It converts divided rails and temperature-sensor voltages of 0.15 to 1.05 V, driven through 10 kOhm, once every 12 us from a 100 MHz count clock, a 1 uA bias current and a 1.05 V reference. It calibrates its own gain and offset at every start-up. The supply is 1.62 to 1.98 V over -40 to 125 C.

The input is sampled as charge on a summing node X that is reset to a bias (VB, 0.90 V). A ramp from a gain-boosted PMOS cascode current source is coupled into X through a matched capacitor, and the count runs until X returns to VB. Because X is at the same voltage at every trip, its junction and gate capacitance carries no net charge, and the transfer rests on the capacitor ratio and the flatness of the ramp current. A SystemVerilog controller sequences the frame, counts on both clock edges and trims the ramp current so that the 1.05 V reference lands 1023 counts above a 0.15 V tap of it.

## 1 Block diagram

The analog top `pyramp_adc` holds the four leaf blocks below and the ramp capacitor. The controller is digital and drives the top through its control pins.

```
             IBIAS   TRIM0..6  RST_RAMP
               |        |         |
        +------v--------v---------v------+      GB=GC
        | ramp_source (bias, trim array, |<------------+
        | regulated cascode, reset)      |--boost_amp--+
        +---------------+----------------+
                        | RAMP (C_ramp 11 pF)
  VIN ---+        +-----v---------------------+
         |        | sampler                   |  X   +------------+
  VREF --+--------> mux -> C_s   C_c   C_ped  |------> comparator |--> COMP
         |        | X reset to VB             |  VB  |            |
  +------v-----+  +-----^-----^---------------+----->+-----^------+
  | ref_divider|--V015--+     |VB                          | IBCMP
  +------------+--------------+                            |
                                   (from ramp_source) -----+

  COMP --> pyramp_ctrl --> SEL_IN SEL_LO SEL_HI RST_X RST_RAMP PED TRIM0..6
                       --> code[9:0] valid cal_done cal_fail over under
```

## 2 Results

RESULTS_TABLE

## 3 Use

The main job runs the whole converter at the typical corner: calibration, then 0.30, 0.60 and 0.90 V in both orders, the supply and ground, printing each code, the error in LSB, the trim and the supply current.

    make adc

The tests run the measurement's unit tests and then `signoff run`, whole, on each configuration in signoff/.

    make test

Both need ngspice 45 with XSPICE, Verilator (the controller is built from source with `ngspice vlnggen`), Python 3 with pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners and on a fixed-seed mismatch set. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, which lists each unmet figure and each part not built yet with its reason. `.ci/run` installs what the tests use and runs `make test`.

## 4 Pins

The analog top and the controller have the pins below.

| Pin | Block | Direction | Function |
|---|---|---|---|
| VDDA, VSSA | pyramp_adc | supply | 1.62 to 1.98 V analog supply and ground |
| VIN | pyramp_adc | in | input, 0.15 to 1.05 V, source resistance up to 10 kOhm |
| VREF | pyramp_adc | in | 1.05 V reference, source resistance 10 Ohm or less (the divider draws 10 uA) |
| IBIAS | pyramp_adc | in | 1 uA bias current sunk by the chip |
| SEL_IN, SEL_LO, SEL_HI | pyramp_adc | in | input select (VIN, V015, VREF) |
| RST_X, RST_RAMP, PED | pyramp_adc | in | X reset, ramp reset, pedestal |
| TRIM0 .. TRIM6 | pyramp_adc | in | ramp current trim, (190 + code) / 254 of the bias |
| COMP | pyramp_adc | out | comparator, high when X is above VB |
| clk, rst_n, cal | pyramp_ctrl | in | 100 MHz count clock, reset, calibration request |
| code[9:0], valid | pyramp_ctrl | out | result and its one-period strobe |
| cal_done, cal_fail | pyramp_ctrl | out | calibration state |
| over, under | pyramp_ctrl | out | input above or below the range |

## 5 Files

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a bench of the sign-off configuration |
| pyramp/ | flatness measurement used by the ramp_dc testbench |
| signoff/ | sign-off configuration, its locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests of the measurement and their cases |
