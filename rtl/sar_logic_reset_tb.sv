// Reset test of the register, from power-up and mid-frame

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 62.5;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal = 1'b0;
  logic comp = 1'b0;
  logic sample;
  logic comp_clk;
  logic cal_short;
  logic [9:0] dp;
  logic [9:0] dn;
  logic [9:0] dout;
  logic dvalid;
  logic [5:0] trim;
  logic trim_half;

  sar_logic register (
      .clk      (clk),
      .rst_n    (rst_n),
      .cal      (cal),
      .comp     (comp),
      .sample   (sample),
      .comp_clk (comp_clk),
      .cal_short(cal_short),
      .dp       (dp),
      .dn       (dn),
      .dout     (dout),
      .dvalid   (dvalid),
      .trim     (trim),
      .trim_half(trim_half)
  );

  always #(PERIOD / 2) clk = ~clk;

  // decisions from a fixed pseudo-random sequence
  int seed = 11;
  always @(negedge clk) #2 comp = $random(seed) & 1;

  // calibration requests at odd times, asynchronous to CLK
  always #(PERIOD * 23.37) cal = ~cal;

  int unknown_outputs = 0;
  int failures = 0;
  bit released = 1'b0;
  logic [39:0] power_up;

  task automatic count_unknown(input string name, input logic [9:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20) $display("UNKNOWN at %0t: %s[%0d] = %b", $realtime, name, i, value[i]);
      end
    end
  endtask

  task automatic check_outputs();
    count_unknown("sample", sample, 1);
    count_unknown("comp_clk", comp_clk, 1);
    count_unknown("dp", dp, 10);
    count_unknown("dn", dn, 10);
    count_unknown("dout", dout, 10);
    count_unknown("dvalid", dvalid, 1);
    count_unknown("cal_short", cal_short, 1);
    count_unknown("trim", trim, 6);
    count_unknown("trim_half", trim_half, 1);
  endtask

  // parked state while RST_N is low
  task automatic check_parked(input string when);
    if (sample !== 1'b1 || comp_clk !== 1'b1 || dp !== START_CODE || dn !== START_CODE ||
        dout !== '0 || dvalid !== 1'b0 || cal_short !== 1'b0 || trim !== TRIM_MIDDLE || trim_half !== 1'b0) begin
      failures++;
      $display("FAIL %s: sample %b comp_clk %b dp %b dn %b dout %b dvalid %b cal_short %b trim %b trim_half %b",
               when, sample, comp_clk, dp, dn, dout, dvalid, cal_short, trim, trim_half);
    end
  endtask

  // every quarter period once released
  always begin
    #(PERIOD / 4);
    if (released) check_outputs();
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // power-up, asserted ahead of the first clock edge
    #1;
    power_up = {sample, dp, dn, dout, dvalid, cal_short, trim, trim_half};
    foreach (power_up[i]) begin
      if (!$isunknown(power_up[i])) begin
        failures++;
        $display("FAIL: output bit %0d known before reset, so power-up is not tested", i);
      end
    end
    #(PERIOD * 0.2) rst_n = 1'b0;
    #1 check_parked("at power-up reset");
    repeat (2) @(posedge clk);
    #(PERIOD * 0.6) rst_n = 1'b1;
    released = 1'b1;

    // mid-frame: converting in a high half, in the half-step test in a low half, and
    // in the trim search in a high half
    repeat (16 * 3 + 7) @(posedge clk);
    #(PERIOD * 0.2) rst_n = 1'b0;
    released = 1'b0;
    #1 check_parked("converting, high half");
    @(posedge clk);
    #(PERIOD * 0.3) rst_n = 1'b1;
    released = 1'b1;

    repeat (16 * 2 + 10) @(posedge clk);
    #(PERIOD * 0.7) rst_n = 1'b0;
    released = 1'b0;
    #1 check_parked("half-step test, low half");
    repeat (3) @(posedge clk);
    #(PERIOD * 0.45) rst_n = 1'b1;
    released = 1'b1;

    repeat (16 + 8) @(posedge clk);
    #(PERIOD * 0.1) rst_n = 1'b0;
    released = 1'b0;
    #1 check_parked("trim search, high half");
    @(posedge clk);
    #(PERIOD * 0.8) rst_n = 1'b1;
    released = 1'b1;

    repeat (16 * 8) @(posedge clk);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
