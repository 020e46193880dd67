current_design cosca_seq

# 16 ticks per bit period at a 25 MHz bit clock
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# the column reads every output 2 ns after the clock edge, as the header testbench samples them
set io_delay 0.5
set_input_delay $io_delay -clock clk [get_ports {start planes[*] x[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {start planes[*] x[*]}]

# pd and rst_n set the release synchroniser at once, with or without clk
set_false_path -from [get_ports {rst_n pd}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
