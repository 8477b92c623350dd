current_design flerm_sar

# calibration clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en rdy cmp}]
set_load 0.01 [all_outputs]

# the comparator decides on the falling edge and holds its latch for a whole period
set_input_delay -clock clk -max 60 [get_ports cmp]
set_input_delay -clock clk -min 50 [get_ports cmp]

# en and rdy clear the registers at once, and only the synchroniser acts on their release, so removal is not timed
set_input_delay -clock clk 0 [get_ports {en rdy}]
set_false_path -hold -from [get_ports {en rdy}]

# outputs settle 10 ns after the edge, so the dac and tia have 40 ns before the comparator decides
set_output_delay -clock clk -max 90 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
