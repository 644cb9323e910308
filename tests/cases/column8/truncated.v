// Test netlist for tests/test_column8_counts.py: cut before endmodule

module column8(A, Y, VBIAS, VPBIAS);
  input A;
  output Y;
  inout VBIAS;
  inout VPBIAS;
  wire bus;
  zarcol_pfbias u_bias (
    .VBIAS(VBIAS),
    .VPBIAS(VPBIAS)
  );
  zarcol_pfbuf_t3_1 \g_pixel[0].u_driver  (
    .A(A),
    .ENB(1'b0),
    .Z(bus),
    .VBIAS(VBIAS),
    .VPBIAS(VPBIAS)
  );
  zarcol_pfbuf_t3_1 \g_pixel[1].u_driver  (
    .A(A),
    .ENB(1'b1),
    .Z(bus),
    .VBIAS(VBIAS),
    .VPBIAS(VPBIAS)
  );
  zarcol_pfrx_1 u_rx (
    .A(bus),
    .Y(Y),
    .VBIAS(VBIAS),
    .VPBIAS(VPBIAS)
  );
  sg13g2_buf_1 u_kit (
    .A(A),
    .X()
  );
