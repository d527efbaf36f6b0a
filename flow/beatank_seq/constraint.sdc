current_design beatank_seq

# clocks
create_clock -name ref_clk -period 100.0 [get_ports ref_clk]
create_clock -name osc_clk -period 6.0 [get_ports osc_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks have unrelated sources, and every crossing passes a
# two-flop synchroniser or a handshake on a held count, so no path between
# them is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks osc_clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Each output drives one sky130_fd_sc_hd__inv_1 input (2.3 fF) and about
# 50 um of wire.
set_input_transition 0.15 [all_inputs]
set_load 0.008 [all_outputs]

# ports against ref_clk, 20 % of its period
set_input_delay 20.0 -clock ref_clk [get_ports {code_pin[*]}]
set_output_delay 20.0 -clock ref_clk [get_ports {code[*] pass sdo}]

# test, en and bias_ok only assert the reset, whose release is synchronised
set_false_path -from [get_ports {test en bias_ok}]
