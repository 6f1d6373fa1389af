# sequencer: 10 MHz tester clock, hit as its own asynchronous clock

current_design sequencer

create_clock -name clk -period 100 [get_ports clk]

# hit clocks the capture flop alone. The clk domain clears that flop, so the
# clear's recovery and the capture's synchroniser both cross between
# unrelated clocks and are not timed.
create_clock -name hit -period 100 [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# The tester drives its inputs 10 ns after the falling edge of clk.
set_input_delay 60 -clock clk [get_ports {rst_n shift sdi start}]
set_output_delay 20 -clock clk [get_ports {sdo busy inject ptrim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n shift sdi start}]
set_load 0.005 [all_outputs]
