current_design ctrl_top

# LOGIC CLOCK, REFERENCE OVER 8
set clk_period 16.0
create_clock -name clk_logic -period $clk_period [get_ports clk_logic]
set_clock_uncertainty 0.2 [get_clocks clk_logic]

# 5 % EARLY AND LATE DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The host port, the count and the comparator are synchronous to clk_logic; done, outwin and refok
# pass two-flop synchronisers, and rst_n is released through one.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk_logic [delete_from_list [all_inputs] [get_ports clk_logic]]
set_output_delay $io_delay -clock clk_logic [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk_logic]]
