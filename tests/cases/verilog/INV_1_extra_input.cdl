* ------------------------------------------------------------------------------
* INV_1_extra_input.cdl   inverter with an unused input B
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
