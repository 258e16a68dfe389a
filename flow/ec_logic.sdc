current_design ec_logic

set clk_period 100.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# comp clocks the event counter at the pulse rate (5 MHz, 10 MHz at most). Two of its
# rising edges are at least one shaped pulse apart (peaking up to 25 ns), so a 10 ns
# period covers the fastest comparator pulses with margin.
create_clock -name comp -period 10.0 [get_ports comp]

# comp reaches the clk domain only through two-flop synchronisers (comp itself, and
# the Gray-coded count), so the two clocks have no timed relation
set_clock_groups -asynchronous -group clk -group comp

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay [expr {$clk_period * $io_share}] -clock clk [get_ports {pd frame}]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
