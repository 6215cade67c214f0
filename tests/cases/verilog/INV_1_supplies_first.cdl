* ------------------------------------------------------------------------------
* INV_1_supplies_first.cdl   inverter with the supplies between its pins
* ------------------------------------------------------------------------------
.SUBCKT INV_1 VDD A VSS Y
*.PININFO VDD:B A:I VSS:B Y:O
.ENDS
