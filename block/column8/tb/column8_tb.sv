// column8 testbench

`timescale 1ns/1ps

module column8_tb;

  // Ripple settling wait before read-out. The cell models here have no delay, so any wait above
  // zero serves.
  localparam real SETTLE_NS = 40.0;
  localparam real HIT_HIGH_NS = 4.0;
  localparam real HIT_LOW_NS = 6.0;
  localparam real WATCHDOG_NS = 200000.0;

  logic [7:0] hit = '0;
  logic       count_en = 1'b0;
  logic       clr_b = 1'b0;
  logic [2:0] sel = '0;
  logic       oe_b = 1'b1;
  logic       clk = 1'b0;
  wire  [3:0] dout;
  wire        vbias;
  wire        vpbias;

  real    period_ns = 12.5;
  string  test = "all";
  integer errors = 0;
  integer checks = 0;
  logic [3:0] expected [8];

  column8 dut (
    .HIT(hit), .COUNT_EN(count_en), .CLR_B(clr_b), .SEL(sel), .OE_B(oe_b), .CLK(clk), .DOUT(dout),
    .VBIAS(vbias), .VPBIAS(vpbias)
  );

  // run the read-out clock
  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    if (!(period_ns > 0.0)) begin
      $display("BENCH FAIL +period_ns=%0f is not a period", period_ns);
      $finish;
    end
    forever #(period_ns / 2.0) clk = ~clk;
  end

  // watchdog
  initial begin
    #(WATCHDOG_NS);
    $display("BENCH FAIL watchdog: no end after %0.0f ns", WATCHDOG_NS);
    $finish;
  end

  // pulse the HIT bits of mask, count times
  task automatic pulse_hits(input logic [7:0] mask, input integer count);
    for (integer n = 0; n < count; n++) begin
      hit = mask;
      #(HIT_HIGH_NS);
      hit = '0;
      #(HIT_LOW_NS);
    end
  endtask

  // give pixel p hits[p] hits, all pixels in parallel
  task automatic count_hits(input integer hits [8]);
    integer most = 0;
    logic [7:0] mask;
    foreach (hits[p]) if (hits[p] > most) most = hits[p];
    for (integer n = 0; n < most; n++) begin
      foreach (hits[p]) mask[p] = hits[p] > n;
      pulse_hits(mask, 1);
    end
    foreach (hits[p]) expected[p] = 4'(expected[p] + hits[p]);
  endtask

  // clear every count
  task automatic clear();
    #(HIT_LOW_NS);
    clr_b = 1'b0;
    #(HIT_LOW_NS);
    clr_b = 1'b1;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;
  endtask

  // clock the bus into DOUT with SEL and OE_B set between edges
  task automatic sample(input logic [2:0] address, input logic enable_b, output logic [3:0] value);
    @(negedge clk);
    sel = address;
    oe_b = enable_b;
    @(negedge clk);
    value = dout;
    oe_b = 1'b1;
  endtask

  // compare one read-out
  task automatic expect_value(input string what, input logic [3:0] got, input logic [3:0] want);
    checks++;
    if (got !== want) begin
      errors++;
      $display("BENCH FAIL %s: DOUT %b, expected %b", what, got, want);
    end
  endtask

  // read every pixel, then the idle bus at its address, which only the keepers hold high
  task automatic read_all(input string what);
    logic [3:0] value;
    #(SETTLE_NS);
    for (integer p = 0; p < 8; p++) begin
      sample(3'(p), 1'b0, value);
      expect_value($sformatf("%s, pixel %0d", what, p), value, expected[p]);
      sample(3'(p), 1'b1, value);
      expect_value($sformatf("%s, idle bus at pixel %0d", what, p), value, 4'b1111);
    end
  endtask

  // every count from 0 to 15 in every pixel, then a wrap past 15
  task automatic counts_case();
    integer hits [8];
    $display("counts: 16 rounds of 0 to 15 hits in each pixel");
    count_en = 1'b1;
    for (integer round = 0; round < 16; round++) begin
      clear();
      foreach (hits[p]) hits[p] = (round + 5 * p) % 16;
      count_hits(hits);
      read_all($sformatf("counts round %0d", round));
    end
    $display("counts: wrap past 15 without a clear");
    foreach (hits[p]) hits[p] = 9 + p;
    count_hits(hits);
    read_all("counts wrap");
    $display("counts: done, %0d checks, %0d errors", checks, errors);
  endtask

  // CLR_B low while hits arrive clears every count
  task automatic clear_case();
    integer hits [8];
    $display("clear: hits, then CLR_B low in the middle of a burst");
    count_en = 1'b1;
    clear();
    foreach (hits[p]) hits[p] = 6 + p;
    count_hits(hits);
    fork
      pulse_hits(8'hff, 8);
      begin
        #(3 * (HIT_HIGH_NS + HIT_LOW_NS) + HIT_HIGH_NS + 1.0);
        clr_b = 1'b0;
      end
    join
    clr_b = 1'b1;
    foreach (expected[p]) expected[p] = '0;
    read_all("clear");
    $display("clear: counting again after the clear");
    foreach (hits[p]) hits[p] = 15 - 2 * p;
    count_hits(hits);
    read_all("clear, counted again");
    $display("clear: done, %0d checks, %0d errors", checks, errors);
  endtask

  // hits with COUNT_EN low change no count, and the gate neither cuts nor starts a pulse
  task automatic count_enable_case();
    integer hits [8];
    $display("count_enable: counts set, then hits with COUNT_EN low");
    count_en = 1'b1;
    clear();
    foreach (hits[p]) hits[p] = 3 + p;
    count_hits(hits);
    read_all("count_enable, before");
    count_en = 1'b0;
    #(HIT_LOW_NS);
    pulse_hits(8'hff, 5);
    read_all("count_enable, hits with COUNT_EN low");

    $display("count_enable: COUNT_EN falls during a hit, which still counts once");
    count_en = 1'b1;
    #(HIT_LOW_NS);
    hit = 8'hff;
    #(HIT_HIGH_NS / 2.0);
    count_en = 1'b0;
    #(HIT_HIGH_NS / 2.0);
    hit = '0;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = 4'(expected[p] + 1);
    read_all("count_enable, falling during a hit");

    $display("count_enable: COUNT_EN rises during a hit, which does not count");
    hit = 8'hff;
    #(HIT_HIGH_NS / 2.0);
    count_en = 1'b1;
    #(HIT_HIGH_NS / 2.0);
    hit = '0;
    #(HIT_LOW_NS);
    count_en = 1'b0;
    read_all("count_enable, rising during a hit");
    $display("count_enable: done, %0d checks, %0d errors", checks, errors);
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    $display("column8_tb: test %s, CLK period %0.3f ns", test, period_ns);
    #(2 * HIT_LOW_NS);
    clr_b = 1'b1;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;

    if (test == "counts" || test == "all") counts_case();
    if (test == "clear" || test == "all") clear_case();
    if (test == "count_enable" || test == "all") count_enable_case();

    if (checks == 0) begin
      errors++;
      $display("BENCH FAIL no test named %s", test);
    end
    $display("column8_tb: %0d checks, %0d errors", checks, errors);
    if (errors == 0) $display("BENCH PASS");
    $finish;
  end

endmodule
