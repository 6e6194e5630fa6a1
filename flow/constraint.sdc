# caetia_ctrl: the trim search clock, the comparator clock it gates, and the port budgets.
current_design caetia_ctrl

# 100 ns (10 MHz): 2.5 times the channel bench's 4 MHz and 5 times the tester's rated 2 MHz, so positive slack is margin at both.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
# Jitter of the tester's or the channel's clock source.
set_clock_uncertainty 0.25 [get_clocks clk]

# cmp_clk = ~clk & compare & pd_sync[1] & test_en leaves on its port for the comparator: a generated clock, the
# inverse of clk, taken through the gate, so that the comparator's answer on cmp_q is timed from its real edge.
# As a clock, the port itself has no output delay and is the one endpoint that the timer lists as unconstrained.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# Both early and late delays carry 5% of on-chip variation.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a kit buffer, loaded by the analog blocks' switch gates and wiring.
set inputs [get_ports {rst_n pd test_en range[*] trim[*]}]
set outputs [get_ports {sel[*] code[*] half trim_code[*] trim_done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Configuration and reset inputs settle within a fifth of the period after the edge, and no earlier than the edge.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
# The analog blocks take their selects within a fifth of the period before the next edge.
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The comparator decides within 30% of the period after cmp_clk rises, and its SR latch holds the answer through the
# precharge, so cmp_q changes only after cmp_clk rises; the register takes it on the next rise of clk.
set_input_delay -clock cmp_clk -max [expr {0.3 * $period}] [get_ports cmp_q]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp_q]

# Slew and fanout bounds that the flow repairs to and counts as violations.
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
