`timescale 1ns / 1ps

module khulomb_ctrl_tb;
  localparam integer HALF = 16;  // the chop's half-period in clocks
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bit_i = 1'b0;
  logic        chop_en_i = 1'b1;
  logic [18:0] n_i = 19'd16;
  logic [18:0] m_o, model_m;
  logic [19:0] q_o, model_q;
  logic        valid_o, err_o, ovr_o, chop_o;
  logic        model_valid, model_err, model_ovr, model_chop;

  khulomb_ctrl dut (.*);

  khulomb_ctrl_model model (
    .clk, .rst_n, .bit_i, .chop_en_i, .n_i,
    .m_o(model_m), .q_o(model_q), .valid_o(model_valid), .err_o(model_err), .ovr_o(model_ovr),
    .chop_o(model_chop)
  );

  always #250 clk = ~clk;

  integer failures = 0;
  integer checks = 0;
  integer seed = 20261223;
  integer clocks = 0;
  integer valids = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL at clock %0d: %s", clocks, what);
  endtask

  // stream record: ones up to each edge and N at each edge
  longint ones_total = 0;
  integer edge_n = 0;
  logic   chain = 1'b0;
  longint chain_ones = 0;
  integer chain_clock = 0;
  integer chain_n = 0;

  always @(posedge clk) begin
    clocks = clocks + 1;
    if (clocks > 3000000) $fatal(1, "bench ran past 3000000 clocks");
    ones_total = ones_total + bit_i;
    edge_n = n_i;
  end

  always @(negedge rst_n) chain = 1'b0;

  // chop record from the stream itself: clocks with chop_en_i high since reset release or enable
  integer chop_clocks = 0;
  integer chop_toggles = 0;
  logic   chop_last = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || !chop_en_i) chop_clocks = 0;
    else chop_clocks = chop_clocks + 1;
  end

  always @(negedge clk) begin
    if (chop_o !== ((chop_clocks / HALF) % 2 == 1))
      fail($sformatf("chop_o=%b after %0d enabled clocks", chop_o, chop_clocks));
    if (chop_o !== chop_last) chop_toggles = chop_toggles + 1;
    chop_last = chop_o;
  end

  // outputs settle after the rising edge and are compared on the falling one
  always @(negedge clk) begin
    if ({m_o, q_o, valid_o, err_o, ovr_o, chop_o} !== {model_m, model_q, model_valid, model_err, model_ovr, model_chop})
      fail($sformatf("dut m=%0d q=%0d valid=%b err=%b ovr=%b chop=%b, model m=%0d q=%0d valid=%b err=%b ovr=%b chop=%b",
                     m_o, $signed(q_o), valid_o, err_o, ovr_o, chop_o,
                     model_m, $signed(model_q), model_valid, model_err, model_ovr, model_chop));
    if (valid_o || model_valid) checks = checks + 1;

    // back to back: each window holds the ones since the last one ended, over the N taken then
    if (err_o) chain = 1'b0;
    if (valid_o) begin
      valids = valids + 1;
      if (chain) begin
        if (clocks - chain_clock != chain_n)
          fail($sformatf("window of %0d clocks, N was %0d at its start", clocks - chain_clock, chain_n));
        if (m_o != ones_total - chain_ones)
          fail($sformatf("m=%0d, the stream held %0d ones", m_o, ones_total - chain_ones));
        if ($signed(q_o) != 2 * $signed({1'b0, m_o}) - chain_n)
          fail($sformatf("q=%0d for m=%0d and N=%0d", $signed(q_o), m_o, chain_n));
      end
      chain = !err_o;
      chain_ones = ones_total;
      chain_clock = clocks;
      chain_n = edge_n;
    end
  end

  // bit streams, driven on the falling edge
  task automatic random_bits(input integer count);
    repeat (count) begin
      @(negedge clk);
      bit_i = $random(seed);
    end
  endtask

  // first-order loop at input x, as the modulator gives it
  real state = 0.0;
  task automatic modulator(input real x, input integer count);
    repeat (count) begin
      @(negedge clk);
      state = state + x - (bit_i ? 1.0 : -1.0);
      bit_i = (state > 0.0);
    end
  endtask

  task automatic steady(input logic value, input integer count);
    repeat (count) begin
      @(negedge clk);
      bit_i = value;
    end
  endtask

  // bounded by the longest window, so a controller that stops counting still ends the bench
  task automatic next_valid;
    integer waited;
    waited = 0;
    @(negedge clk);
    while (!valid_o && waited <= 262150) begin
      @(negedge clk);
      waited = waited + 1;
    end
    if (!valid_o) fail("no window ended");
  endtask

  task automatic restart;
    @(negedge clk);
    #100 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    random_bits(80);
  endtask

  integer k, interval, first, count;
  logic [18:0] held_m;
  logic [19:0] held_q;
  logic        saw;

  initial begin
    #1100 rst_n = 1'b1;
    random_bits(80);

    // random streams, N changed at random clocks, mostly in mid-window
    for (k = 0; k < 3000; k = k + 1) begin
      @(negedge clk);
      bit_i = $random(seed);
      if ($urandom(seed) % 23 == 0) n_i = 1 + $urandom(seed) % 40;
      if ($urandom(seed) % 37 == 0) chop_en_i = ~chop_en_i;
    end
    chop_en_i = 1'b1;
    for (k = 0; k < 8; k = k + 1) begin
      n_i = 1 + $urandom(seed) % 200;
      // $urandom is unsigned: the difference is taken as an integer, or it wraps to 4e9
      interval = $urandom(seed) % 1999;
      modulator((interval - 999) / 1000.0, 600);
    end

    // N changed mid-window takes effect at the next window
    n_i = 16;
    next_valid;
    next_valid;
    first = clocks;
    random_bits(5);
    n_i = 7;
    next_valid;
    interval = clocks - first;
    if (interval != 16) fail($sformatf("window after a change mid-window lasted %0d clocks, not 16", interval));
    first = clocks;
    next_valid;
    if (clocks - first != 7) fail($sformatf("next window lasted %0d clocks, not 7", clocks - first));

    // short and full windows
    n_i = 1;
    modulator(0.3, 20);
    n_i = 2;
    modulator(-0.6, 40);
    n_i = 128;
    next_valid;
    modulator(0.5, 128 * 4);
    steady(1'b1, 128);
    steady(1'b0, 128);
    n_i = 19'd262144;
    next_valid;
    modulator(-0.25, 262144);
    steady(1'b1, 262144);
    n_i = 32;
    next_valid;
    if (m_o != 19'd262144 || q_o != 20'd262144) fail($sformatf("full window of ones gave m=%0d q=%0d", m_o, $signed(q_o)));

    // N = 0 and N above 2^18 raise err_o and hold the outputs
    n_i = 32;
    random_bits(100);
    begin
      n_i = 0;
      next_valid;
      held_m = m_o;
      held_q = q_o;
      if (!err_o) fail("err_o low after N = 0 at a window's start");
      count = 0;
      repeat (60) begin
        @(negedge clk);
        bit_i = $random(seed);
        if (valid_o || !err_o || m_o != held_m || q_o != held_q) count = count + 1;
      end
      if (count) fail($sformatf("outputs moved %0d times while N = 0", count));
      n_i = 19'd262145;
      repeat (60) begin
        @(negedge clk);
        bit_i = $random(seed);
        if (valid_o || !err_o || m_o != held_m || q_o != held_q) count = count + 1;
      end
      if (count) fail($sformatf("outputs moved %0d times while N = 2^18 + 1", count));
      n_i = 12;
      random_bits(40);
      if (err_o) fail("err_o still high after a good N");
      n_i = 19'd262145;
      next_valid;
      if (!err_o) fail("err_o low after N = 2^18 + 1 at a window's start");
      n_i = 19'h7ffff;
      random_bits(30);
      if (!err_o || valid_o) fail("err_o low, or a window, with N = 2^19 - 1");
      n_i = 20;
      random_bits(100);
    end

    // unchanged for 4095 clocks: no over range; for 4096: over range until the bit changes
    saw = 1'b0;
    steady(1'b0, 1);
    for (k = 0; k < 4095; k = k + 1) begin
      steady(1'b1, 1);
      if (ovr_o) saw = 1'b1;
    end
    steady(1'b0, 1);
    if (ovr_o || saw) fail("ovr_o rose on a run of 4095 clocks");
    for (k = 1; k < 4096; k = k + 1) begin
      steady(1'b0, 1);
      if (ovr_o) saw = 1'b1;
    end
    if (saw) fail("ovr_o rose before the 4096th clock");
    @(negedge clk);
    if (!ovr_o) fail("ovr_o low after 4096 equal clocks");
    bit_i = 1'b1;
    @(negedge clk);
    if (ovr_o) fail("ovr_o high after the bit changed");
    // 149.85 mV of a 150.14 mV full scale is inside the range: runs of about 2000
    saw = 1'b0;
    for (k = 0; k < 12000; k = k + 1) begin
      modulator(0.998, 1);
      if (ovr_o) saw = 1'b1;
    end
    if (saw) fail("ovr_o rose at x = 0.998");
    modulator(0.9995, 5000);
    saw = 1'b0;
    for (k = 0; k < 25000; k = k + 1) begin
      modulator(-0.9999, 1);
      if (ovr_o) saw = 1'b1;
    end
    if (!saw) fail("ovr_o never rose at x = -0.9999");
    modulator(0.2, 500);

    // chop disabled: held low, then the first toggle HALF clocks after the enable, in mid-window
    n_i = 50;
    chop_en_i = 1'b0;
    saw = 1'b0;
    for (k = 0; k < 150; k = k + 1) begin
      modulator(0.1, 1);
      if (chop_o) saw = 1'b1;
    end
    if (saw) fail("chop_o high with chop_en_i low");
    @(negedge clk);
    chop_en_i = 1'b1;
    count = chop_toggles;
    modulator(0.1, HALF - 1);
    if (chop_toggles != count) fail("chop_o toggled before the HALF-th clock after the enable");
    modulator(0.1, 1);
    if (chop_toggles != count + 1 || !chop_o) fail("chop_o did not rise on the HALF-th clock after the enable");
    modulator(0.1, 400);

    // reset in mid-window, between edges
    n_i = 100;
    next_valid;
    random_bits(50);
    #120 rst_n = 1'b0;
    #1;
    if ({m_o, q_o, valid_o, err_o, ovr_o, chop_o} !== '0) fail("outputs not cleared by reset");
    #1000 rst_n = 1'b1;
    // chop_o runs free from reset release: 63 / HALF toggles in the first 63 clocks of the blank,
    // 263 / HALF - 63 / HALF more in the next 200 while the bit sticks at 1 and the controller waits to arm
    count = chop_toggles;
    random_bits(63);
    if (valid_o || m_o != 0) fail("window before the blank ended");
    if (chop_toggles - count != 63 / HALF) fail($sformatf("chop_o toggled %0d times in the blank, not %0d", chop_toggles - count, 63 / HALF));
    count = chop_toggles;
    saw = 1'b0;
    for (k = 0; k < 200; k = k + 1) begin
      steady(1'b1, 1);
      if (valid_o) saw = 1'b1;
    end
    if (saw) fail("window opened before the bit showed both values after the blank");
    if (chop_toggles - count != 263 / HALF - 63 / HALF)
      fail($sformatf("chop_o toggled %0d times while arming, not %0d", chop_toggles - count, 263 / HALF - 63 / HALF));
    n_i = 9;
    modulator(-0.4, 400);

    // streams across the range, N = 128
    n_i = 128;
    for (k = -9; k <= 9; k = k + 1) modulator(k / 10.0, 128 * 3);

    // reset again, then random N and streams
    restart;
    for (k = 0; k < 2000; k = k + 1) begin
      @(negedge clk);
      bit_i = $random(seed);
      if ($urandom(seed) % 50 == 0) n_i = $urandom(seed) % 70;
      if ($urandom(seed) % 41 == 0) chop_en_i = ~chop_en_i;
    end

    $display("windows = %0d", valids);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
