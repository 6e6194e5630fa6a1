current_design caetia_ctrl
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
create_generated_clock -name cmp_clk -source [get_ports {clk}] -combinational -divide_by 1 -invert [get_ports {cmp_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
