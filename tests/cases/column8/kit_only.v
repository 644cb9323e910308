/* Test netlist for tests/test_column8_counts.py: no zarcol_* cell */

module column8(A, X);
  input A;
  output X;
  sg13g2_buf_1 u_kit (
    .A(A),
    .X(X)
  );
endmodule
