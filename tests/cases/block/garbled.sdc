create_clock -name clock -period 25.0
set_input_delay 0.0 -clock clk [all_inputs]
set_output_delay 0.0 -clock clock [all_outputs]
