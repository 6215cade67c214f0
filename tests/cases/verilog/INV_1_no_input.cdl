* ------------------------------------------------------------------------------
* INV_1_no_input.cdl   inverter without its input A
* ------------------------------------------------------------------------------
.SUBCKT INV_1 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
.ENDS
