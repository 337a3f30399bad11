// Successive-approximation register for the Urbolt converter.
// A frame is 16 CLK cycles: the array tracks in cycles 0 to 3, bits 9 to 0 are
// decided in the low halves of cycles 4 to 13, and the code is presented with
// DVALID in cycle 14. Decided bits drive the N array with the decision and the
// P array with its complement, and the trial bit sits at VREF on both sides.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       dvalid
);

  localparam logic [9:0] START_CODE = 10'b10_0000_0000;

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       decide;
  logic [9:0] result;
  logic [9:0] next_result;
  logic [9:0] next_dp;
  logic [9:0] next_dn;

  assign next_cycle = cycle + 4'd1;

  // latch clock
  // decide only changes just after a rising CLK edge, so the OR cannot glitch
  // low while CLK is high.
  assign comp_clk = clk | ~decide;

  // decision capture
  always_comb begin
    next_result = result;
    if (next_cycle == 4'd4) next_result = '0;
    else if (next_cycle >= 4'd5 && next_cycle <= 4'd14) next_result[4'd14-next_cycle] = comp;
  end

  // array controls for the next cycle
  always_comb begin
    next_dp = START_CODE;
    next_dn = START_CODE;
    if (next_cycle >= 4'd4 && next_cycle <= 4'd13) begin
      for (int bit_index = 0; bit_index < 10; bit_index++) begin
        if (bit_index > 13 - next_cycle) begin
          next_dn[bit_index] = next_result[bit_index];
          next_dp[bit_index] = ~next_result[bit_index];
        end else if (bit_index == 13 - next_cycle) begin
          next_dn[bit_index] = 1'b1;
          next_dp[bit_index] = 1'b1;
        end else begin
          next_dn[bit_index] = 1'b0;
          next_dp[bit_index] = 1'b0;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= 4'd0;
      sample <= 1'b1;
      decide <= 1'b0;
      result <= '0;
      dp     <= START_CODE;
      dn     <= START_CODE;
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      cycle  <= next_cycle;
      sample <= next_cycle <= 4'd3;
      decide <= next_cycle >= 4'd4 && next_cycle <= 4'd13;
      result <= next_result;
      dp     <= next_dp;
      dn     <= next_dn;
      dvalid <= next_cycle == 4'd14;
      if (next_cycle == 4'd14) dout <= next_result;
    end
  end

endmodule
