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

  wire [3:0] bus;
  wire [3:0] received;
  wire [7:0] enable_b;

  // decode the selected pixel
  genvar p, b;
  generate
    for (p = 0; p < 8; p = p + 1) begin : g_decode
      assign enable_b[p] = OE_B | (SEL != p);
    end
  endgenerate

  // pixels
  generate
    for (p = 0; p < 8; p = p + 1) begin : g_pixel
      column8_pixel u_pixel (
        .HIT(HIT[p]), .COUNT_EN(COUNT_EN), .CLR_B(CLR_B), .ENB(enable_b[p]), .BUS(bus),
        .VBIAS(VBIAS), .VPBIAS(VPBIAS)
      );
    end
  endgenerate

  // bias, keepers and receivers on the bus
  zarcol_pfbias u_bias (.VBIAS(VBIAS), .VPBIAS(VPBIAS));
  generate
    for (b = 0; b < 4; b = b + 1) begin : g_bit
      zarcol_pfkeep_1 u_keep (.Z(bus[b]));
      zarcol_pfrx_1 u_rx (.A(bus[b]), .Y(received[b]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));
    end
  endgenerate

  // register the received bits
  reg [3:0] dout;
  always @(posedge CLK) dout <= received;
  assign DOUT = dout;

endmodule
