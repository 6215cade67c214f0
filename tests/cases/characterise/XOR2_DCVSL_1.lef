# Size stand-in of XOR2_DCVSL_1 for the characteriser tests; not the cell's layout
MACRO XOR2_DCVSL_1
  CLASS CORE ;
  SIZE 3.84 BY 2.94 ;
END XOR2_DCVSL_1
