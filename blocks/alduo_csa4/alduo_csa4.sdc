# The block has no clock, so only the ports' edges and loads are set
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
