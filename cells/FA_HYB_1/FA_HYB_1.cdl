* ------------------------------------------------------------------------------
* FA_HYB_1.cdl   schematic of the hybrid-CMOS full adder
* ------------------------------------------------------------------------------
.SUBCKT FA_HYB_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* input inverters
MNB  BN  B   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPB  BN  B   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MNC  CIN CI  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPC  CIN CI  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* propagate: DCVSL XOR/XNOR, sources on the signal lines
MNP1 P   A   BN  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNP2 P   BN  A   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNN1 PN  A   B   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNN2 PN  B   A   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPP  P   PN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPN  PN  P   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* sum node SN = XNOR(P, CI): CI when P = 1, CIN when P = 0
MNS1 SN  P   CI  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPS1 SN  PN  CI  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MNS2 SN  PN  CIN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPS2 SN  P   CIN VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* carry node CN = !CO: A and B where they agree, CIN when P = 1
MPA  CP  A   VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MPBB CN  B   CP  VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MNA  CM  A   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNBB CN  B   CM  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MNT  CN  P   CIN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPT  CN  PN  CIN VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* output inverters
MNS  S   SN  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPS  S   SN  VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MNO  CO  CN  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MPO  CO  CN  VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
