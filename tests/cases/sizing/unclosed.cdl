* ------------------------------------------------------------------------------
* unclosed.cdl   a subcircuit without .ENDS
* ------------------------------------------------------------------------------
.SUBCKT PAIR A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
