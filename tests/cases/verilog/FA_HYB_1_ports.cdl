* ------------------------------------------------------------------------------
* FA_HYB_1_ports.cdl   port stub of the hybrid full adder
* ------------------------------------------------------------------------------
.SUBCKT FA_HYB_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
.ENDS
