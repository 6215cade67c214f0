* ------------------------------------------------------------------------------
* INV_1.spice   stand-in extracted inverter for the bench header
* ------------------------------------------------------------------------------
.subckt INV_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ends
