* ------------------------------------------------------------------------------
* INV_1_unknown_pin.cdl   inverter whose PININFO names a port Q
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y VDD VSS
*.PININFO A:I Y:O Q:I VDD:B VSS:B
.ENDS
