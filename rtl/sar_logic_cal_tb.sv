// Self-checking testbench of the register's offset calibration

`timescale 1ns / 1ps

module sar_logic_cal_tb;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.0;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real STEP_MV = 0.4;
  localparam real DECISION_DELAY = 5.0;
  localparam int CAL_FRAMES = 3;
  localparam int SHOWN_FAILURES = 20;
  localparam int SWEEP_POINTS = 203;
  localparam int MAX_CYCLES = 200000;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  int failures = 0;
  int calibrations = 0;
  int conversions = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // comparator
  // The plates and the DAC are ideal. The held difference is the input while sampling and
  // zero while shorted, and the bottom plates take VREF (dn - dp) / 1024 from it. The
  // comparator decides q = 1 when that exceeds its offset at the code on TRIM, which
  // falls by one step a code. flip inverts chosen calibration decisions.
  real offset_mv = 0.0;
  real vid = 0.3;
  real held = 0.0;
  logic [15:0] flip[CAL_FRAMES];

  function automatic real offset_at(input int code, input bit half);
    return (offset_mv - ((code - 32) + 0.5 * half) * STEP_MV) * 1e-3;
  endfunction

  always @(sample or cal_short or vid) begin
    if (cal_short === 1'b1) held = 0.0;
    else if (sample === 1'b1) held = vid;
  end

  // schedule that the register must follow
  // cal_index is the calibration frame under way, or -1 in a conversion frame.
  bit running = 1'b0;
  int cycle = 0;
  int frame = 0;
  int cal_index = 0;
  int cal_from[$];
  logic decision[16];
  logic [9:0] decisions;
  logic [9:0] last_code = '0;
  logic [5:0] expected_trim = TRIM_MIDDLE;
  bit expected_half = 1'b0;
  // code the calibration under way must end at, -1 where a test checks it itself
  int expected_code = -1;
  event cycle_started;

  always @(negedge comp_clk) begin
    bit q;
    q = held - VREF * ($itor(dn) - $itor(dp)) / 1024.0 > offset_at(trim, trim_half);
    if (running && cal_index >= 0 && flip[cal_index][cycle]) q = !q;
    if (running) decision[cycle] = q;
    comp <= #(DECISION_DELAY) q;
  end

  // more than half of count decisions from first_cycle on are q = 1
  function automatic bit majority(input int first_cycle, input int count);
    int high = 0;
    for (int k = first_cycle; k < first_cycle + count; k++) high += decision[k];
    return 2 * high > count;
  endfunction

  // the code that leaves the smallest offset, which calibration must find
  function automatic int nearest_code();
    int best = 0;
    for (int code = 1; code < 64; code++) begin
      real this_one, best_one;
      this_one = offset_at(code, 0);
      best_one = offset_at(best, 0);
      if ((this_one < 0 ? -this_one : this_one) < (best_one < 0 ? -best_one : best_one)) best = code;
    end
    return best;
  endfunction

  // Trim seen at each cycle of a search: bits above the one under test as decided,
  // the bit under test set and the bits below clear.
  task automatic step_expected_trim();
    int trim_bit;
    if (cal_index < 0) return;
    if (cal_index < CAL_FRAMES - 1) begin
      if (cycle == 4 && cal_index == 0) expected_trim = 6'b10_0000;
      if (cycle == 4 && cal_index == 1) expected_trim[2] = 1'b1;
      if (cycle == 7 || cycle == 10 || cycle == 13) begin
        trim_bit = 5 - 3 * cal_index - (cycle - 7) / 3;
        if (majority(cycle - 3, 3)) expected_trim[trim_bit] = 1'b0;
        if (cycle != 13) expected_trim[trim_bit-1] = 1'b1;
      end
    end else begin
      if (cycle == 4) expected_half = 1'b1;
      if (cycle == 13) begin
        expected_half = 1'b0;
        if (!majority(4, 9) && expected_trim != 6'd63) expected_trim = expected_trim + 6'd1;
      end
    end
  endtask

  task automatic finish_calibration();
    calibrations++;
    if (expected_code >= 0 && trim !== 6'(expected_code))
      fail($sformatf("calibration at %.3f mV ended at code %0d, expected %0d", offset_mv, trim, expected_code));
  endtask

  task automatic start_frame();
    frame++;
    if (cal_index >= 0 && cal_index < CAL_FRAMES - 1) begin
      cal_index++;
    end else begin
      if (cal_index == CAL_FRAMES - 1) finish_calibration();
      if (cal_from.size() > 0 && cal_from[0] == frame) begin
        void'(cal_from.pop_front());
        cal_index = 0;
      end else begin
        cal_index = -1;
      end
    end
  endtask

  // ideal conversion of the input less the offset left at the code held
  function automatic logic [9:0] ideal_code();
    real x;
    int code;
    x = (vid - offset_at(trim, 0)) / LSB;
    code = $rtoi($floor(x)) + 512;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return 10'(code);
  endfunction

  // checks in each half cycle
  task automatic check_outputs(input bit high_half);
    bit after_reset;
    after_reset = frame == 0 && cycle == 0;
    if (trim !== expected_trim) fail($sformatf("trim %b, expected %b in frame %0d cycle %0d", trim, expected_trim, frame, cycle));
    if (trim_half !== expected_half) fail($sformatf("trim_half %b in frame %0d cycle %0d", trim_half, frame, cycle));
    if (comp_clk !== (high_half || !(cycle >= 4 && cycle <= 13))) fail($sformatf("comp_clk %b in cycle %0d", comp_clk, cycle));
    if (cal_index >= 0) begin
      if (sample !== after_reset) fail($sformatf("sample %b in calibration frame %0d cycle %0d", sample, cal_index, cycle));
      if (cal_short !== (cycle <= 3 && !after_reset))
        fail($sformatf("cal_short %b in calibration frame %0d cycle %0d", cal_short, cal_index, cycle));
      if (dp !== START_CODE || dn !== START_CODE) fail($sformatf("dp %b dn %b in calibration", dp, dn));
      if (dvalid !== 1'b0) fail("dvalid high in calibration");
      if (dout !== last_code) fail($sformatf("dout %b moved from %b in calibration", dout, last_code));
    end else begin
      if (sample !== (cycle <= 3)) fail($sformatf("sample %b in conversion cycle %0d", sample, cycle));
      if (cal_short !== 1'b0) fail($sformatf("cal_short %b in conversion cycle %0d", cal_short, cycle));
      if (dvalid !== (cycle == 14)) fail($sformatf("dvalid %b in conversion cycle %0d", dvalid, cycle));
      if (cycle == 14 && dout !== ideal_code())
        fail($sformatf("dout %0d, expected %0d for %.6f V at code %0d", dout, ideal_code(), vid, trim));
    end
  endtask

  always @(posedge clk) begin
    if (running) begin
      if (cal_index < 0 && cycle == 14) begin
        last_code = dout;
        conversions++;
      end
      cycle = (cycle + 1) % 16;
      if (cycle == 0) start_frame();
      step_expected_trim();
      ->cycle_started;
      #(PERIOD / 8) if (running) check_outputs(1'b1);
      #(PERIOD / 4) if (running) check_outputs(1'b1);
    end
  end

  // A reset may come between the two checks, which then stop.
  always @(negedge clk) begin
    if (running) begin
      #(PERIOD / 8) if (running) check_outputs(1'b0);
      #(PERIOD / 4) if (running) check_outputs(1'b0);
    end
  end

  // registered outputs move only on a rising CLK edge
  realtime last_rise = -1.0;

  always @(posedge clk) last_rise = $realtime;

  always @(sample or dp or dn or dout or dvalid or cal_short or trim or trim_half) begin
    if (running && $realtime != last_rise) fail("a registered output moved away from a rising CLK edge");
  end

  // stimulus

  task automatic wait_cycle(input int in_frame, input int in_cycle);
    while (!(frame == in_frame && cycle == in_cycle)) @(cycle_started);
  endtask

  task automatic wait_for_conversion();
    do @(cycle_started); while (!(cal_index < 0 && cal_from.size() == 0 && cycle == 15));
  endtask

  // reset released in the low half of cycle 0, where the first calibration starts
  task automatic reset_and_release(input int held_cycles);
    rst_n = 1'b0;
    running = 1'b0;
    #1;
    if (sample !== 1'b1 || cal_short !== 1'b0 || trim !== TRIM_MIDDLE || trim_half !== 1'b0 || dvalid !== 1'b0 ||
        dp !== START_CODE || dn !== START_CODE || dout !== '0 || comp_clk !== 1'b1)
      fail($sformatf("reset state: sample %b cal_short %b trim %b trim_half %b dvalid %b dp %b dn %b dout %b",
                     sample, cal_short, trim, trim_half, dvalid, dp, dn, dout));
    repeat (held_cycles) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    cycle = 0;
    frame = 0;
    cal_index = 0;
    cal_from.delete();
    expected_trim = TRIM_MIDDLE;
    expected_half = 1'b0;
    last_code = '0;
    running = 1'b1;
  endtask

  // CAL raised at `delay` ns into a cycle and held for three cycles, with the frame
  // where the calibration must start: the next frame after a conversion, or the
  // frame after the calibration under way, once for any number of requests.
  task automatic request_calibration(input int in_cycle, input real delay);
    int from;
    do @(cycle_started); while (cycle != in_cycle);
    #(delay) cal = 1'b1;
    from = cal_index < 0 ? frame + 1 : frame + CAL_FRAMES - cal_index;
    if (cal_from.size() == 0 || cal_from[$] != from) cal_from.push_back(from);
    repeat (3) @(cycle_started);
    #(delay) cal = 1'b0;
  endtask

  task automatic calibrate_at(input real offset, input int code);
    offset_mv = offset;
    expected_code = code;
    wait_for_conversion();
    request_calibration(6, 17.0);
    wait_for_conversion();
    wait_for_conversion();
  endtask

  int start_calibrations;
  real residual;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int k = 0; k < CAL_FRAMES; k++) flip[k] = '0;

    // calibration after reset, then conversion with the code held
    offset_mv = 3.1;
    expected_code = 40;
    repeat (2) @(posedge clk);
    reset_and_release(1);
    repeat (6) wait_for_conversion();
    if (calibrations != 1 || conversions < 5)
      fail($sformatf("%0d calibrations and %0d conversions after reset, expected 1 and 5", calibrations, conversions));

    // both signs, both ends reached, and the end stops beyond them
    calibrate_at(-3.1, 24);
    calibrate_at(12.5, 63);
    calibrate_at(12.65, 63);
    calibrate_at(20.0, 63);
    calibrate_at(-12.9, 0);
    calibrate_at(-20.0, 0);

    // Every offset over the range and past it must end at the nearest code, which
    // leaves at most half a step inside the range.
    for (int k = 0; k <= SWEEP_POINTS; k++) begin
      offset_mv = -14.0 + 28.0 * k / SWEEP_POINTS;
      calibrate_at(offset_mv, nearest_code());
      residual = offset_at(trim, 0) * 1e3;
      if (trim > 0 && trim < 63 && (residual > STEP_MV / 2 || residual < -STEP_MV / 2))
        fail($sformatf("residual %.4f mV at code %0d for %.3f mV", residual, trim, offset_mv));
    end

    // One wrong decision of three in every trim bit, placed first, second and third in
    // turn, and four of nine in the half step leave the code unchanged. The half step
    // must ignore cycle 13, whose decision is flipped in the second run.
    flip[0] = 16'b0001_0001_0001_0000;
    flip[1] = 16'b0000_0110_0010_0000;
    flip[2] = 16'b0000_0000_1111_0000;
    calibrate_at(5.05, 45);
    flip[2] = 16'b0011_0101_0001_0000;
    calibrate_at(-7.35, 14);

    // At 5.25 mV the half step is q = 1 and code 45 is kept, at 5.05 mV it is q = 0
    // and code 44 moves up to 45. Four wrong decisions of nine leave either alone, and
    // five turn either over. Every five includes cycles 4 and 12.
    flip[0] = '0;
    flip[1] = '0;
    flip[2] = 16'b0000_1010_1010_0000;
    calibrate_at(5.25, 45);
    flip[2] = 16'b0001_1001_0011_0000;
    calibrate_at(5.05, 44);
    flip[2] = 16'b0001_0110_1001_0000;
    calibrate_at(5.25, 46);

    // Two wrong decisions of three in bit 5 turn it over.
    flip[0] = 16'b0000_0000_0011_0000;
    flip[1] = '0;
    flip[2] = '0;
    calibrate_at(5.05, -1);
    if (trim !== 6'd32) fail($sformatf("two wrong decisions in bit 5 gave code %0d, expected 32", trim));
    flip[0] = '0;

    // CAL late in a conversion frame, just in time for the next frame
    offset_mv = -1.9;
    expected_code = nearest_code();
    wait_for_conversion();
    request_calibration(13, 5.0);
    repeat (2) wait_for_conversion();

    // CAL in cycle 14 is still in its synchroniser when the frame ends, so the next
    // conversion runs first.
    offset_mv = 0.77;
    expected_code = nearest_code();
    wait_for_conversion();
    do @(cycle_started); while (cycle != 14);
    #(11.0) cal = 1'b1;
    cal_from.push_back(frame + 2);
    repeat (3) @(cycle_started);
    cal = 1'b0;
    repeat (2) wait_for_conversion();

    // CAL during calibration, twice: one more calibration once it ends, nothing restarted
    offset_mv = 2.3;
    expected_code = nearest_code();
    wait_for_conversion();
    start_calibrations = calibrations;
    request_calibration(6, 17.0);
    request_calibration(2, 40.0);
    request_calibration(9, 3.0);
    repeat (2) wait_for_conversion();
    if (calibrations - start_calibrations != 2)
      fail($sformatf("%0d calibrations for a request and two during it, expected 2", calibrations - start_calibrations));

    // reset in the search and late in the half step, then a full calibration
    offset_mv = -4.4;
    expected_code = nearest_code();
    wait_for_conversion();
    request_calibration(6, 17.0);
    wait_cycle(frame + 2, 8);
    #(PERIOD * 0.3) reset_and_release(2);
    start_calibrations = calibrations;
    wait_cycle(2, 11);
    #(PERIOD * 0.7) reset_and_release(1);
    repeat (2) wait_for_conversion();
    if (calibrations - start_calibrations != 1)
      fail($sformatf("%0d calibrations after two resets, expected 1", calibrations - start_calibrations));

    // CAL held high through reset asks for the calibration after reset alone.
    offset_mv = 1.3;
    expected_code = nearest_code();
    wait_for_conversion();
    #(PERIOD * 0.4) cal = 1'b1;
    reset_and_release(2);
    start_calibrations = calibrations;
    repeat (3) wait_for_conversion();
    cal = 1'b0;
    repeat (2) wait_for_conversion();
    if (calibrations - start_calibrations != 1)
      fail($sformatf("%0d calibrations with CAL high through reset, expected 1", calibrations - start_calibrations));

    if (calibrations != 223) fail($sformatf("%0d calibrations checked, expected 223", calibrations));
    $display("%0d calibrations and %0d conversions checked", calibrations, conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  // A register that stalls the schedule ends the run with a failure.
  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $fatal(1, "calibration testbench ran past %0d cycles", MAX_CYCLES);
  end

endmodule
