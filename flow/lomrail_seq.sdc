# lomrail_seq at 20 MHz

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Budgets left by the converter's logic on the same clock
set_input_delay -max 20.0 -clock clk [get_ports {rst_n start done duty}]
set_input_delay -min 0.5 -clock clk [get_ports {rst_n start done duty}]
set_output_delay -max 20.0 -clock clk [get_ports {sample pd ready}]
set_output_delay -min 0.0 -clock clk [get_ports {sample pd ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start done duty}]
set_load 0.02 [get_ports {sample pd ready}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
