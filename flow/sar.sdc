current_design sar

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets that a microcontroller's port would give on the same 10 MHz clock: up to a fifth of the
# period outside the block, and nothing at least. The comparator settles cmp within 10 ns, inside
# that budget.
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is asynchronous and reaches only the two synchroniser registers. Bound its delay to them
# and leave its release, which has no hold to meet, to the synchroniser.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
