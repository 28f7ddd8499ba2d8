# parity_compare: registered in and out on clk
create_clock -name clk -period 5 [get_ports clk]

# Ports, a fifth of the period outside the block
set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1 -clock clk [all_outputs]
set_driving_cell -lib_cell ep12_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
