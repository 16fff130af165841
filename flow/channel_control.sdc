# Channel control timing

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# On-chip variation, 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the pad buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set asynchronous [get_ports {rst_n enable ext_trigger hit}]
set_input_delay -clock clk -max 20.0 $asynchronous
set_input_delay -clock clk -min 2.0 $asynchronous

# The StrongARM decides in the low half of the clock, so its output settles up to 40 ns after the falling edge.
set_input_delay -clock clk -max [expr {$period / 2 + 40.0}] [get_ports decision]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports decision]

# Outputs into the switch drivers and output buffers
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
