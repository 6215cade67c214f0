// ------------------------------------------------------------------------------
// test_row.v   inverter chain, XOR and tie of the platform test block
// ------------------------------------------------------------------------------

module test_row (A, B, Y, X, XN, HI, LO);
  input  A;
  input  B;
  output Y;
  output X;
  output XN;
  output HI;
  output LO;

  wire n1, n2, n3, n4, n5, n6, n7;

  // Inverter chain
  INV_1 inv0 (.A(A),  .Y(n1));
  INV_1 inv1 (.A(n1), .Y(n2));
  INV_1 inv2 (.A(n2), .Y(n3));
  INV_1 inv3 (.A(n3), .Y(n4));
  INV_1 inv4 (.A(n4), .Y(n5));
  INV_1 inv5 (.A(n5), .Y(n6));
  INV_1 inv6 (.A(n6), .Y(n7));
  INV_1 inv7 (.A(n7), .Y(Y));

  // Dual-output XOR of the chain's far end and B
  XOR2_DCVSL_1 xor0 (.A(Y), .B(B), .X(X), .XN(XN));

  // Constant outputs
  TIEHILO tie (.HI(HI), .LO(LO));
endmodule
