* garbled deck
* ------------------------------------------------------------------------------
* garbled.cir   text that is no netlist
* ------------------------------------------------------------------------------

this line is no element $$$ (((
.control
no such command
.endc
.end
