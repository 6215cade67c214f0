* ------------------------------------------------------------------------------
* INV_1_no_output.cdl   inverter without its output Y
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
