`timescale 1ns / 1ps

module khulomb_ctrl_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_i,
  input  logic        chop_en_i,
  input  logic [18:0] n_i,
  output logic [18:0] m_o,
  output logic [19:0] q_o,
  output logic        valid_o,
  output logic        err_o,
  output logic        ovr_o,
  output logic        chop_o
);

  integer blank, run, window, left, ones, phase;
  logic   seen_zero, seen_one, armed, counting, last;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      blank = 0; run = 0; window = 0; left = 0; ones = 0; phase = 0;
      seen_zero = 0; seen_one = 0; armed = 0; counting = 0; last = 0;
      m_o = 0; q_o = 0; valid_o = 0; err_o = 0; ovr_o = 0; chop_o = 0;
    end else begin
      valid_o = 0;

      // over range
      if (run == 0 || bit_i != last) run = 1;
      else if (run < 4096) run = run + 1;
      last  = bit_i;
      ovr_o = (run == 4096);

      // chop phase: 16 clocks each from reset release, whatever the arming; low while disabled
      if (!chop_en_i) begin
        phase = 0;
        chop_o = 0;
      end else begin
        phase = phase + 1;
        if (phase == 16) begin
          phase = 0;
          chop_o = !chop_o;
        end
      end

      // counting: the bit of the edge that ends a window belongs to it
      if (counting) begin
        ones = ones + bit_i;
        left = left - 1;
        if (left == 0) begin
          m_o = ones;
          q_o = 2 * ones - window;
          valid_o = 1;
          counting = 0;
        end
      end

      // a window starts on the edge that ends the last one, or on the first edge after arming
      if (armed && !counting) begin
        if (n_i == 0 || n_i > 262144) begin
          err_o = 1;
        end else begin
          err_o = 0;
          window = n_i;
          left = n_i;
          ones = 0;
          counting = 1;
        end
      end

      // arming, after 64 blank clocks
      if (blank < 64) begin
        blank = blank + 1;
      end else if (!armed) begin
        if (bit_i) seen_one = 1; else seen_zero = 1;
        armed = seen_zero && seen_one;
      end
    end
  end

endmodule
