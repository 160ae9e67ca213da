// Structural netlist for the views test: three imsac__inv_1 in a chain,
// as a block designer would write one on lib/ alone.
module views_inv (A, Y);
  input A;
  output Y;
  wire n1, n2;
  imsac__inv_1 u0 (.A(A), .Y(n1));
  imsac__inv_1 u1 (.A(n1), .Y(n2));
  imsac__inv_1 u2 (.A(n2), .Y(Y));
endmodule
