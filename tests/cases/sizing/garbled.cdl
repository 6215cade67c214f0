* ------------------------------------------------------------------------------
* garbled.cdl   a line that is no device
* ------------------------------------------------------------------------------
.SUBCKT PAIR A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
R1 Y A 1k
.ENDS
