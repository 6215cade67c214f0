* ------------------------------------------------------------------------------
* no_width.cdl   a device without w=
* ------------------------------------------------------------------------------
.SUBCKT PAIR A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos l=0.13u ng=1
.ENDS
