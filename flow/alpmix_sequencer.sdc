# Sequencer constraints

current_design alpmix_sequencer

# lo_div, the divided LO at 433.92 MHz
set clk_period 2.304
create_clock -name lo_div -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks lo_div]

# Ports to the interface buffers
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_output_delay [expr 0.2 * $clk_period] -clock lo_div [all_outputs]
set_load 0.01 [all_outputs]

# Leave en untimed
# en clears every flop at once, and its release passes the two-flop synchroniser
# while every later flop still holds its reset value, so no recovery path is real.
set_input_delay 0 -clock lo_div [get_ports en]
set_false_path -from [get_ports en]

# Derate both edges by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
