# wldec is combinational: a virtual clock times EN and the address to the word lines
create_clock -name access -period 2.0
set_input_delay 0.0 -clock access [all_inputs]
set_output_delay 0.0 -clock access [all_outputs]
set_input_transition 0.1 [all_inputs]
