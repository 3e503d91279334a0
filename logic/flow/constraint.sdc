# trim_sar constraints for the OpenROAD flow (logic/flow/config.mk).
# Clock: 100 ns, ten times the trim clock (1 MHz; the architecture, Logic and model).
current_design trim_sar

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# start and cmp come from the tester and from trim_comp's hold latch, both launched by the clock
# edge before (start from the tester's own clocked pattern; cmp held since the strobe's rising
# edge): 20 % of the period in, 20 % out for trim, result, strobe and done.
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports {start cmp}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# each output drives about 20 fF: a bridge to VIN levels and, for trim, one switch-tree inverter
set_load 0.02 [all_outputs]

# rst_n and en are asynchronous (the tester's reset and the regulator's EN): they assert the reset
# at once, and trim_sar releases it through its release flop rel, whose path to every state
# flop's reset pin is timed here as recovery and removal. Their own paths into rel and start_q
# are not timed.
set_false_path -from [get_ports {rst_n en}]

# sel and stored are static pins (trim_sar's header): the SoC's stored code and the tester's select,
# changed only with the search idle. Their only path is the combinational select to trim, which the
# divider's taps and the loop settle (microseconds), not a clock edge: not timed.
set_false_path -from [get_ports {sel stored*}]

# 5 % derate: late paths 5 % slower, early paths 5 % faster, at both Liberty corners.
set_timing_derate -late  1.05
set_timing_derate -early 0.95
