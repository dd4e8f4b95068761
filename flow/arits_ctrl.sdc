# ARITS controller: constraints for the stock flow and its timing report.
# clk32 at 32 MHz. en and osc are asynchronous (each passes a two-flop synchroniser) and navg is
# sampled once after en rises; all are still timed as inputs that settle 20 % into the period, and
# the outputs as read 20 % before its end. cont and trip are static like navg (set before en and
# held), and are timed the same way: it costs no slack and still bounds the trip comparison's
# depth. hot_rst_n is the host's power-on reset: an asynchronous set of the hot flag that also opens
# the clock gate of the period stores while low. It has no timing relation to clk by its contract,
# so no path from it is timed. 5 % derate on every cell and net delay.

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en navg[*] cont trip[*] osc}]
set_input_delay 0 -clock clk [get_ports hot_rst_n]
set_false_path -from [get_ports hot_rst_n]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {run chop done hot count[*]}]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
