* ------------------------------------------------------------------------------
* TIEHILO.cdl   schematic of the tie-high and tie-low cell
* ------------------------------------------------------------------------------
.SUBCKT TIEHILO HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MND A A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNO LO B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPO HI A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MPD B B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
