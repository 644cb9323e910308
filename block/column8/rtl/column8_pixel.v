// column8 pixel: clock gate, hit latch, ripple counter and bus drivers

module column8_pixel (
  input  HIT,
  input  COUNT_EN,
  input  CLR_B,
  input  ENB,
  output [3:0] BUS,
  inout  VBIAS,
  inout  VPBIAS
);

  // gate the hit with the count enable
  wire gclk;
  sg13g2_lgcp_1 u_gate (.CLK(HIT), .GATE(COUNT_EN), .GCLK(gclk));

  // Hit latch, until zarcol_hitlat_1 is drawn. Nothing in the slice reads it yet, so it is kept
  // from synthesis by name.
  (* keep *) reg hit_q;
  always @(posedge gclk or negedge CLR_B)
    if (!CLR_B) hit_q <= 1'b0;
    else hit_q <= 1'b1;

  // Each stage toggles on the rising edge of the previous stage's inverted output, taken through a
  // kit buffer so that the divided clock can be declared on the buffer's output.
  reg  [3:0] count;
  wire [3:0] stage_clk;
  assign stage_clk[0] = gclk;

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_stage
      always @(posedge stage_clk[i] or negedge CLR_B)
        if (!CLR_B) count[i] <= 1'b0;
        else count[i] <= ~count[i];
      if (i < 3) begin : g_ripple
        sg13g2_buf_1 u_ripple (.A(~count[i]), .X(stage_clk[i + 1]));
      end
    end
  endgenerate

  // drive the column bus while selected
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_driver
      zarcol_pfbuf_t3_1 u_driver (.A(count[i]), .ENB(ENB), .Z(BUS[i]), .VBIAS(VBIAS), .VPBIAS(VPBIAS));
    end
  endgenerate

endmodule
