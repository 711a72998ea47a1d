# The block holds no register, so its ports are timed against a virtual clock
create_clock -name virtual -period 10
set_input_delay 2 -clock virtual [all_inputs]
set_output_delay 2 -clock virtual [all_outputs]
set_load 0.01 [all_outputs]
