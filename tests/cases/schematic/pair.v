// ------------------------------------------------------------------------------
// pair.v   two inverters and a tie, for the schematic writer
// ------------------------------------------------------------------------------

module pair (Y, A, HI);
  input  A;
  output Y;
  output HI;

  wire mid;

  INV_1 first (.A(A), .Y(mid));
  INV_1 second (.Y(Y), .A(mid));
  TIEHILO tie (.HI(HI));
endmodule
