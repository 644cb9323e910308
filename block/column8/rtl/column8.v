// column8: 8-pixel column slice

module column8 (
  input  [7:0] HIT,
  input        COUNT_EN,
  input        CLR_B,
  input  [2:0] SEL,
  input        OE_B,
  input        CLK,
  output [3:0] DOUT,
  inout        VBIAS,
  inout        VPBIAS
);

  // One net for each bus bit, because Verilator 5.046 drops a keeper's pullup that reaches one bit
  // of a vector net through a port.
  wire bus0, bus1, bus2, bus3;
  wire [3:0] received;
  wire [7:0] enable_b;

  // decode the selected pixel
  genvar p;
  generate
    for (p = 0; p < 8; p = p + 1) begin : g_decode
      assign enable_b[p] = OE_B | (SEL != p);
    end
  endgenerate

  // pixels
  generate
    for (p = 0; p < 8; p = p + 1) begin : g_pixel
      column8_pixel u_pixel (
        .HIT(HIT[p]), .COUNT_EN(COUNT_EN), .CLR_B(CLR_B), .ENB(enable_b[p]), .BUS({bus3, bus2, bus1, bus0}),
        .VBIAS(VBIAS), .VPBIAS(VPBIAS)
      );
    end
  endgenerate

  // bias, keepers and receivers on the bus
  zarcol_pfbias u_bias (.VBIAS(VBIAS), .VPBIAS(VPBIAS));
  zarcol_pfkeep_1 u_keep0 (.Z(bus0));
  zarcol_pfkeep_1 u_keep1 (.Z(bus1));
  zarcol_pfkeep_1 u_keep2 (.Z(bus2));
  zarcol_pfkeep_1 u_keep3 (.Z(bus3));
  zarcol_pfrx_1 u_rx0 (.A(bus0), .Y(received[0]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));
  zarcol_pfrx_1 u_rx1 (.A(bus1), .Y(received[1]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));
  zarcol_pfrx_1 u_rx2 (.A(bus2), .Y(received[2]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));
  zarcol_pfrx_1 u_rx3 (.A(bus3), .Y(received[3]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));

  // register the received bits
  reg [3:0] dout;
  always @(posedge CLK) dout <= received;
  assign DOUT = dout;

endmodule
