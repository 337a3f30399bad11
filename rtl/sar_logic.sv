// Successive-approximation register for the Urbolt converter, with the comparator's
// offset calibration. A conversion frame is 16 CLK cycles, in which the array tracks in
// cycles 0 to 3, bits 9 to 0 are decided in the low halves of cycles 4 to 13 (the N array
// takes the decision, the P array its complement, the trial bit sits at VREF on both
// sides), and the code is presented with DVALID in cycle 14. After reset, and after a
// rising CAL once the frame in progress is done, three calibration frames short the top
// plates in cycles 0 to 3 and search the 6-bit trim code from its MSB with a majority of
// three decisions a bit, then test the half step above the code with a majority of nine
// and keep the nearer of c and c + 1. Conversion then resumes with the code held on TRIM.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic       cal_short,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic [5:0] trim,
    output logic       trim_half
);

  localparam logic [9:0] START_CODE = 10'b10_0000_0000;
  localparam int CAL_FRAMES = 3;
  localparam logic [1:0] HALF_STEP_FRAME = CAL_FRAMES - 1;
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;
  localparam logic [5:0] TRIM_TOP = 6'd63;

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       frame_ends;
  logic       decide;
  logic [9:0] result;
  logic [9:0] next_result;
  logic [9:0] next_dp;
  logic [9:0] next_dn;

  logic [2:0] cal_sync;
  logic       cal_rise;
  logic       cal_pending;
  logic       request;
  logic       calibrating;
  logic [1:0] cal_frame;
  logic       next_calibrating;
  logic [1:0] next_cal_frame;
  logic       next_pending;

  logic [5:0] trial;
  logic [1:0] votes;
  logic       votes_high;
  logic [5:0] next_trial;
  logic [1:0] next_votes;
  logic [5:0] next_trim;
  logic       next_trim_half;
  logic [3:0] high_votes;
  logic [3:0] next_high_votes;
  logic       half_step_high;

  assign next_cycle = cycle + 4'd1;
  assign frame_ends = next_cycle == 4'd0;

  // latch clock
  // decide only changes just after a rising CLK edge, so the OR cannot glitch
  // low while CLK is high.
  assign comp_clk = clk | ~decide;

  // calibration request
  // CAL is asynchronous, so it passes two flops before its rising edge is taken.
  // A request waits for the end of the conversion or calibration in progress.
  assign cal_rise = cal_sync[1] & ~cal_sync[2];
  assign request = cal_pending | cal_rise;

  always_comb begin
    next_calibrating = calibrating;
    next_cal_frame = cal_frame;
    next_pending = request;
    if (frame_ends) begin
      if (calibrating && cal_frame != HALF_STEP_FRAME) begin
        next_cal_frame = cal_frame + 2'd1;
      end else begin
        next_calibrating = request;
        next_cal_frame = 2'd0;
        next_pending = 1'b0;
      end
    end
  end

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
    if (!next_calibrating && next_cycle >= 4'd4 && next_cycle <= 4'd13) begin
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

  // trim search
  // Each trim bit gets three decision slots (cycles 4 to 6, 7 to 9 and 10 to 12), the
  // first two frames take bits 5 to 3 and 2 to 0, and trial marks the bit under test.
  // A majority of q = 1 with the plates shorted means the code is too high.
  assign votes_high = (votes[0] & votes[1]) | (votes[0] & comp) | (votes[1] & comp);

  // The half-step test counts nine decisions (cycles 4 to 12) rather than three, because
  // the comparator's noise is close to half a step. high_votes holds the q = 1 count of
  // the first eight.
  assign half_step_high = high_votes + {3'b000, comp} >= 4'd5;

  always_comb begin
    next_trim = trim;
    next_trim_half = trim_half;
    next_trial = trial;
    next_votes = votes;
    next_high_votes = high_votes;
    if (calibrating && !frame_ends) begin
      if (next_cycle == 4'd5 || next_cycle == 4'd8 || next_cycle == 4'd11) next_votes[0] = comp;
      if (next_cycle == 4'd6 || next_cycle == 4'd9 || next_cycle == 4'd12) next_votes[1] = comp;

      if (cal_frame != HALF_STEP_FRAME) begin
        if (next_cycle == 4'd4) begin
          next_trial = cal_frame == 2'd0 ? 6'b10_0000 : trial;
          next_trim = cal_frame == 2'd0 ? 6'b10_0000 : trim | trial;
        end else if (next_cycle == 4'd7 || next_cycle == 4'd10 || next_cycle == 4'd13) begin
          next_trial = trial >> 1;
          next_trim = votes_high ? trim & ~trial : trim;
          if (next_cycle != 4'd13) next_trim = next_trim | next_trial;
        end
      end else begin
        // half step above the code found
        if (next_cycle == 4'd4) begin
          next_trim_half = 1'b1;
          next_high_votes = '0;
        end else if (next_cycle >= 4'd5 && next_cycle <= 4'd12) begin
          next_high_votes = high_votes + {3'b000, comp};
        end else if (next_cycle == 4'd13) begin
          next_trim_half = 1'b0;
          if (!half_step_high && trim != TRIM_TOP) next_trim = trim + 6'd1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 4'd0;
      sample      <= 1'b1;
      decide      <= 1'b0;
      result      <= '0;
      dp          <= START_CODE;
      dn          <= START_CODE;
      dout        <= '0;
      dvalid      <= 1'b0;
      // Held high so that a CAL already high at reset asks for nothing beyond the
      // calibration that follows reset.
      cal_sync    <= 3'b111;
      cal_pending <= 1'b0;
      calibrating <= 1'b1;
      cal_frame   <= 2'd0;
      cal_short   <= 1'b0;
      trial       <= '0;
      votes       <= '0;
      high_votes  <= '0;
      trim        <= TRIM_MIDDLE;
      trim_half   <= 1'b0;
    end else begin
      cycle       <= next_cycle;
      sample      <= !next_calibrating && next_cycle <= 4'd3;
      decide      <= next_cycle >= 4'd4 && next_cycle <= 4'd13;
      result      <= next_result;
      dp          <= next_dp;
      dn          <= next_dn;
      dvalid      <= !next_calibrating && next_cycle == 4'd14;
      if (!next_calibrating && next_cycle == 4'd14) dout <= next_result;

      cal_sync    <= {cal_sync[1:0], cal};
      cal_pending <= next_pending;
      calibrating <= next_calibrating;
      cal_frame   <= next_cal_frame;
      cal_short   <= next_calibrating && next_cycle <= 4'd3;
      trial       <= next_trial;
      votes       <= next_votes;
      high_votes  <= next_high_votes;
      trim        <= next_trim;
      trim_half   <= next_trim_half;
    end
  end

endmodule
