* ------------------------------------------------------------------------------
* driver_other_ports.spice   driver netlist whose ports are not A and Y
* ------------------------------------------------------------------------------
.subckt sg13g2_inv_1 I ZN VDD VSS
MN0 ZN I VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 ZN I VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
