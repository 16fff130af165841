create_clock -name clk -period 200.0000 [get_ports {clk}]
set_timing_derate -early 0.9600
set_timing_derate -late 1.0500
