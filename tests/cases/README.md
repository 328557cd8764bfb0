# Test cases

The records here are written by the project for its own tests: the ramp and noise records in the format of ngspice's wrdata with wr_singlescale and wr_vecnames, the netlist in the form that Magic's extraction writes, and the code sweeps in the form that the model bench writes (pyramp/linearity.py, write_sweep).

| File | Content |
|---|---|
| ramp_truncated.txt | a ramp current sweep that stops at 0.80 V, so it must be refused |
| ramp_garbled.txt | a full sweep with one current field that is not a number |
| merge_units.spice | an extracted subcircuit in Magic's form, for the merge of parallel units |
| noise_spectrum_truncated.txt | a ramp current noise spectrum that stops at 1 MHz, so it must be refused |
| noise_spectrum_garbled.txt | a full ramp current noise spectrum with one density that is not a number |
| noise_devices_garbled.txt | ngspice's noise summary of the reference divider with one value that is not a number |
| noise_poly_listing.txt | ngspice's expanded listing of the reference divider and one res_xhigh_po, whose body ngspice makes a B source (model lines left out and the B source's expression shortened) |
| noise_poly_devices.txt | ngspice's noise summary of the same circuit, with no entry for that body |
| sweep_truncated.txt | a code sweep in 1/16 LSB steps of a transfer with a 0.2 LSB bow that stops at code 950, so it must be refused |
| sweep_garbled.txt | the whole sweep of the same transfer with one code that is not a number |
| cosim_clean.log | the start of an adc testbench log in ngspice's form with two d_cosim steps behind the digital time and no event in the past |
| cosim_past.log | the same with one simulated event and one requested output in the past |
| cosim_no_transient.log | a log that stops before the transient, so it must be refused |
