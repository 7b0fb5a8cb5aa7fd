set period 25.0

# The counter registers are not drawn yet, so a virtual clock stands for them.
create_clock -name clock -period $period

set inputs [all_inputs]
set outputs [all_outputs]
set_input_delay 0.0 -clock clock $inputs
set_output_delay 0.0 -clock clock $outputs

set_driving_cell -lib_cell inv_1 -pin Y $inputs
set_load 0.005 $outputs
