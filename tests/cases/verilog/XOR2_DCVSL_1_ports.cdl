* ------------------------------------------------------------------------------
* XOR2_DCVSL_1_ports.cdl   port stub of the DCVSL XOR
* ------------------------------------------------------------------------------
.SUBCKT XOR2_DCVSL_1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
.ENDS
