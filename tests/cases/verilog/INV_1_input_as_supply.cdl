* ------------------------------------------------------------------------------
* INV_1_input_as_supply.cdl   inverter whose A is marked a supply
* ------------------------------------------------------------------------------
.SUBCKT INV_1 A Y VDD VSS
*.PININFO A:B Y:O VDD:B VSS:B
.ENDS
