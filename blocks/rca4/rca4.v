// ------------------------------------------------------------------------------
// rca4.v   four-bit ripple-carry adder of FA_HYB_1
// ------------------------------------------------------------------------------

module rca4 (A0, A1, A2, A3, B0, B1, B2, B3, CI, S0, S1, S2, S3, CO);
  input  A0, A1, A2, A3;
  input  B0, B1, B2, B3;
  input  CI;
  output S0, S1, S2, S3;
  output CO;

  wire c1, c2, c3;

  FA_HYB_1 fa0 (.A(A0), .B(B0), .CI(CI), .S(S0), .CO(c1));
  FA_HYB_1 fa1 (.A(A1), .B(B1), .CI(c1), .S(S1), .CO(c2));
  FA_HYB_1 fa2 (.A(A2), .B(B2), .CI(c2), .S(S2), .CO(c3));
  FA_HYB_1 fa3 (.A(A3), .B(B3), .CI(c3), .S(S3), .CO(CO));
endmodule
