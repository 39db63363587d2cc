`timescale 1ns / 1ps

module khulomb_ctrl #(
  parameter int BLANK = 64,
  parameter int STILL = 4096,
  parameter int CHOP_HALF = 16
) (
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

  localparam logic [18:0] N_MAX = 19'd262144;

  // arming
  logic [6:0]  blank_count;
  logic        blanked;
  logic        seen_zero, seen_one;
  logic        armed;

  // window
  logic [18:0] window_n;
  logic [18:0] clocks_left;
  logic [18:0] ones;
  logic        counting;

  // over range
  logic        bit_last;
  logic [12:0] run_length;
  logic [12:0] run_next;

  // chopper phase
  logic [$clog2(CHOP_HALF)-1:0] chop_count;

  logic        n_bad;
  logic        last_clock;
  logic [18:0] ones_now;

  assign blanked    = (blank_count == 7'(BLANK));
  assign n_bad      = (n_i == 19'd0) || (n_i > N_MAX);
  assign last_clock = counting && (clocks_left == 19'd1);
  assign ones_now   = ones + 19'(bit_i);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      blank_count <= '0;
      seen_zero   <= 1'b0;
      seen_one    <= 1'b0;
      armed       <= 1'b0;
    end else if (!blanked) begin
      // the integrator may still be clipped from power-up, so the bit is not yet trusted
      blank_count <= blank_count + 7'd1;
    end else if (!armed) begin
      seen_zero <= seen_zero | ~bit_i;
      seen_one  <= seen_one | bit_i;
      armed     <= (seen_zero | ~bit_i) & (seen_one | bit_i);
    end
  end

  // back-to-back windows: the clock after the last one of a window is the first of the next
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_n    <= '0;
      clocks_left <= '0;
      ones        <= '0;
      counting    <= 1'b0;
      m_o         <= '0;
      q_o         <= '0;
      valid_o     <= 1'b0;
      err_o       <= 1'b0;
    end else begin
      valid_o <= 1'b0;

      if (armed && (!counting || last_clock)) begin
        if (last_clock) begin
          m_o     <= ones_now;
          q_o     <= {ones_now, 1'b0} - {1'b0, window_n};
          valid_o <= 1'b1;
        end
        if (n_bad) begin
          counting <= 1'b0;
          err_o    <= 1'b1;
        end else begin
          window_n    <= n_i;
          clocks_left <= n_i;
          ones        <= '0;
          counting    <= 1'b1;
          err_o       <= 1'b0;
        end
      end else if (counting) begin
        clocks_left <= clocks_left - 19'd1;
        ones        <= ones_now;
      end
    end
  end

  // run of equal samples, 1 on the first sample after reset, saturating at STILL
  assign run_next = (run_length == '0 || bit_i != bit_last) ? 13'd1 :
                    (run_length == 13'(STILL)) ? run_length : run_length + 13'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_last   <= 1'b0;
      run_length <= '0;
      ovr_o      <= 1'b0;
    end else begin
      bit_last   <= bit_i;
      run_length <= run_next;
      ovr_o      <= (run_next == 13'(STILL));
    end
  end

  // chop phase, CHOP_HALF clocks each, free-running from reset release through the blank and the arming,
  // so a loop held past full scale by the offset at power-up still starts chopping
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop_count <= '0;
      chop_o     <= 1'b0;
    end else if (!chop_en_i) begin
      chop_count <= '0;
      chop_o     <= 1'b0;
    end else begin
      chop_count <= chop_count + 1'b1;
      if (chop_count == $clog2(CHOP_HALF)'(CHOP_HALF - 1))
        chop_o <= ~chop_o;
    end
  end

endmodule
