`timescale 1ns / 1ps

module khulomb_ctrl_reset_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        bit_i = 1'bx;
  logic        chop_en_i = 1'bx;
  logic [18:0] n_i = 'x;
  logic [18:0] m_o;
  logic [19:0] q_o;
  logic        valid_o, err_o, ovr_o, chop_o;

  khulomb_ctrl dut (.*);

  always #250 clk = ~clk;

  logic [42:0] outputs;
  logic [42:0] unknown = '0;
  logic        watching = 1'b0;
  integer      samples = 0;
  integer      seed = 5;
  integer      i;

  assign outputs = {m_o, q_o, valid_o, err_o, ovr_o, chop_o};

  // every output bit that is ever x or z once reset is asserted
  always @(negedge clk) if (watching) begin
    samples = samples + 1;
    for (i = 0; i < 43; i = i + 1)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  end

  initial begin
    // unknown inputs with the clock running
    #2600 rst_n = 1'b0;
    #1 watching = 1'b1;
    #1500;

    // release with known inputs, then windows, an error and over range
    @(negedge clk);
    bit_i = 1'b0;
    chop_en_i = 1'b1;
    n_i = 19'd8;
    #100 rst_n = 1'b1;
    repeat (300) begin
      @(negedge clk);
      bit_i = $random(seed);
    end
    n_i = 19'd0;
    chop_en_i = 1'b0;
    repeat (40) @(negedge clk);
    chop_en_i = 1'b1;
    n_i = 19'd8;
    bit_i = 1'b1;
    repeat (4200) @(negedge clk);

    if (samples < 4500) $fatal(1, "too few samples: %0d", samples);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
