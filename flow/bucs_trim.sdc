# Trim search constraints
current_design bucs_trim

# Tester clock at 10 MHz
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester and macro pins at 20% of the period
set inputs [delete_from_list [all_inputs] [get_ports {clk cd}]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# cd comes from the macro with no relation to the clock. Bound its wire to the
# synchroniser's first stage instead of timing a path, and check no hold on it.
set_input_delay -clock clk 0.0 [get_ports cd]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports cd]
set_false_path -hold -from [get_ports cd]

# Derate cells and nets by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
