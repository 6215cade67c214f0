* XOR2_DCVSL_1 from cells/XOR2_DCVSL_1/XOR2_DCVSL_1.cdl, devices renamed from M to X for ngspice;
* a test case of the characteriser only, never a source of committed Liberty
.subckt XOR2_DCVSL_1 A B X XN VDD VSS
XMNB  BN B  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMPB  BN B  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMNP1 P  A  BN  VSS sg13_lv_nmos w=0.64u l=0.13u
XMNP2 P  BN A   VSS sg13_lv_nmos w=0.64u l=0.13u
XMNN1 PN A  B   VSS sg13_lv_nmos w=0.64u l=0.13u
XMNN2 PN B  A   VSS sg13_lv_nmos w=0.64u l=0.13u
XMPP  P  PN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMPN  PN P  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNX  X  PN VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMPX  X  PN VDD VDD sg13_lv_pmos w=1.06u l=0.13u
XMNXN XN P  VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMPXN XN P  VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ends
