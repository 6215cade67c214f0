* ------------------------------------------------------------------------------
* trapped.cdl   an NMOS gate between two others under a PMOS gate
* ------------------------------------------------------------------------------
.SUBCKT TRAPPED A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 N1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 N2 A N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 Y C N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 Y D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ENDS
