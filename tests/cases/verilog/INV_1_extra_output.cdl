* ------------------------------------------------------------------------------
* INV_1_extra_output.cdl   inverter with a second output Z
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
.ENDS
