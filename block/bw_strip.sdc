# bw_strip: no clock of its own, so its paths are timed against a virtual one
current_design bw_strip

create_clock -name strip_clock -period 5.0
set_input_delay 1.0 -clock strip_clock [all_inputs]
set_output_delay 1.0 -clock strip_clock [all_outputs]
