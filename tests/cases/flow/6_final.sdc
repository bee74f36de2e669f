current_design alpmix_sequencer
create_clock -name lo_div -period 2.3040 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
