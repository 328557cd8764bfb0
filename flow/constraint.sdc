# ------------------------------------------------------------------------------
# constraint.sdc  clock, ports and derates of pyramp_ctrl
# ------------------------------------------------------------------------------
# Clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Asynchronous inputs
# comp, cal, hv and fine are sampled by their own synchronisers. They keep a
# bound of half a period to the first register in place of an input delay, and
# have no hold check.
set asynchronous [get_ports {comp cal hv fine}]
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# rst_n clears the reset synchroniser alone, and its release is retimed there.
set_false_path -from [get_ports rst_n]

# Ports
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
