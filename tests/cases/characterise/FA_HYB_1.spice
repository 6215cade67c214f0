* FA_HYB_1 from cells/FA_HYB_1/FA_HYB_1.cdl, devices renamed from M to X for ngspice;
* a test case of the characteriser only, never a source of committed Liberty
.subckt FA_HYB_1 A B CI S CO VDD VSS
XMNB  BN  B   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMPB  BN  B   VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMNC  CIN CI  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMPC  CIN CI  VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMNP1 P   A   BN  VSS sg13_lv_nmos w=0.64u l=0.13u
XMNP2 P   BN  A   VSS sg13_lv_nmos w=0.64u l=0.13u
XMNN1 PN  A   B   VSS sg13_lv_nmos w=0.64u l=0.13u
XMNN2 PN  B   A   VSS sg13_lv_nmos w=0.64u l=0.13u
XMPP  P   PN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMPN  PN  P   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNS1 SN  P   CI  VSS sg13_lv_nmos w=0.42u l=0.13u
XMPS1 SN  PN  CI  VDD sg13_lv_pmos w=0.64u l=0.13u
XMNS2 SN  PN  CIN VSS sg13_lv_nmos w=0.42u l=0.13u
XMPS2 SN  P   CIN VDD sg13_lv_pmos w=0.64u l=0.13u
XMPA  CP  A   VDD VDD sg13_lv_pmos w=1.06u l=0.13u
XMPBB CN  B   CP  VDD sg13_lv_pmos w=1.06u l=0.13u
XMNA  CM  A   VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMNBB CN  B   CM  VSS sg13_lv_nmos w=0.64u l=0.13u
XMNT  CN  P   CIN VSS sg13_lv_nmos w=0.42u l=0.13u
XMPT  CN  PN  CIN VDD sg13_lv_pmos w=0.64u l=0.13u
XMNS  S   SN  VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMPS  S   SN  VDD VDD sg13_lv_pmos w=1.06u l=0.13u
XMNO  CO  CN  VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMPO  CO  CN  VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ends
