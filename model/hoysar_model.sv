// Hoysar real-number model

`timescale 1ns / 1ps

module hoysar_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       clk,
  input  logic       sample,
  input  logic       conv,
  input  logic [8:0] dacp,
  input  logic [8:0] dacn,
  output logic       comp
);

  localparam int  Bits = 9;
  localparam int  Decisions = 10;
  localparam int  MaxComparators = 64;
  localparam int  MaxCommons = 8;
  localparam real IdealLsb = 1.6 / 1024.0;
  localparam real CommonLow = 0.9;
  localparam real CommonHigh = 1.35;
  localparam real Pi = 3.141592653589793;

  // Corner parameters, ideal until a file is read
  real reference_v = 1.2;
  real sampler_a0 = 0.0;
  real sampler_a1 = 1.0;
  real sampler_a2 = 0.0;
  real sampler_a3 = 0.0;
  real feedthrough = 0.0;
  real weight_p [Bits];
  real weight_n [Bits];
  real attenuation = 1.0;
  real top_capacitance = 1.0;
  real ktc = 0.0;
  real unit_capacitance = 0.0;
  real unit_sigma = 0.0;
  real comparator_noise = 0.0;
  real offset_low = 0.0;
  real offset_high = 0.0;
  real kick_ratio = 0.0;

  // Read and kept for the record only: the offsets were measured with the kick
  // acting, so adding it again would count it twice.
  real kick_cm = 0.0;

  // Mismatched comparators: each one's offset at each measured common mode
  int  comparator_samples = 0;
  int  comparator_commons = 0;
  real comparator_common [MaxCommons];
  real comparator_offset [MaxComparators][MaxCommons];

  // Comparator of this draw, or none for the nominal offsets
  bit  comparator_drawn = 1'b0;
  int  drawn_comparator = 0;
  real drawn_offset [MaxCommons];

  // Weights of this capacitor draw
  real drawn_p [Bits];
  real drawn_n [Bits];

  // Noise generator
  bit     noise_on = 1'b0;
  integer noise_state = 1;
  integer mismatch_state = 1;

  // Held charge, as the difference and common mode it gives the top plates
  real        held;
  real        held_input;
  real        held_common;
  logic [8:0] held_p;
  logic [8:0] held_n;

  // Decisions of the latest conversion, noise left out
  int  decision = 0;
  real margin [Decisions];

  function automatic real uniform_open(input integer value);
    return ((value & 32'h7fff_ffff) + 0.5) / 2147483648.0;
  endfunction

  // Box-Muller pairs: the sine half is kept for the next call
  bit  noise_spare_ready = 1'b0;
  real noise_spare = 0.0;

  function real gauss_noise();
    real u1, u2, radius;
    if (noise_spare_ready) begin
      noise_spare_ready = 1'b0;
      return noise_spare;
    end
    u1 = uniform_open($random(noise_state));
    u2 = uniform_open($random(noise_state));
    radius = $sqrt(-2.0 * $ln(u1));
    noise_spare = radius * $sin(2.0 * Pi * u2);
    noise_spare_ready = 1'b1;
    return radius * $cos(2.0 * Pi * u2);
  endfunction

  function automatic real gauss_mismatch();
    real u1, u2;
    u1 = uniform_open($random(mismatch_state));
    u2 = uniform_open($random(mismatch_state));
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * Pi * u2);
  endfunction

  // Held top-plate difference against the input difference
  function automatic real sampled(input real x);
    return sampler_a0 + x * (sampler_a1 + x * (sampler_a2 + x * sampler_a3));
  endfunction

  // Input difference that gives a held difference (Newton, from the linear guess)
  function automatic real input_for_held(input real target);
    real x, slope;
    x = (target - sampler_a0) / sampler_a1;
    for (int step = 0; step < 8; step++) begin
      slope = sampler_a1 + x * (2.0 * sampler_a2 + 3.0 * x * sampler_a3);
      x = x - (sampled(x) - target) / slope;
    end
    return x;
  endfunction

  // Top-plate moves of the bits raised since the sample
  logic [8:0] raised_p;
  logic [8:0] raised_n;
  real        move_p;
  real        move_n;


  // Input difference at which decision m of the latest conversion would flip
  // Valid for a DC input with noise off, where the feedthrough term is zero.
  function automatic real threshold_input(input int m);
    return input_for_held(held - margin[m] / (1.0 + kick_ratio));
  endfunction

  // Draw every unit capacitor of both arrays
  // A bit of n units moves by unit_sigma / sqrt(n), and the dummy unit and every
  // bit's change alter the whole top-plate capacitance that divides the step.
  task automatic draw_mismatch(input integer seed);
    real scale_p [Bits];
    real scale_n [Bits];
    real units_p, units_n, share;
    mismatch_state = seed;
    units_p = 0.0;
    units_n = 0.0;
    for (int i = 0; i < Bits; i++) begin
      scale_p[i] = 1.0 + unit_sigma * gauss_mismatch() / $sqrt(2.0 ** i);
      scale_n[i] = 1.0 + unit_sigma * gauss_mismatch() / $sqrt(2.0 ** i);
      units_p += (2.0 ** i) * (scale_p[i] - 1.0);
      units_n += (2.0 ** i) * (scale_n[i] - 1.0);
    end
    units_p += unit_sigma * gauss_mismatch();
    units_n += unit_sigma * gauss_mismatch();
    share = unit_capacitance / top_capacitance;
    for (int i = 0; i < Bits; i++) begin
      drawn_p[i] = weight_p[i] * scale_p[i] / (1.0 + share * units_p);
      drawn_n[i] = weight_n[i] * scale_n[i] / (1.0 + share * units_n);
    end
  endtask

  task automatic clear_mismatch();
    for (int i = 0; i < Bits; i++) begin
      drawn_p[i] = weight_p[i];
      drawn_n[i] = weight_n[i];
    end
    comparator_drawn = 1'b0;
  endtask

  // Take one of the measured mismatched comparators
  task automatic take_comparator(input int k);
    if (k < 0 || k >= comparator_samples)
      $fatal(1, "model: comparator %0d is not among the %0d measured", k, comparator_samples);
    for (int j = 0; j < MaxCommons; j++)
      drawn_offset[j] = comparator_offset[k][j];
    drawn_comparator = k;
    comparator_drawn = 1'b1;
  endtask

  // Offset of the drawn comparator at a common mode
  // Linear between the measured common modes. A decision outside them stops the
  // model rather than extrapolate from offsets that were never measured there.
  // The 1 uV allowance absorbs rounding of a decision exactly at an end.
  function automatic real offset_at(input real common);
    int j;
    if (common < comparator_common[0] - 1e-6 || common > comparator_common[comparator_commons - 1] + 1e-6)
      $fatal(1, "model: a decision at %0.4f V common mode lies outside the offset table's %0.4f V to %0.4f V",
             common, comparator_common[0], comparator_common[comparator_commons - 1]);
    j = 1;
    while (j < comparator_commons - 1 && common > comparator_common[j]) j++;
    return drawn_offset[j - 1] + (drawn_offset[j] - drawn_offset[j - 1])
           * (common - comparator_common[j - 1]) / (comparator_common[j] - comparator_common[j - 1]);
  endfunction

  // Replace the measured sampler by an ideal switch, to split its distortion
  // from the noise floor
  task automatic make_switch_ideal();
    sampler_a0 = 0.0;
    sampler_a1 = 1.0;
    sampler_a2 = 0.0;
    sampler_a3 = 0.0;
    feedthrough = 0.0;
  endtask

  task automatic set_noise(input bit on, input integer seed);
    noise_on = on;
    noise_state = seed;
    noise_spare_ready = 1'b0;
  endtask

  // Number of the digits in text from position at, or -1 if there are none
  function automatic int number_at(input string text, input int at);
    int value;
    value = -1;
    while (at < text.len() && text[at] >= 8'd48 && text[at] <= 8'd57) begin
      value = (value < 0 ? 0 : 10 * value) + (text[at] - 8'd48);
      at++;
    end
    return value;
  endfunction

  // Take apart a table entry's name, comparator_K_offset_J_v (kind 1) or
  // comparator_common_J_v (kind 2); kind 0 for any other name
  // Done by hand because $sscanf's %d reads on across underscores, as a
  // Verilog number does.
  task automatic table_entry(input string text, output int kind, output int k, output int j);
    int at;
    string rest;
    kind = 0;
    k = -1;
    j = -1;
    if (text.len() < 14 || text.substr(0, 10) != "comparator_"
        || text.substr(text.len() - 2, text.len() - 1) != "_v") return;
    rest = text.substr(11, text.len() - 3);
    if (rest.len() > 7 && rest.substr(0, 6) == "common_") begin
      j = number_at(rest, 7);
      if (j >= 0 && $sformatf("common_%0d", j) == rest) kind = 2;
      return;
    end
    k = number_at(rest, 0);
    if (k < 0) return;
    at = 0;
    while (at < rest.len() && rest[at] >= 8'd48 && rest[at] <= 8'd57) at++;
    if (rest.len() > at + 8 && rest.substr(at, at + 7) == "_offset_") begin
      j = number_at(rest, at + 8);
      if (j >= 0 && $sformatf("%0d_offset_%0d", k, j) == rest) kind = 1;
    end
  endtask

  // A count read as a real
  function automatic int whole(input string path, input reg [8*40-1:0] name, input real value);
    if (value != $rtoi(value)) $fatal(1, "model: %0s gives %0s = %f, not a whole number", path, name, value);
    return $rtoi(value);
  endfunction

  // Read the corner's parameters
  task automatic read_parameters(input string path);
    integer file, status, found, table_entries, entry, k, j;
    reg [8*40-1:0] name;
    real value;
    bit seen_common [MaxCommons];
    bit seen_offset [MaxComparators][MaxCommons];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %0s", path);
    found = 0;
    table_entries = 0;
    for (j = 0; j < MaxCommons; j++) begin
      seen_common[j] = 1'b0;
      for (k = 0; k < MaxComparators; k++) seen_offset[k][j] = 1'b0;
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%s = %f\n", name, value);
      if (status == 2) begin
        found++;
        case (name)
          "reference_v":             reference_v = value;
          "sampler_a0_v":            sampler_a0 = value;
          "sampler_a1":              sampler_a1 = value;
          "sampler_a2_per_v":        sampler_a2 = value;
          "sampler_a3_per_v2":       sampler_a3 = value;
          "feedthrough":             feedthrough = value;
          "weight_p8_v":             weight_p[8] = value;
          "weight_p7_v":             weight_p[7] = value;
          "weight_p6_v":             weight_p[6] = value;
          "weight_p5_v":             weight_p[5] = value;
          "weight_p4_v":             weight_p[4] = value;
          "weight_p3_v":             weight_p[3] = value;
          "weight_p2_v":             weight_p[2] = value;
          "weight_p1_v":             weight_p[1] = value;
          "weight_p0_v":             weight_p[0] = value;
          "weight_n8_v":             weight_n[8] = value;
          "weight_n7_v":             weight_n[7] = value;
          "weight_n6_v":             weight_n[6] = value;
          "weight_n5_v":             weight_n[5] = value;
          "weight_n4_v":             weight_n[4] = value;
          "weight_n3_v":             weight_n[3] = value;
          "weight_n2_v":             weight_n[2] = value;
          "weight_n1_v":             weight_n[1] = value;
          "weight_n0_v":             weight_n[0] = value;
          "attenuation":             attenuation = value;
          "top_capacitance_f":       top_capacitance = value;
          "ktc_v":                   ktc = value;
          "unit_capacitance_f":      unit_capacitance = value;
          "unit_sigma":              unit_sigma = value;
          "comparator_noise_v":      comparator_noise = value;
          "comparator_offset_0v9_v": offset_low = value;
          "comparator_offset_1v35_v": offset_high = value;
          "kick_cm_v":               kick_cm = value;
          "kick_ratio":              kick_ratio = value;
          "comparator_samples":      comparator_samples = whole(path, name, value);
          "comparator_commons":      comparator_commons = whole(path, name, value);
          default: begin
            found--;
            table_entry($sformatf("%0s", name), entry, k, j);
            if (entry == 1) begin
              if (k < 0 || k >= MaxComparators || j < 0 || j >= MaxCommons || seen_offset[k][j])
                $fatal(1, "model: %0s holds %0s out of range or twice", path, name);
              comparator_offset[k][j] = value;
              seen_offset[k][j] = 1'b1;
              table_entries++;
            end else if (entry == 2) begin
              if (j < 0 || j >= MaxCommons || seen_common[j])
                $fatal(1, "model: %0s holds %0s out of range or twice", path, name);
              comparator_common[j] = value;
              seen_common[j] = 1'b1;
              table_entries++;
            end
          end
        endcase
      end else if (status > 0 || !$feof(file)) begin
        $fatal(1, "model: unreadable line in %0s", path);
      end
    end
    $fclose(file);
    if (found != 36) $fatal(1, "model: %0s holds %0d of the 36 parameters", path, found);

    // Check the comparators' offset table
    if (comparator_samples < 0 || comparator_samples > MaxComparators
        || comparator_commons < 3 || comparator_commons > MaxCommons)
      $fatal(1, "model: %0s gives %0d comparators at %0d common modes", path,
             comparator_samples, comparator_commons);
    for (j = 0; j < comparator_commons; j++) begin
      if (!seen_common[j]) $fatal(1, "model: %0s has no common mode %0d", path, j);
      if (j > 0 && comparator_common[j] <= comparator_common[j - 1])
        $fatal(1, "model: the common modes in %0s do not rise", path);
      for (k = 0; k < comparator_samples; k++)
        if (!seen_offset[k][j]) $fatal(1, "model: %0s has no offset of comparator %0d at common mode %0d", path, k, j);
    end
    if (table_entries != comparator_commons * (comparator_samples + 1))
      $fatal(1, "model: %0s holds table entries beyond its %0d comparators and %0d common modes",
             path, comparator_samples, comparator_commons);
    if (top_capacitance <= 0.0 || sampler_a1 <= 0.0)
      $fatal(1, "model: %0s has no top-plate capacitance or sampler gain", path);
    clear_mismatch();
  endtask

  initial begin
    string path;
    integer seed;
    for (int i = 0; i < Bits; i++) begin
      weight_p[i] = (2.0 ** i) * IdealLsb;
      weight_n[i] = (2.0 ** i) * IdealLsb;
    end
    clear_mismatch();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if ($value$plusargs("noise_seed=%d", seed)) set_noise(1'b1, seed);
  end

  // Sample the input onto the top plates
  always @(negedge sample) begin
    held_input = vinp - vinn;
    held_common = 0.5 * (vinp + vinn);
    held = sampled(held_input);
    if (noise_on) held += ktc * gauss_noise();
    held_p = dacp;
    held_n = dacn;
    decision = 0;
  end

  // Decide at the falling clock edge
  // The comparator sees the held difference, the bits raised since the sample,
  // the input's feedthrough while the switches hold, and its own evaluation kick.
  always @(negedge clk) begin
    if (conv === 1'b1) begin
      real difference, common, threshold, noise;
      // Sum the raised bits' steps
      // Written out bit by bit and in line: Icarus runs a loop over a real
      // array, or a task call, several times slower, at every decision of
      // every draw.
      raised_p = dacp & ~held_p;
      raised_n = dacn & ~held_n;
      move_p = 0.0
        + (raised_p[8] ? drawn_p[8] : 0.0)
        + (raised_p[7] ? drawn_p[7] : 0.0)
        + (raised_p[6] ? drawn_p[6] : 0.0)
        + (raised_p[5] ? drawn_p[5] : 0.0)
        + (raised_p[4] ? drawn_p[4] : 0.0)
        + (raised_p[3] ? drawn_p[3] : 0.0)
        + (raised_p[2] ? drawn_p[2] : 0.0)
        + (raised_p[1] ? drawn_p[1] : 0.0)
        + (raised_p[0] ? drawn_p[0] : 0.0);
      move_n = 0.0
        + (raised_n[8] ? drawn_n[8] : 0.0)
        + (raised_n[7] ? drawn_n[7] : 0.0)
        + (raised_n[6] ? drawn_n[6] : 0.0)
        + (raised_n[5] ? drawn_n[5] : 0.0)
        + (raised_n[4] ? drawn_n[4] : 0.0)
        + (raised_n[3] ? drawn_n[3] : 0.0)
        + (raised_n[2] ? drawn_n[2] : 0.0)
        + (raised_n[1] ? drawn_n[1] : 0.0)
        + (raised_n[0] ? drawn_n[0] : 0.0);
      difference = held + feedthrough * ((vinp - vinn) - held_input) + move_p - move_n;
      common = held_common + 0.5 * (move_p + move_n);
      if (comparator_drawn)
        threshold = offset_at(common);
      else
        threshold = offset_low + (offset_high - offset_low) * (common - CommonLow) / (CommonHigh - CommonLow);
      noise = noise_on ? comparator_noise * gauss_noise() : 0.0;
      if (decision < Decisions)
        margin[decision] = difference * (1.0 + kick_ratio) - threshold;
      comp <= difference * (1.0 + kick_ratio) - threshold + noise > 0.0;
      decision++;
    end
  end

endmodule
