* ------------------------------------------------------------------------------
* XOR2_DCVSL_1.cdl   schematic of the DCVSL XOR/XNOR with dual outputs
* ------------------------------------------------------------------------------
.SUBCKT XOR2_DCVSL_1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B

* input inverter
* MNB is as wide as MPB because BN is the source line of MNP1 and sinks the
* keeper current of P when A = B = 1
MNB  BN B  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPB  BN B  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* DCVSL networks, sources on the signal lines
MNP1 P  A  BN  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNP2 P  BN A   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNN1 PN A  B   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNN2 PN B  A   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* cross-coupled load
MPP  P  PN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPN  PN P  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* output buffers
MNX  X  PN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPX  X  PN VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MNXN XN P  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPXN XN P  VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
