// Self-checking testbench of the register's conversions on the real-number model

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.0;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam int RANDOM_FRAMES = 256;
  localparam int SHOWN_FAILURES = 20;
  localparam int MAX_CYCLES = 16 * 400;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic comp;
  logic sample;
  logic comp_clk;
  logic cal_short;
  logic [9:0] dp;
  logic [9:0] dn;
  logic [9:0] dout;
  logic dvalid;
  logic [5:0] trim;
  logic trim_half;
  real vinp = 0.9;
  real vinn = 0.9;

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

  sar_adc_model model (
      .vinp     (vinp),
      .vinn     (vinn),
      .sample   (sample),
      .comp_clk (comp_clk),
      .cal_short(cal_short),
      .trim     (trim),
      .trim_half(trim_half),
      .dp       (dp),
      .dn       (dn),
      .comp     (comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int cycle = 0;
  bit running = 1'b0;
  int frames = 0;
  event cycle_started;
  logic [9:0] decisions;
  logic [9:0] last_code = '0;
  logic [5:0] held_trim;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("FAIL at %0t, cycle %0d: %s", $realtime, cycle, what);
  endtask

  // conventional switching sequence for one cycle
  task automatic expected_controls(input int in_cycle, input logic [9:0] decided,
                                   output logic [9:0] p, output logic [9:0] n);
    int trial;
    p = START_CODE;
    n = START_CODE;
    if (in_cycle >= 4 && in_cycle <= 13) begin
      trial = 13 - in_cycle;
      for (int i = 0; i < 10; i++) begin
        if (i > trial) begin
          n[i] = decided[i];
          p[i] = ~decided[i];
        end else if (i == trial) begin
          n[i] = 1'b1;
          p[i] = 1'b1;
        end else begin
          n[i] = 1'b0;
          p[i] = 1'b0;
        end
      end
    end
  endtask

  task automatic check_controls();
    logic [9:0] p;
    logic [9:0] n;
    if (cycle > 13) return;
    expected_controls(cycle, decisions, p, n);
    if (dp !== p) fail($sformatf("dp %b, expected %b", dp, p));
    if (dn !== n) fail($sformatf("dn %b, expected %b", dn, n));
  endtask

  // calibration lines stay put while converting
  task automatic check_trim();
    if (cal_short !== 1'b0) fail($sformatf("cal_short %b while converting", cal_short));
    if (trim_half !== 1'b0) fail($sformatf("trim_half %b while converting", trim_half));
    if (trim !== held_trim) fail($sformatf("trim %0d moved from %0d while converting", trim, held_trim));
  endtask

  task automatic check_high_half();
    check_controls();
    check_trim();
    if (sample !== (cycle <= 3)) fail($sformatf("sample %b in the high half", sample));
    if (comp_clk !== 1'b1) fail($sformatf("comp_clk %b in the high half", comp_clk));
    if (dvalid !== (cycle == 14)) fail($sformatf("dvalid %b", dvalid));
    if (cycle == 14) begin
      if (dout !== decisions) fail($sformatf("dout %b, decisions %b", dout, decisions));
    end else if (dout !== last_code) begin
      fail($sformatf("dout %b moved from %b outside cycle 14", dout, last_code));
    end
  endtask

  task automatic check_low_half();
    check_controls();
    check_trim();
    if (sample !== (cycle <= 3)) fail($sformatf("sample %b in the low half", sample));
    if (comp_clk !== !(cycle >= 4 && cycle <= 13)) fail($sformatf("comp_clk %b in the low half", comp_clk));
    if (dvalid !== (cycle == 14)) fail($sformatf("dvalid %b in the low half", dvalid));
  endtask

  // cycle count, decision capture and checks
  always @(posedge clk) begin
    if (running) begin
      if (cycle >= 4 && cycle <= 13) begin
        if ($isunknown(comp)) fail("comp unknown at the capturing edge");
        decisions[13-cycle] = comp;
      end
      if (cycle == 14) begin
        last_code = dout;
        frames++;
      end
      cycle = (cycle + 1) % 16;
      if (cycle == 4) decisions = '0;
      ->cycle_started;
      #(PERIOD / 8) check_high_half();
      #(PERIOD / 4) check_high_half();
    end
  end

  always @(negedge clk) begin
    if (running) begin
      #(PERIOD / 8) check_low_half();
      #(PERIOD / 4) check_low_half();
    end
  end

  // The latch clock may fall only with CLK in a deciding cycle and rise only
  // with CLK, so glitches show up as edges at the wrong time.
  always @(negedge comp_clk) begin
    if (running && (clk !== 1'b0 || cycle < 4 || cycle > 13)) fail("comp_clk fell outside the low half of cycles 4 to 13");
  end

  always @(posedge comp_clk) begin
    if (running && clk !== 1'b1) fail("comp_clk rose away from a rising CLK edge");
  end

  // registered outputs move only on a rising CLK edge
  realtime last_rise = -1.0;

  always @(posedge clk) last_rise = $realtime;

  always @(sample or dp or dn or dout or dvalid or cal_short or trim or trim_half) begin
    if (running && $realtime != last_rise) fail("a registered output moved away from a rising CLK edge");
  end

  // one frame per input
  task automatic convert(input real vid);
    do @(cycle_started); while (cycle != 15);
    vinp = 0.9 + vid / 2.0;
    vinn = 0.9 - vid / 2.0;
  endtask

  real transition;
  int seed = 7;

  initial begin
    string params;
    if (!$value$plusargs("model_params=%s", params)) $fatal(1, "model_params not given");
    $timeformat(-9, 3, " ns", 0);

    // Reset is released in the low half of cycle 0, and conversion frame 0 starts
    // where sample rises after the calibration frames.
    repeat (3) @(posedge clk);
    #(PERIOD * 0.75) rst_n = 1'b1;
    @(negedge sample);
    @(posedge sample);
    @(negedge clk);
    if ($isunknown(trim)) fail("trim unknown after calibration");
    held_trim = trim;
    running = 1'b1;

    // full scale and over range
    convert(-VREF);
    convert(VREF);
    convert(-1.1 * VREF);
    convert(1.1 * VREF);

    // each bit's transition, at the bottom and top of the range
    for (int k = 0; k < 10; k++) begin
      transition = ((2.0 ** k) / 512.0 - 1.0) * VREF;
      convert(transition - LSB / 4.0);
      convert(transition + LSB / 4.0);
      transition = ((1024.0 - 2.0 ** k) / 512.0 - 1.0) * VREF;
      convert(transition - LSB / 4.0);
      convert(transition + LSB / 4.0);
    end

    repeat (RANDOM_FRAMES) convert(VREF * ($itor($unsigned($random(seed)) % 200001) / 100000.0 - 1.0));

    // last frame runs out before the count is taken
    do @(cycle_started); while (cycle != 15);
    if (frames < 4 + 40 + RANDOM_FRAMES) fail($sformatf("only %0d frames converted", frames));
    $display("%0d frames checked", frames);
    $display("failures = %0d", failures);
    $finish;
  end

  // A register that stops converting ends the run with a failure.
  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $fatal(1, "testbench ran past %0d cycles", MAX_CYCLES);
  end

endmodule
