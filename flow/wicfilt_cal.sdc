# wicfilt_cal: 5 MHz clock, ports against the analog core
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cal_en cmp rst_n}]

# cal_en is a static pin, asynchronous to clk. One register takes it as the reset synchroniser lets
# go, and nothing reads that register before the next edge, so it is not timed.
set_false_path -from [get_ports cal_en]

# The comparator decides after cstb rises at a falling edge and is read at the next rising edge, so
# its answer is timed from the falling edge. 20 ns covers the latch and its output inverters.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# rst_n is asynchronous. Its release passes a two-flop synchroniser, and the other registers sit in
# their reset values until the synchroniser lets go, so only a bound on its delay is kept.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the switch drivers and DACs
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
