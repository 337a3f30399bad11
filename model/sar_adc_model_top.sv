// The register around the real-number model, converting a coherent sine, a slow ramp or a list of DC inputs.

`timescale 1ns / 1ps

module sar_adc_model_top;

  localparam real PERIOD = 62.5;
  localparam real FRAME = 16 * PERIOD;
  localparam real FIRST_EDGE = 20.0;
  localparam real COMMON_MODE = 0.9;
  localparam real PI = 3.14159265358979;
  localparam int MAX_INPUTS = 4096;

  // input update step (ns)
  localparam real STEP = 1.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic comp, sample, comp_clk, dvalid;
  logic [9:0] dp, dn, dout;
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;

  sar_logic register (
      .clk     (clk),
      .rst_n   (rst_n),
      .comp    (comp),
      .sample  (sample),
      .comp_clk(comp_clk),
      .dp      (dp),
      .dn      (dn),
      .dout    (dout),
      .dvalid  (dvalid)
  );

  sar_adc_model core (
      .vinp    (vinp),
      .vinn    (vinn),
      .sample  (sample),
      .comp_clk(comp_clk),
      .dp      (dp),
      .dn      (dn),
      .comp    (comp)
  );

  int frames, cycles, codes_file, converted;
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
    string codes_path, inputs_path;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "top: +codes=PATH is required");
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
      amplitude = 0.9;
      void'($value$plusargs("amplitude=%g", amplitude));
      if (frames < 1 || cycles < 1) $fatal(1, "top: frames and cycles must be positive");
    end
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "top: cannot write %s", codes_path);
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

  // inputs
  // A DC input changes 60 ns before its frame starts, as in the converter testbench.
  initial begin
    real phase, fraction;
    #0;
    if (dc_inputs) begin
      for (int k = 0; k < frames; k++) begin
        if (k > 0) #(FIRST_EDGE + k * FRAME - 60.0 - $realtime);
        vinp = COMMON_MODE + inputs[k] / 2;
        vinn = COMMON_MODE - inputs[k] / 2;
      end
    end else if (ramp) begin
      // differential input from ramp_from at the first clock edge to ramp_to over the frames
      #(STEP / 4);
      forever begin
        fraction = ($realtime - FIRST_EDGE) / (frames * FRAME);
        if (fraction < 0) fraction = 0;
        vinp = COMMON_MODE + (ramp_from + (ramp_to - ramp_from) * fraction) / 2;
        vinn = COMMON_MODE - (ramp_from + (ramp_to - ramp_from) * fraction) / 2;
        #(STEP);
      end
    end else begin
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
    if (rst_n && dvalid) begin
      $fdisplay(codes_file, "%0d", dout);
      converted++;
      if (converted == frames) begin
        $fclose(codes_file);
        $finish;
      end
    end
  end

endmodule
