* ------------------------------------------------------------------------------
* INV_1_output_as_input.cdl   inverter whose Y is marked an input
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y VDD VSS
*.PININFO A:I Y:I VDD:B VSS:B
.ENDS
