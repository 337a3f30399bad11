// The register around the real-number model, calibrating and then converting a sine, a slow ramp or DC inputs.

`timescale 1ns / 1ps

module sar_adc_model_top;

  localparam real PERIOD = 62.5;
  localparam real FRAME = 16 * PERIOD;
  localparam real FIRST_EDGE = 20.0;
  localparam real COMMON_MODE = 0.9;
  localparam real PI = 3.14159265358979;
  localparam int MAX_INPUTS = 4096;
  localparam int CALIBRATION_FRAMES = 3;
  localparam real CONVERSION_START = FIRST_EDGE + CALIBRATION_FRAMES * FRAME;

  // input update step (ns)
  localparam real STEP = 1.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic comp, sample, comp_clk, cal_short, dvalid, trim_half;
  logic [9:0] dp, dn, dout;
  logic [5:0] trim;
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;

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

  sar_adc_model core (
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

  int frames, cycles, codes_file, converted;
  int trim_file;
  bit calibration_only;
  real amplitude;
  real inputs[MAX_INPUTS];
  bit  dc_inputs;
  bit  ramp;
  real ramp_from, ramp_to;

  task automatic read_inputs(input string path);
    int fd, fields;
    string line, text, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "top: cannot open input list %s", path);
    frames = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      text = "";
      if ($sscanf(line, "%s", text) <= 0 || text.len() == 0 || text[0] == "#") continue;
      fields = $sscanf(line, "%g %s", value, rest);
      if (fields != 1) $fatal(1, "top: %s: not one number: %s", path, line);
      if (frames >= MAX_INPUTS) $fatal(1, "top: %s: more than %0d inputs", path, MAX_INPUTS);
      inputs[frames] = value;
      frames++;
    end
    $fclose(fd);
    if (frames == 0) $fatal(1, "top: %s holds no inputs", path);
  endtask

  initial begin
    string codes_path, inputs_path, trim_path;
    calibration_only = $value$plusargs("trim_code=%s", trim_path);
    if (calibration_only) begin
      trim_file = $fopen(trim_path, "w");
      if (trim_file == 0) $fatal(1, "top: cannot write %s", trim_path);
    end else begin
      if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "top: +codes=PATH or +trim_code=PATH is required");
      dc_inputs = $value$plusargs("inputs=%s", inputs_path);
      ramp = $value$plusargs("ramp_from=%g", ramp_from);
      if (dc_inputs) read_inputs(inputs_path);
      else if (ramp) begin
        if (!$value$plusargs("ramp_to=%g", ramp_to) || !$value$plusargs("frames=%d", frames))
          $fatal(1, "top: a ramp needs +ramp_from=V, +ramp_to=V and +frames=N");
        if (frames < 1 || ramp_to <= ramp_from) $fatal(1, "top: a ramp must rise over one frame or more");
      end else begin
        if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("cycles=%d", cycles))
          $fatal(1, "top: give +inputs=PATH, or +frames=N and +cycles=M for a sine");
        // differential peak (V), each input moving by half of it
        amplitude = 0.9;
        void'($value$plusargs("amplitude=%g", amplitude));
        if (frames < 1 || cycles < 1) $fatal(1, "top: frames and cycles must be positive");
        if (amplitude <= 0 || amplitude > 2 * COMMON_MODE)
          $fatal(1, "top: amplitude %g V is not within 0 and %g V", amplitude, 2 * COMMON_MODE);
      end
      codes_file = $fopen(codes_path, "w");
      if (codes_file == 0) $fatal(1, "top: cannot write %s", codes_path);
    end
    converted = 0;
  end

  // clock and reset as in the converter testbench
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #50 rst_n = 1'b1;

  // end of calibration
  // The register keeps sample low through its calibration frames, so the first
  // rising sample after reset starts conversion frame 0.
  int shorts = 0;

  always @(posedge cal_short) shorts++;

  initial begin
    @(posedge rst_n);
    @(posedge sample);
    if ($realtime < CONVERSION_START - 0.001 || $realtime > CONVERSION_START + 0.001)
      $fatal(1, "top: calibration ended at %.1f ns, expected %.1f ns", $realtime, CONVERSION_START);
    if (shorts != CALIBRATION_FRAMES)
      $fatal(1, "top: the plates were shorted %0d times in calibration, expected %0d", shorts, CALIBRATION_FRAMES);
    if ($isunknown(trim) || trim_half !== 1'b0) $fatal(1, "top: no trim code at the end of calibration");
    $display("top: trim code %0d after calibration", trim);
    if (calibration_only) begin
      $fdisplay(trim_file, "%0d", trim);
      $fclose(trim_file);
      $finish;
    end
  end

  // inputs
  // A DC input changes 60 ns before its conversion frame starts, as in the converter testbench.
  initial begin
    real phase, fraction;
    #0;
    if (dc_inputs) begin
      for (int k = 0; k < frames; k++) begin
        if (k > 0) #(CONVERSION_START + k * FRAME - 60.0 - $realtime);
        vinp = COMMON_MODE + inputs[k] / 2;
        vinn = COMMON_MODE - inputs[k] / 2;
      end
    end else if (ramp) begin
      // differential input from ramp_from at the first conversion to ramp_to over the frames
      #(STEP / 4);
      forever begin
        fraction = ($realtime - CONVERSION_START) / (frames * FRAME);
        if (fraction < 0) fraction = 0;
        vinp = COMMON_MODE + (ramp_from + (ramp_to - ramp_from) * fraction) / 2;
        vinn = COMMON_MODE - (ramp_from + (ramp_to - ramp_from) * fraction) / 2;
        #(STEP);
      end
    end else if (!calibration_only) begin
      // Updates fall a quarter step after the clock edges, so a hold never races one.
      #(STEP / 4);
      forever begin
        phase = 2 * PI * cycles * ($realtime * 1e-9) * 1e6 / frames;
        vinp = COMMON_MODE + amplitude / 2 * $sin(phase);
        vinn = COMMON_MODE - amplitude / 2 * $sin(phase);
        #(STEP);
      end
    end
  end

  // codes, one a line, as the register presents them
  always @(negedge clk) begin
    if (rst_n && dvalid && !calibration_only) begin
      $fdisplay(codes_file, "%0d", dout);
      converted++;
      if (converted == frames) begin
        $fclose(codes_file);
        $finish;
      end
    end
  end

endmodule
