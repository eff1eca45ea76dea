current_design testsel

# test_sel is static, so the decode only has to settle well inside the 100 ns that the function
# testbench leaves between a select step and its tone burst. The virtual clock allows a tenth of that.
set select_period 10.0
create_clock -name select -period $select_period

set_input_delay 0 -clock select [all_inputs]
set_output_delay 0 -clock select [all_outputs]

# pad driver edges and one emitter switch gate on each enable
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
