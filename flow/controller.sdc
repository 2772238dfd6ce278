set period 500.0

create_clock -name clk -period $period [get_ports clk]

# outside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions, 10 to 40 ns after the rising edge that strobes them
set_input_delay -clock clk -max 40.0 [get_ports {up dn}]
set_input_delay -clock clk -min 0.0 [get_ports {up dn}]

# The overload detector decides 5 to 10 ns after a falling edge and is captured at the next
# one, so its delays are referred to the falling edge. Referred to the rising edge, as up and
# dn are, 40 ns would place its change 210 ns before a falling edge, and no hold check would
# be made at the edge that it follows by 5 ns.
set_input_delay -clock clk -clock_fall -max 40.0 [get_ports over]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports over]

# every output settles within 5 ns of the falling edge that launches it
set outputs [all_outputs]
set_output_delay -clock clk -clock_fall -max [expr {$period - 5.0}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs

# pd is asynchronous to clk and may fall anywhere in the clock, so its arrival spans a whole
# period and any flop that saw its release directly would fail recovery or removal. Only the
# two release flops see it, and they are exempt. The other registers are reset by the second
# release flop, so their recovery and removal are timed from its clock edge.
set_input_delay -clock clk -clock_fall -max $period [get_ports pd]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports pd]
set_false_path -from [get_ports pd] -to [get_cells released*]
