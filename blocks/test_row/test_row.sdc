# ------------------------------------------------------------------------------
# test_row.sdc   port timing of the platform test block
# ------------------------------------------------------------------------------

# The block is combinational, so a virtual clock times its ports
create_clock -name clk -period 2.0

set_input_delay  0.2 -clock clk [get_ports {A B}]
set_output_delay 0.2 -clock clk [get_ports {Y X XN HI LO}]
set_driving_cell -lib_cell INV_1 -pin Y [get_ports {A B}]
set_load 0.005 [all_outputs]
