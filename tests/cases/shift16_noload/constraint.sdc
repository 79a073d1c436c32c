# shift16_noload at 100 MHz
current_design shift16_noload

set clock_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

set_driving_cell -lib_cell folsa_buf_2 -pin X $inputs
set_load 0.005 [all_outputs]
