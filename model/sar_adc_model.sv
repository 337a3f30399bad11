// Real-number model of the Urbolt analog core, in the place of sar_analog.
// Each top plate follows its input through a first-order lag whose time constant
// depends on the plate voltage, and holds when sample falls. The held difference
// passes the front end's transfer at balance, the DAC subtracts its measured
// per-side bit weights, and at each falling edge of comp_clk the comparator decides
// on the plate difference less its threshold plus seeded noise, after a delay that
// depends on the overdrive. The threshold is the offset less the trim's shift at the
// code on the trim lines, and cal_short shorts the plates for calibration.

`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       sample,
    input  logic       comp_clk,
    input  logic       cal_short,
    input  logic [5:0] trim,
    input  logic       trim_half,
    input  logic [9:0] dp,
    input  logic [9:0] dn,
    output logic       comp
);

  localparam int BITS = 10;
  localparam int TABLE_SIZE = 128;
  localparam int TRIM_CODES = 64;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;

  // integration step while tracking (ns)
  localparam real STEP = 1.0;

  // low half of the 16 MHz clock (ns)
  localparam real RESOLVE_WINDOW = 31.25;

  // parameters from the file
  real vref;
  real held_gain;
  real held_offset;
  real offset;
  real noise_rms;
  real half_shift;
  real weight_p[BITS];
  real weight_n[BITS];

  // tables: plate voltage to tau (ns), tracked difference to residual (V),
  // log of the overdrive (V) to delay (ns), trim code to offset shift (V)
  localparam int TAU_P = 0;
  localparam int TAU_N = 1;
  localparam int RESIDUAL = 2;
  localparam int DELAY = 3;
  localparam int SHIFT = 4;
  localparam int TABLES = 5;
  real table_x[TABLES][TABLE_SIZE];
  real table_y[TABLES][TABLE_SIZE];
  int  table_count[TABLES];
  real parsed;

  int  seed;
  bit  noise_on;

  // state
  real plate_p, plate_n;
  real last_vinp, last_vinn;
  real last_time;
  real held;
  bit  tracking_started;

  // parameter file

  function automatic bit to_real(input string text);
    string rest;
    real value;
    int fields;
    fields = $sscanf(text, "%g%s", value, rest);
    parsed = value;
    return fields == 1;
  endfunction

  // Table points must come in rising order, so interpolation needs no sort.
  task automatic add_point(input int lookup, input real x, input real y, input string path,
                           input int line_number);
    int count;
    count = table_count[lookup];
    if (count >= TABLE_SIZE) $fatal(1, "model: %s:%0d: table longer than %0d", path, line_number, TABLE_SIZE);
    if (count > 0 && x <= table_x[lookup][count-1]) $fatal(1, "model: %s:%0d: table does not rise", path, line_number);
    table_x[lookup][count] = x;
    table_y[lookup][count] = y;
    table_count[lookup] = count + 1;
  endtask

  task automatic load_parameters(input string path);
    int fd, fields, line_number, bit_index;
    string line, key, first, second, extra;
    real a, b;
    bit seen_vref, seen_gain, seen_offset_line, seen_offset, seen_noise, seen_half;
    bit seen_weight_p[BITS], seen_weight_n[BITS];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    for (int lookup = 0; lookup < TABLES; lookup++) table_count[lookup] = 0;
    line_number = 0;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      key = "";
      first = "";
      second = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (fields <= 0 || key.len() == 0 || key[0] == "#") continue;
      if (fields > 3) $fatal(1, "model: %s:%0d: too many fields", path, line_number);
      if (fields >= 2) begin
        if (!to_real(first)) $fatal(1, "model: %s:%0d: not a number: %s", path, line_number, first);
        a = parsed;
      end
      if (fields == 3) begin
        if (!to_real(second)) $fatal(1, "model: %s:%0d: not a number: %s", path, line_number, second);
        b = parsed;
      end

      if (key == "vref" || key == "held_gain" || key == "held_offset" || key == "offset" || key == "noise"
          || key == "trim_half_shift") begin
        if (fields != 2) $fatal(1, "model: %s:%0d: %s takes one value", path, line_number, key);
        if ((key == "vref" && seen_vref) || (key == "held_gain" && seen_gain) || (key == "offset" && seen_offset)
            || (key == "held_offset" && seen_offset_line) || (key == "noise" && seen_noise)
            || (key == "trim_half_shift" && seen_half))
          $fatal(1, "model: %s:%0d: %s given twice", path, line_number, key);
        if (key == "vref") begin
          vref = a;
          seen_vref = 1;
        end else if (key == "held_gain") begin
          held_gain = a;
          seen_gain = 1;
        end else if (key == "held_offset") begin
          held_offset = a;
          seen_offset_line = 1;
        end else if (key == "offset") begin
          offset = a;
          seen_offset = 1;
        end else if (key == "trim_half_shift") begin
          half_shift = a;
          seen_half = 1;
        end else begin
          noise_rms = a;
          seen_noise = 1;
        end
      end else if (key == "weight_p" || key == "weight_n") begin
        if (fields != 3) $fatal(1, "model: %s:%0d: %s takes a bit and a weight", path, line_number, key);
        bit_index = $rtoi(a);
        if (a != bit_index || bit_index < 0 || bit_index >= BITS)
          $fatal(1, "model: %s:%0d: no bit %s", path, line_number, first);
        if ((key == "weight_p" && seen_weight_p[bit_index]) || (key == "weight_n" && seen_weight_n[bit_index]))
          $fatal(1, "model: %s:%0d: %s of bit %0d given twice", path, line_number, key, bit_index);
        if (key == "weight_p") begin
          weight_p[bit_index] = b;
          seen_weight_p[bit_index] = 1;
        end else begin
          weight_n[bit_index] = b;
          seen_weight_n[bit_index] = 1;
        end
      end else if (key == "tau_p" || key == "tau_n" || key == "residual" || key == "delay") begin
        if (fields != 3) $fatal(1, "model: %s:%0d: %s takes two values", path, line_number, key);
        if (key == "tau_p") add_point(TAU_P, a, b * 1e9, path, line_number);
        else if (key == "tau_n") add_point(TAU_N, a, b * 1e9, path, line_number);
        else if (key == "residual") add_point(RESIDUAL, a, b, path, line_number);
        else begin
          if (a <= 0 || b <= 0) $fatal(1, "model: %s:%0d: overdrive and delay must be positive", path, line_number);
          add_point(DELAY, $ln(a), b * 1e9, path, line_number);
        end
      end else if (key == "trim_shift") begin
        if (fields != 3) $fatal(1, "model: %s:%0d: trim_shift takes a code and a shift", path, line_number);
        if (a != $rtoi(a) || a < 0 || a >= TRIM_CODES)
          $fatal(1, "model: %s:%0d: no trim code %s", path, line_number, first);
        add_point(SHIFT, a, b, path, line_number);
      end else begin
        $fatal(1, "model: %s:%0d: unknown parameter %s", path, line_number, key);
      end
    end
    $fclose(fd);

    if (!seen_vref || !seen_gain || !seen_offset_line || !seen_offset || !seen_noise || !seen_half)
      $fatal(1, "model: %s lacks one of vref, held_gain, held_offset, offset, noise, trim_half_shift", path);
    for (int k = 0; k < BITS; k++)
      if (!seen_weight_p[k] || !seen_weight_n[k]) $fatal(1, "model: %s lacks the weights of bit %0d", path, k);
    if (table_count[TAU_P] < 1 || table_count[TAU_N] < 1 || table_count[RESIDUAL] < 2 || table_count[DELAY] < 2)
      $fatal(1, "model: %s needs tau_p, tau_n, two residual and two delay points", path);
    if (vref <= 0 || held_gain <= 0 || noise_rms < 0)
      $fatal(1, "model: %s: vref, held_gain or noise out of range", path);
    for (int k = 0; k < table_count[TAU_P]; k++)
      if (table_y[TAU_P][k] <= 0) $fatal(1, "model: %s: tau_p must be positive", path);
    for (int k = 0; k < table_count[TAU_N]; k++)
      if (table_y[TAU_N][k] <= 0) $fatal(1, "model: %s: tau_n must be positive", path);

    // trim shift: both end codes, rising with the code, and a half step below a full one
    if (table_count[SHIFT] < 2 || table_x[SHIFT][0] != 0 || table_x[SHIFT][table_count[SHIFT]-1] != TRIM_CODES - 1)
      $fatal(1, "model: %s needs trim_shift at codes 0 and %0d", path, TRIM_CODES - 1);
    for (int k = 1; k < table_count[SHIFT]; k++)
      if (table_y[SHIFT][k] <= table_y[SHIFT][k-1]) $fatal(1, "model: %s: trim_shift does not rise with the code", path);
    if (half_shift <= 0 || half_shift >= (table_y[SHIFT][table_count[SHIFT]-1] - table_y[SHIFT][0]) / (TRIM_CODES - 1))
      $fatal(1, "model: %s: trim_half_shift is not within one mean trim step", path);
  endtask

  // piecewise linear, straight extension past the ends
  function automatic real interpolate(input int lookup, input real x);
    int k, count;
    count = table_count[lookup];
    if (count == 1) return table_y[lookup][0];
    k = 0;
    while (k < count - 2 && x > table_x[lookup][k+1]) k++;
    return table_y[lookup][k] + (table_y[lookup][k+1] - table_y[lookup][k]) * (x - table_x[lookup][k])
           / (table_x[lookup][k+1] - table_x[lookup][k]);
  endfunction

  // the clamped form, for tables that should not be extended
  function automatic real interpolate_clamped(input int lookup, input real x);
    int count;
    count = table_count[lookup];
    if (x <= table_x[lookup][0]) return table_y[lookup][0];
    if (x >= table_x[lookup][count-1]) return table_y[lookup][count-1];
    return interpolate(lookup, x);
  endfunction

  initial begin
    string path;
    int noise_flag;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: +model_params=PATH is required");
    load_parameters(path);
    seed = 1;
    void'($value$plusargs("model_seed=%d", seed));
    noise_flag = 1;
    void'($value$plusargs("model_noise=%d", noise_flag));
    noise_on = noise_flag != 0;
    comp = 1'b0;
  end

  // tracking

  // One step of dv/dt = (vin - v) / tau(v) with the input taken as a straight
  // ramp over the step, which is exact for a ramp and a fixed tau.
  function automatic real lag(input real plate, input real from, input real to, input real span,
                              input real tau);
    real slope, decay;
    slope = (to - from) / span;
    decay = $exp(-span / tau);
    return to - slope * tau + (plate - from + slope * tau) * decay;
  endfunction

  task automatic track_to_now();
    real span;
    span = $realtime - last_time;
    if (span > 0) begin
      plate_p = lag(plate_p, last_vinp, vinp, span,
                    interpolate_clamped(TAU_P, plate_p));
      plate_n = lag(plate_n, last_vinn, vinn, span,
                    interpolate_clamped(TAU_N, plate_n));
    end
    last_vinp = vinp;
    last_vinn = vinn;
    last_time = $realtime;
  endtask

  always @(posedge sample) begin
    if (!tracking_started) begin
      plate_p = vinp;
      plate_n = vinn;
      tracking_started = 1;
    end
    last_vinp = vinp;
    last_vinn = vinn;
    last_time = $realtime;
    while (sample) begin
      #(STEP);
      if (sample) track_to_now();
    end
  end

  // hold: the front end's line and its residual at balance
  always @(negedge sample) begin
    real tracked;
    if (cal_short === 1'b1) held = 0.0;
    else if (tracking_started) begin
      track_to_now();
      tracked = plate_p - plate_n;
      held = held_gain * tracked + held_offset
           + interpolate_clamped(RESIDUAL, tracked);
    end
  end

  // shorting switch
  // The plates meet at once rather than through the switch. Its time constant of
  // about 20 ns leaves far below a tenth of a trim step in the 250 ns it is closed.
  always @(posedge cal_short) begin
    plate_p = (plate_p + plate_n) / 2;
    plate_n = plate_p;
    held = 0.0;
  end

  // DAC and comparator

  // Plate difference with the bottom plates moved from the start code. The
  // drivers are not inverting, so a control at 1 puts its plates at VREF.
  function automatic real plate_difference();
    real difference;
    if (cal_short === 1'b1) return 0.0;
    difference = held;
    for (int k = 0; k < BITS; k++) begin
      difference += vref * weight_p[k] * (real'(dp[k]) - real'(START_CODE[k]));
      difference -= vref * weight_n[k] * (real'(dn[k]) - real'(START_CODE[k]));
    end
    return difference;
  endfunction

  // A regenerative latch takes time in the log of the overdrive. Below the table the
  // delay follows the line through its end points, because the two edges of the latch
  // make neighbouring points too uneven to extend, and above it the delay is held.
  function automatic real decision_delay(input real log_overdrive);
    int last;
    last = table_count[DELAY] - 1;
    if (log_overdrive >= table_x[DELAY][last]) return table_y[DELAY][last];
    if (log_overdrive > table_x[DELAY][0]) return interpolate(DELAY, log_overdrive);
    return table_y[DELAY][0] + (log_overdrive - table_x[DELAY][0])
           * (table_y[DELAY][last] - table_y[DELAY][0]) / (table_x[DELAY][last] - table_x[DELAY][0]);
  endfunction

  // offset shift of the trim, rising with the code
  function automatic real trim_shift();
    return interpolate(SHIFT, real'(trim)) + (trim_half ? half_shift : 0.0);
  endfunction

  always @(negedge comp_clk) begin
    real input_difference, overdrive, delay;
    bit decision;
    // Icarus reads $isunknown of a concatenation as unknown, so each line is tested alone.
    if ($isunknown(trim) || $isunknown(trim_half) || $isunknown(cal_short))
      $fatal(1, "model: trim or cal_short unknown at a decision");
    input_difference = plate_difference() - (offset - trim_shift());
    if (noise_on) input_difference += noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    decision = input_difference > 0;
    overdrive = input_difference < 0 ? -input_difference : input_difference;

    // An exact balance has no logarithm and is taken as 1 fV.
    if (overdrive < 1e-15) overdrive = 1e-15;
    delay = decision_delay($ln(overdrive));

    if (delay < RESOLVE_WINDOW) comp <= #(delay) decision;
  end

endmodule
