set period 500.0

create_clock -name clk -period $period [get_ports clk]

# outside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions
set_input_delay -clock clk -max 40.0 [get_ports {up dn}]
set_input_delay -clock clk -min 0.0 [get_ports {up dn}]

# every output settles within 5 ns of the falling edge that launches it
set outputs [all_outputs]
set_output_delay -clock clk -clock_fall -max [expr {$period - 5.0}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs

# pd is asynchronous to clk, so its recovery and removal checks are cut. The release is benign
# because only reset_edges[0] can change on the first falling edge after it, and either outcome
# is a valid reset length.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]
