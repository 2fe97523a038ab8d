current_design begzeta_search

# clk is LO/16, at most 2.48 GHz / 16 = 155 MHz
set clk_period 6.45
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ports: kit buffers on both sides, a bank-bit shifter's input and its wire on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# force_en and force_code are quasi-static but registered, so they are timed as clocked inputs
set quasi_static [get_ports {force_en force_code[*]}]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk $quasi_static
set_input_delay -min 0.0 -clock clk $quasi_static
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n, start and cmp change at any time and each feeds a two-flop synchroniser, so hold is
# not checked on them; a bound of a third of the period keeps their wires short
set asynchronous [get_ports {rst_n start cmp}]
set_max_delay -ignore_clock_latency [expr $clk_period / 3] -from $asynchronous
set_false_path -hold -from $asynchronous
