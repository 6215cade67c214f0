* ------------------------------------------------------------------------------
* TIEHILO_low_first.cdl   tie cell with LO ahead of HI
* ------------------------------------------------------------------------------
.SUBCKT TIEHILO LO HI VDD VSS
*.PININFO LO:O HI:O VDD:B VSS:B
.ENDS
