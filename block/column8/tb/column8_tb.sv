// column8 testbench

`timescale 1ns/1ps

module column8_tb;

  // Ripple settling wait before read-out. The cell models here have no delay, so any wait above
  // zero serves.
  localparam real SETTLE_NS = 40.0;
  localparam real HIT_HIGH_NS = 4.0;
  localparam real HIT_LOW_NS = 6.0;
  localparam real OUTPUT_NS = 1.0;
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

  // give every pixel the same number of hits
  task automatic count_all(input integer count);
    integer hits [8];
    foreach (hits[p]) hits[p] = count;
    count_hits(hits);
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

  // load distinct counts, pixel p with (step * p + first) mod 16, and stop counting
  task automatic load_counts(input integer first, input integer step);
    integer hits [8];
    count_en = 1'b1;
    clear();
    foreach (hits[p]) hits[p] = (step * p + first) % 16;
    count_hits(hits);
    count_en = 1'b0;
    #(SETTLE_NS);
  endtask

  // wait for a CLK edge and the time DOUT is judged after it
  task automatic next_edge();
    @(posedge clk);
    #(OUTPUT_NS);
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

  // read pixel p, then the idle bus at its address, which only the keepers hold high
  task automatic read_pixel(input string what, input integer p);
    logic [3:0] value;
    sample(3'(p), 1'b0, value);
    expect_value($sformatf("%s, pixel %0d", what, p), value, expected[p]);
    sample(3'(p), 1'b1, value);
    expect_value($sformatf("%s, idle bus at pixel %0d", what, p), value, 4'b1111);
  endtask

  // read every pixel after the ripple settling wait
  task automatic read_all(input string what);
    #(SETTLE_NS);
    for (integer p = 0; p < 8; p++) read_pixel(what, p);
  endtask

  // read pixels on consecutive CLK edges with OE_B low throughout, then release the bus
  task automatic read_burst(input string what, input integer order []);
    @(negedge clk);
    sel = 3'(order[0]);
    oe_b = 1'b0;
    foreach (order[step]) begin
      next_edge();
      expect_value($sformatf("%s, edge %0d, pixel %0d", what, step, order[step]), dout,
                   expected[order[step]]);
      if (step + 1 < order.size()) sel = 3'(order[step + 1]);
    end
    oe_b = 1'b1;
    next_edge();
    expect_value($sformatf("%s, bus released", what), dout, 4'b1111);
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

  // counts across the wrap from 15 to 0
  task automatic wrap_case();
    integer hits [8];
    $display("wrap: 15 hits in every pixel, then single hits across the wrap");
    count_en = 1'b1;
    clear();
    count_all(15);
    read_all("wrap, at 15");
    count_all(1);
    read_all("wrap, 15 to 0");
    count_all(1);
    read_all("wrap, 0 to 1");

    $display("wrap: each pixel wraps on a hit of its own");
    clear();
    foreach (hits[p]) hits[p] = 15 - p;
    count_hits(hits);
    read_all("wrap, staggered at 15 - p");
    foreach (hits[p]) hits[p] = 3 * p + 1;
    count_hits(hits);
    read_all("wrap, staggered past 15");

    $display("wrap: three turns of 17 hits without a clear");
    for (integer turn = 0; turn < 3; turn++) begin
      count_all(17);
      read_all($sformatf("wrap, turn %0d", turn));
    end
    $display("wrap: done, %0d checks, %0d errors", checks, errors);
  endtask

  // CLR_B low during counting, while a hit is high, during and between read-outs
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

    $display("clear: CLR_B low and high again while a hit is high");
    hit = 8'hff;
    #(HIT_HIGH_NS / 4.0);
    clr_b = 1'b0;
    #(HIT_HIGH_NS / 4.0);
    clr_b = 1'b1;
    #(HIT_HIGH_NS / 2.0);
    hit = '0;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;
    read_all("clear, within a hit");
    count_all(5);
    read_all("clear, five hits after a clear within a hit");

    $display("clear: CLR_B falls while a hit is high and rises after it");
    hit = 8'h5a;
    #(HIT_HIGH_NS / 2.0);
    clr_b = 1'b0;
    #(HIT_HIGH_NS / 2.0);
    hit = '0;
    #(HIT_LOW_NS);
    clr_b = 1'b1;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;
    read_all("clear, falling within a hit");

    $display("clear: a hit rises while CLR_B is low, and CLR_B rises before it falls");
    count_all(3);
    clr_b = 1'b0;
    #(HIT_LOW_NS);
    hit = 8'hff;
    #(HIT_HIGH_NS / 2.0);
    clr_b = 1'b1;
    #(HIT_HIGH_NS / 2.0);
    hit = '0;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;
    read_all("clear, rising within a hit");
    count_all(2);
    read_all("clear, two hits after");

    $display("clear: CLR_B low during a read-out, with OE_B low");
    load_counts(9, 3);
    @(negedge clk);
    sel = 3'd4;
    oe_b = 1'b0;
    next_edge();
    expect_value("clear, pixel 4 before CLR_B", dout, expected[4]);
    #(period_ns / 4.0);
    clr_b = 1'b0;
    foreach (expected[p]) expected[p] = '0;
    next_edge();
    expect_value("clear, pixel 4 with CLR_B low", dout, 4'b0000);
    #(period_ns / 4.0);
    clr_b = 1'b1;
    next_edge();
    expect_value("clear, pixel 4 after CLR_B", dout, 4'b0000);
    oe_b = 1'b1;
    read_all("clear, during a read-out");

    $display("clear: CLR_B pulse between the read-outs of two pixels");
    load_counts(7, 5);
    for (integer p = 0; p < 8; p++) begin
      read_pixel("clear, between pixels", p);
      if (p == 3) begin
        clr_b = 1'b0;
        #(HIT_LOW_NS);
        clr_b = 1'b1;
        foreach (expected[q]) expected[q] = '0;
      end
    end

    $display("clear: CLR_B pulse between two whole read-outs");
    load_counts(12, 7);
    read_all("clear, before a clear between read-outs");
    clear();
    read_all("clear, after a clear between read-outs");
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

  // SEL changes while OE_B stays low, at three points of the CLK cycle
  task automatic select_case();
    integer order [12] = '{1, 3, 2, 6, 7, 5, 4, 0, 7, 2, 5, 0};
    real offset_ns [3];
    integer current = 0;
    $display("select: distinct counts, then SEL changes with OE_B low");
    load_counts(3, 7);
    offset_ns = '{2.0 * OUTPUT_NS, period_ns / 2.0, period_ns - 2.0 * OUTPUT_NS};
    @(negedge clk);
    sel = 3'(current);
    oe_b = 1'b0;
    next_edge();
    expect_value("select, pixel 0 first", dout, expected[current]);
    foreach (order[step]) begin
      #(offset_ns[step % 3] - OUTPUT_NS);
      sel = 3'(order[step]);
      #(OUTPUT_NS / 2.0);
      expect_value($sformatf("select, SEL %0d to %0d, before the edge", current, order[step]), dout,
                   expected[current]);
      next_edge();
      expect_value($sformatf("select, SEL %0d to %0d, one edge after", current, order[step]), dout,
                   expected[order[step]]);
      next_edge();
      expect_value($sformatf("select, SEL %0d to %0d, two edges after", current, order[step]), dout,
                   expected[order[step]]);
      current = order[step];
      if (step % 4 == 3) $display("select: %0d changes, %0d checks, %0d errors", step + 1, checks, errors);
    end
    oe_b = 1'b1;
    next_edge();
    expect_value("select, bus released", dout, 4'b1111);
    $display("select: done, %0d checks, %0d errors", checks, errors);
  endtask

  // all eight pixels on consecutive CLK edges
  task automatic back_to_back_case();
    integer up [] = '{0, 1, 2, 3, 4, 5, 6, 7};
    integer down_up [] = '{7, 6, 5, 4, 3, 2, 1, 0, 0, 1, 2, 3, 4, 5, 6, 7};
    integer scattered [] = '{5, 2, 7, 0, 3, 6, 1, 4};
    $display("back_to_back: eight pixels on eight edges, ascending");
    load_counts(3, 7);
    read_burst("back_to_back, ascending", up);
    $display("back_to_back: sixteen edges, descending then ascending");
    read_burst("back_to_back, descending then ascending", down_up);
    $display("back_to_back: complemented counts, scattered order");
    load_counts(12, 9);
    read_burst("back_to_back, scattered", scattered);
    read_burst("back_to_back, ascending again", up);
    $display("back_to_back: done, %0d checks, %0d errors", checks, errors);
  endtask

  // OE_B high disables every driver, so the keepers hold the bus at 1111
  task automatic output_enable_case();
    $display("output_enable: every count 0, OE_B high at every SEL");
    count_en = 1'b1;
    clear();
    count_en = 1'b0;
    @(negedge clk);
    oe_b = 1'b1;
    for (integer p = 0; p < 8; p++) begin
      sel = 3'(p);
      next_edge();
      expect_value($sformatf("output_enable, zero counts, SEL %0d, first edge", p), dout, 4'b1111);
      next_edge();
      expect_value($sformatf("output_enable, zero counts, SEL %0d, second edge", p), dout, 4'b1111);
    end

    $display("output_enable: OE_B low at each pixel, high again in mid-cycle");
    for (integer p = 0; p < 8; p++) begin
      @(negedge clk);
      sel = 3'(p);
      oe_b = 1'b0;
      next_edge();
      expect_value($sformatf("output_enable, OE_B low at pixel %0d", p), dout, 4'b0000);
      oe_b = 1'b1;
      next_edge();
      expect_value($sformatf("output_enable, OE_B high after pixel %0d", p), dout, 4'b1111);
    end

    $display("output_enable: distinct counts, OE_B high while SEL changes on every edge");
    load_counts(5, 11);
    @(negedge clk);
    oe_b = 1'b1;
    for (integer step = 0; step < 16; step++) begin
      sel = 3'(7 * step + 2);
      next_edge();
      expect_value($sformatf("output_enable, counts set, SEL %0d", 3'(7 * step + 2)), dout, 4'b1111);
    end

    $display("output_enable: OE_B high while hits arrive");
    count_en = 1'b1;
    #(HIT_LOW_NS);
    fork
      count_all(6);
      for (integer edge_count = 0; edge_count < 5; edge_count++) begin
        sel = 3'(edge_count);
        next_edge();
        expect_value($sformatf("output_enable, counting, edge %0d", edge_count), dout, 4'b1111);
      end
    join
    count_en = 1'b0;
    read_all("output_enable, after counting");
    $display("output_enable: done, %0d checks, %0d errors", checks, errors);
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    $display("column8_tb: test %s, CLK period %0.3f ns", test, period_ns);
    #(2 * HIT_LOW_NS);
    clr_b = 1'b1;
    #(HIT_LOW_NS);
    foreach (expected[p]) expected[p] = '0;

    if (test == "counts" || test == "all") counts_case();
    if (test == "wrap" || test == "all") wrap_case();
    if (test == "clear" || test == "all") clear_case();
    if (test == "count_enable" || test == "all") count_enable_case();
    if (test == "select" || test == "all") select_case();
    if (test == "back_to_back" || test == "all") back_to_back_case();
    if (test == "output_enable" || test == "all") output_enable_case();

    if (checks == 0) begin
      errors++;
      $display("BENCH FAIL no test named %s", test);
    end
    $display("column8_tb: %0d checks, %0d errors", checks, errors);
    if (errors == 0) $display("BENCH PASS");
    $finish;
  end

endmodule
