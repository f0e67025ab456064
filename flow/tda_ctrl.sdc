# tda_ctrl: 5 MHz clock, every register on its fall
create_clock -name clk -period 200 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# CMP settles a few ns after the rise and is sampled at the fall
set_input_delay -clock clk -max 5 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# Outputs settle by the next rise, when the replicas fire; 20 ns go to the kit buffers and switches
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# EN, PD and GAIN are asynchronous to clk and reach the synchronisers, the resets and
# the two-sample gain compare. Bound their wire and gate delay instead of a clock budget,
# which keeps the GAIN bits within a small part of the period of each other, and drop
# the hold check. The zero input delay only gives the ports a clock for the bound.
set asynchronous [get_ports {en pd gain[*]}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
