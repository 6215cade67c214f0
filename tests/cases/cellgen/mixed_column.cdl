* ------------------------------------------------------------------------------
* mixed_column.cdl   two gates of different nets in one column
* ------------------------------------------------------------------------------
.SUBCKT MIXED A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
