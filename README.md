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
                        | RAMP (C_ramp 10.6 pF)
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

C_ramp is the capacitor on RAMP: four 2.65 pF MIM units, 10.6 pF. With C_c, the X network and the ramp source's drains and wiring, the ramp node carries about 11.3 pF in all, and the benches that load RAMP with one capacitor (boost_loop, ramp_startup) use that total.

## 2 Results

All figures below are from one run of `make test` on 2026-12-25 (`signoff run signoff/ramp_source.toml` and `signoff run signoff/pyramp_adc.toml`), typed from that run's build/signoff/pyramp_adc/spec/values.csv, and the codes, the trim and the supply current away from tt from the adc testbench's own logs of the same run (build/signoff/pyramp_adc/spec/adc/CORNER/run.log). The mismatch set is ten fixed-seed samples at each corner (thirty at tt for the divider). The behavioural model, the controller bench and the flow are not built yet.

The ramp source is drawn: every bench that uses it simulates its extracted netlist (Magic's extraction with wiring capacitance, the parallel units merged, design notes section 6), as the run's notes say ("ref_divider, sampler, comparator: simulated from the SPICE netlist, with no layout extracted"). The sampler, the divider and the comparator are not drawn yet and are simulated from their schematics. In the last column, *extracted* is a bench of the ramp source alone, *extracted ramp source* a bench that holds the extracted ramp source with the schematics of the other blocks (signoff marks these rows "met on the schematic", as any row whose deck holds a schematic), and *schematic* a bench with no drawn block.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Error of 0.30, 0.60, 0.90 V after calibration | at most 4 LSB | 0.5 | 1.5 | 0.5 | extracted ramp source |
| Same, mismatch set at tt (10 samples) | at most 4 LSB | 0.5 to 1.5 | | | extracted ramp source |
| Same, calibrated from zero supplies | at most 4 LSB | | 1.5 | | extracted ramp source |
| Same, calibrated with VIN at 1.05 V | at most 4 LSB | | | 0.5 | extracted ramp source |
| Codes of 0.30, 0.60, 0.90 V | | 170, 511, 852 | 171, 512, 854 | 171, 512, 853 | extracted ramp source |
| Analog supply current during conversion | at most 130 uA at tt | 35.8 | 31.8 | 41.5 | extracted ramp source |
| Trim code after calibration | 8 to 119 | 72 | 109 | 38 | extracted ramp source |
| Same, mismatch set at each corner (10 samples) | 8 to 119 | 70 to 73 | 107 to 111 | 37 to 39 | extracted ramp source |
| Wrong code or flag at ground and at VDDA | 0 | 0 | 0 | 0 | extracted ramp source |
| cal_fail after start-up calibration | 0 | 0 | 0 | 0 | extracted ramp source |
| VB residue when X is released | at most 25 uV | 4.3 | 3.0 | 8.9 | extracted ramp source |
| Ramp residue before X is released | at most 200 uV | 2.2 | 15.0 | 3.6 | extracted ramp source |
| Ramp current change from 0 to 1.0 V | at most 0.2 % | 0.00017 | 0.00017 | 0.00535 | extracted |
| Boost-loop phase margin | at least 60 deg | 66.0 | 70.5 | 64.2 | extracted |
| Ramp start-up to 0.1 % | at most 20 us | 16.4 | 15.8 | 18.4 | extracted |
| Cascode gate headroom at trim 127 | at least 0.4 V | 0.84 | 0.44 | 1.31 | extracted |
| Comparator delay variation over the input range | at most 3 ns | 0.036 | 0.036 | 0.079 | extracted ramp source |
| X against VB when X is released | at most 40 uV | 0.6 | 1.5 | 1.0 | extracted ramp source |
| C_s against the selected input when the gate opens | at most 0.1 mV | 0.013 | 0.015 | 0.037 | extracted ramp source |
| VIN pin current with its leg off | at most 10 nA | 0.0015 | 0.0013 | 0.026 | extracted ramp source |
| 0.30 V error from the V015 tap, 3 sigma (30 samples) | at most 1 LSB | 0.46 | | | schematic |
| INL, DNL, model agreement, controller bench and flow rows | see the specification | not built | | | |

The drawn ramp source itself passes Magic's and KLayout's DRC with no error and matches its schematic in LVS (`signoff run signoff/ramp_source.toml`, SIGNOFF PASS in the same run). The converter's verdict is SIGNOFF OPEN: every row not built yet stands in signoff/pending with its reason. The two planted faults, a sampler dummy on the wrong phase and a via left out of the S spine, are caught (sampler_cs_error and LVS). That `make test` took 13 min on this project's 8-core build machine, and `.ci/run` on a clean clone with an empty HOME took 11 min 36 s there (2026-12-25); `make crossings` (doc/crossings.rst) records the blocks at the crossings of the ranges.

## 3 Use

The main job runs the whole converter at the typical corner: calibration, then 0.30, 0.60 and 0.90 V in both orders, the supply and ground, printing each code, the error in LSB, the trim and the supply current, and ending with a table of each input, its code, the ideal code and the error.

    make adc

`make adc` first draws and extracts the ramp source, then runs the nominal converter at tt, its ten mismatch samples and the two calibration cases (from zero supplies, and with VIN at 1.05 V) at tt too, side by side where cores are free; the table comes from the nominal run. On the extracted ramp source one run of the converter takes 62 s on one ngspice thread with KLU, against 27 s on the schematic before the layout; on Magic's netlist, unit by unit, it takes 658 s (design notes, section 6; copies of the nominal tt deck of `signoff run signoff/pyramp_adc.toml`, 2026-12-25, run alone on this project's 8-core build machine).

The tests run the measurements' unit tests and then `signoff run`, whole, on each configuration in signoff/: the drawn ramp source (signoff/ramp_source.toml) and the converter (signoff/pyramp_adc.toml).

    make test

Other targets: `make layout` draws the ramp source into build/layout/ with Magic, `make extracted` extracts it and merges its parallel units, `make picture` plots the layout into doc/ramp_source_layout.png, and `make crossings` runs the block benches at the crossings of the ranges (doc/crossings.rst), outside CI.

Both main commands need ngspice 45 with XSPICE, Verilator (the controller is built from source with `ngspice vlnggen`), Magic, Netgen and KLayout with the SKY130 kit under $PDK_ROOT, Python 3, and `signoff`, the project's sign-off command; they install the Python packages in requirements.txt themselves. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners and on a fixed-seed mismatch set, with DRC and LVS of the drawn block. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in signoff/pending, which lists each unmet figure and each part not built yet with its reason. `.ci/run` installs what the tests use and runs `make test`.

![Ramp source layout](doc/ramp_source_layout.png)

The ramp source as drawn (made by layout/plot_layout.py from the GDS that layout/ramp_source.tcl writes): the diode and the seven trim legs in common centroid inside a ring of dummies (left), the base block (top right), and the core with the cascode in its own well, the boost amplifier with its compensation capacitors, the bias sinks and the reset switch at the RAMP pin (bottom right). S runs on metal5 over the channel between them.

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
| layout/ | Magic script that draws the ramp source, and the script that plots it |
| pyramp/ | measurements used by the testbenches, the adc summary table and the merge of parallel units in the extracted ramp source |
| crossings/ | configuration of the block benches at the crossings of the ranges, outside CI |
| signoff/ | sign-off configuration, its locked limits and the pending list |
| doc/ | design review table, design notes, crossings and the ramp source layout plot |
| tests/ | unit tests of the measurements and their cases; planted faults under tests/faults/ |
