# ------------------------------------------------------------------------------
# adders.sdc   port timing of the library's routed block
# ------------------------------------------------------------------------------

# The block is combinational, so a virtual clock times its ports
create_clock -name clk -period 2.0

set_input_delay  0.2 -clock clk [all_inputs]
set_output_delay 0.2 -clock clk [all_outputs]
set_driving_cell -lib_cell INV_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
