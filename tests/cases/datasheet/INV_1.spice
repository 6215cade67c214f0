* ------------------------------------------------------------------------------
* INV_1.spice   stand-in for the extracted inverter, two devices and no parasitics
* ------------------------------------------------------------------------------
.subckt INV_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ends INV_1
