`timescale 1ns / 1ps

// power-up with the integrator clipped: the bit shows both values while the bias comes up,
// then sits at 1 for 300 clocks while the integrator recovers, then toggles
module ctrl_arming_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bit_i = 1'b0;
  logic        chop_en_i = 1'b1;
  logic [18:0] n_i = 19'd16;
  logic [18:0] m_o;
  logic [19:0] q_o;
  logic        valid_o, err_o, ovr_o, chop_o;
  integer      edge_count = 0;
  integer      first_valid = -1;

  khulomb_ctrl dut (.*);

  always #250 clk = ~clk;

  always @(negedge clk) begin
    edge_count <= edge_count + 1;
    if (edge_count < 20)       bit_i <= edge_count[0];
    else if (edge_count < 320) bit_i <= 1'b1;
    else                       bit_i <= edge_count[0];
  end

  always @(posedge clk) if (valid_o && first_valid < 0) first_valid = edge_count;

  initial begin
    #1100 rst_n = 1'b1;
    #(500 * 400);
    $display("first_valid = %0d", first_valid);
    $finish;
  end
endmodule
