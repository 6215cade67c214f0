* ------------------------------------------------------------------------------
* FILL1.cdl   schematic of the 1-site fill
* ------------------------------------------------------------------------------
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
