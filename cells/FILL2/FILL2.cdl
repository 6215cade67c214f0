* ------------------------------------------------------------------------------
* FILL2.cdl   schematic of the 2-site fill
* ------------------------------------------------------------------------------
.SUBCKT FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
