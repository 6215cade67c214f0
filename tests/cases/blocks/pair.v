// Written by hand for tests/test_placed.py: two inverters and a tie, the
// netlist of the DEF held in that file
module pair (A, Y, LO);
  input  A;
  output Y;
  output LO;

  wire mid;

  INV_1 first (.A(A), .Y(mid));
  INV_1 second (.A(mid), .Y(Y));
  TIEHILO tie (.HI(), .LO(LO));
endmodule
