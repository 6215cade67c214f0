* ------------------------------------------------------------------------------
* INV_1_bad_direction.cdl   inverter with direction X on A
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y VDD VSS
*.PININFO A:X Y:O VDD:B VSS:B
.ENDS
