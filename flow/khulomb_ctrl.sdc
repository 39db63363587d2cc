current_design khulomb_ctrl

set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# bit_i changes on the falling edge, with the dac
set_input_delay -clock clk [expr $clk_period / 2] [get_ports bit_i]

# n_i, chop_en_i and rst_n come from registers of the host on clk
set_input_delay -clock clk -max [expr $clk_period * 0.2] [get_ports {n_i[*] chop_en_i rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {n_i[*] chop_en_i rst_n}]
set_output_delay -clock clk -max [expr $clk_period * 0.2] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
