# Test cases

The records here are written by the project for its own tests: the ramp records in the format of ngspice's wrdata with wr_singlescale and wr_vecnames, the netlist in the form that Magic's extraction writes.

| File | Content |
|---|---|
| ramp_truncated.txt | a ramp current sweep that stops at 0.80 V, so it must be refused |
| ramp_garbled.txt | a full sweep with one current field that is not a number |
| merge_units.spice | an extracted subcircuit in Magic's form, for the merge of parallel units |
