// ------------------------------------------------------------------------------
// adders.v   routed block of the library's central cells
// ------------------------------------------------------------------------------

module adders (A0, A1, A2, A3, B0, B1, B2, B3, S0, S1, S2, S3, CO_N, P0, P1, P2, P3, HI);
  input  A0, A1, A2, A3;
  input  B0, B1, B2, B3;
  output S0, S1, S2, S3;
  output CO_N;
  output P0, P1, P2, P3;
  output HI;

  wire an0, an1, an2, an3;
  wire bn0, bn1, bn2, bn3;
  wire c1, c2, c3, cout;
  wire tie_lo;
  wire pn0, pn1, pn2, pn3;

  // Input port drivers
  INV_1 ia0 (.A(A0), .Y(an0));
  INV_1 ia1 (.A(A1), .Y(an1));
  INV_1 ia2 (.A(A2), .Y(an2));
  INV_1 ia3 (.A(A3), .Y(an3));
  INV_1 ib0 (.A(B0), .Y(bn0));
  INV_1 ib1 (.A(B1), .Y(bn1));
  INV_1 ib2 (.A(B2), .Y(bn2));
  INV_1 ib3 (.A(B3), .Y(bn3));

  // Ties
  TIEHILO tie (.HI(HI), .LO(tie_lo));

  // Ripple-carry adder
  FA_HYB_1 fa0 (.A(an0), .B(bn0), .CI(tie_lo), .S(S0), .CO(c1));
  FA_HYB_1 fa1 (.A(an1), .B(bn1), .CI(c1), .S(S1), .CO(c2));
  FA_HYB_1 fa2 (.A(an2), .B(bn2), .CI(c2), .S(S2), .CO(c3));
  FA_HYB_1 fa3 (.A(an3), .B(bn3), .CI(c3), .S(S3), .CO(cout));
  INV_1 ico (.A(cout), .Y(CO_N));

  // Propagates
  XOR2_DCVSL_1 xp0 (.A(an0), .B(bn0), .X(P0), .XN(pn0));
  XOR2_DCVSL_1 xp1 (.A(an1), .B(bn1), .X(P1), .XN(pn1));
  XOR2_DCVSL_1 xp2 (.A(an2), .B(bn2), .X(P2), .XN(pn2));
  XOR2_DCVSL_1 xp3 (.A(an3), .B(bn3), .X(P3), .XN(pn3));
endmodule
