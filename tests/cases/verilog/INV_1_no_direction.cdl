* ------------------------------------------------------------------------------
* INV_1_no_direction.cdl   inverter with no direction on A
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y VDD VSS
*.PININFO A Y:O VDD:B VSS:B
.ENDS
