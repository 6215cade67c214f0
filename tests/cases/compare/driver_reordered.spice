* ------------------------------------------------------------------------------
* driver_reordered.spice   driver netlist with its ports in another order
* ------------------------------------------------------------------------------
.subckt sg13g2_inv_1 VSS Y VDD A
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
