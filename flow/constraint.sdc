# Decimator timing

current_design sinc3_decimator

# Sample clock, fast mode
set clock_period 62.5
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# BIT from the latch
# BIT changes in the gap after CLK falls and holds through the next rise.
set_input_delay -clock clk -max 40.0 [get_ports bit_in]
set_input_delay -clock clk -min 25.0 [get_ports bit_in]

# PD is asynchronous
# The release is synchronised in the design, so only its clearing edge
# reaches the registers.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# Host capture
set_output_delay -clock clk -max 12.5 [get_ports {word[*] valid settling}]
set_output_delay -clock clk -min 0.0 [get_ports {word[*] valid settling}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {bit_in pd}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
