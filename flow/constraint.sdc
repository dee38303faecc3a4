# calmspike sequencer constraints

# 10 MHz clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# system inputs, launched on the same 10 MHz clock
set system_inputs [get_ports {rst_n start stop}]
set_input_delay -clock clk -max 30 $system_inputs
set_input_delay -clock clk -min 1 $system_inputs

# outputs to the system and the channel, settled within 30 ns
set_output_delay -clock clk -max 30 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Bound spike and ack only up to the first synchroniser stage, with no hold
# check, because the channel and the receiver drive them with no phase
# relation to clk.
set async_inputs [get_ports {spike ack}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
