current_design sar_cal

# CLOCK
# 4 MHz. The registers switch on the falling edge, at 125 ns.
create_clock -name clk -period 250 -waveform {0 125} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# BOUNDARY
# The bench drives clk, rst_n and en with 200 ps edges, and comp is given the same.
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The StrongARM fires on the rising edge and comp is read at the next fall.
# comp is given half of the high phase, which covers a slow decision on a
# near tie, and it never moves before the rising edge.
set_input_delay -clock clk -max 62.5 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# The bench releases rst_n and en mid-way through a high phase, 62.5 ns after
# the rise, so recovery and removal are timed against the falls either side.
# en's fall also reaches the data input of enable_ok through the clear of its
# synchroniser. The timer leaves clear arcs out, so that path goes untimed;
# enable_ok samples it as a synchroniser flop would, and the search registers
# see only enable_ok.
set_input_delay -clock clk 62.5 [get_ports {rst_n en}]

# OUTPUTS
# code, half and quarter set the bias DAC, and select, swap and isolate set
# the replica copy and the latch inputs, all of which must settle in the low
# phase before the latch fires at the next rise, so they are given 100 ns of
# the 125 ns. done gets the same budget.
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
