* ------------------------------------------------------------------------------
* trapped_pmos.cdl   a PMOS gate over NMOS gates of other nets
* ------------------------------------------------------------------------------
.SUBCKT TRAPPEDP A B C D Y Z VDD VSS
*.PININFO A:I B:I C:I D:I Y:O Z:O VDD:B VSS:B
MN0 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 N2 B N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 Y C N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 Y D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP1 Z D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP2 Z A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ENDS
