# sar_ctrl timing constraints
# Each number comes from the analog timing windows of breve-telemetry (spice/breve_core.spice).

# CLK 96 MHz: one conversion is 12 cycles at 8 MS/s
set clk_period 10.4167
create_clock -name clk -period $clk_period [get_ports clk]
# after the tree is built (flow/post_cts.tcl, and timing after routing) the clock is propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers at the macro's interface (spice/breve_core.spice: xbclk, xbcmp, xbrst, xbpd)
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pd]

# Loads: pin A of the kit cell that each output drives, at the fast corner (the largest of the kit's three)
# buf_2 on trk and d (xbtrk, xbd*); buf_1 on cmp_en and boost (xbcen, xbbst); dout and eoc leave the macro
# for the accelerator's logic, taken as a buf_2, the larger of the two
set_load 0.00282 [get_ports {trk d[*] dout[*] eoc}]
set_load 0.00245 [get_ports {cmp_en boost}]

# Outputs: clock-to-output at most 0.751 ns, the d_cosim delay that the transistor runs assume
set_output_delay -clock clk -max [expr {$clk_period - 0.751}] [all_outputs]
# and nothing moves before the edge that launches it (the d_cosim delay is positive)
set_output_delay -clock clk -min 0 [all_outputs]

# CMP: the comparator decides after CLK falls; a decision later than 3.7 ns is lost (the model's window),
# so the logic must accept anything earlier
set_input_delay -clock clk -max [expr {$clk_period / 2 + 3.7}] [get_ports cmp]
# CMP changes no sooner than 0.3 ns after CLK falls: its SR latch holds the last decision until the next
# evaluation resolves
set_input_delay -clock clk -min [expr {$clk_period / 2 + 0.3}] [get_ports cmp]

# RST_N and PD are asynchronous: they assert at once and are released through the RTL's two-flop
# synchronisers (rst_sync, run_sync), whose first stage may resolve in either cycle; no path from them
# has a clock relation to time (the input delay only names their clock for check_setup)
set_input_delay -clock clk 0 [get_ports {rst_n pd}]
set_false_path -from [get_ports {rst_n pd}]

# 5% derate, early and late, on cells and nets, for setup and hold
set_timing_derate -early 0.95
set_timing_derate -late 1.05
