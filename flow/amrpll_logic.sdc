current_design amrpll_logic

# CLOCKS
# fb_clk is the highest band (about 3.62 GHz) over 32, plus a little margin
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk  -period 8.5  [get_ports fb_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORTS
# duty_cmp changes 0.58 to 2.2 ns after the reference edge that clocks the monitor's latch (duty bench
# at tt, slow and fast), and is read on the next edge, so it has the data inputs' budget
set data_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we duty_cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay  -clock ref_clk -max 4.0 $data_inputs
set_input_delay  -clock ref_clk -min 0.5 $data_inputs
set_output_delay -clock ref_clk -max 4.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# duty_sel must not change until 1 ns after the reference edge, because the duty comparator decides on
# that edge with the selection of the cycle before and its input switches open only after it. Hold
# repair puts the delay in.
set_output_delay -clock ref_clk -min -1.0 [get_ports {duty_sel[*]}]

# CROSSINGS
# The Gray count is the only path from fb_clk to ref_clk. Its bits are bounded to half a feedback
# period, without the clock trees, so that a sample is never more than one count off.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# rst_n asserts the feedback domain asynchronously, and its own synchroniser releases it
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]
