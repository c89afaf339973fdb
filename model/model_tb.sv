// Hoysar model testbench

`timescale 1ns / 1ps

module model_tb;

  localparam real Period = 62.5;
  localparam real Rate = 1.0e6;
  localparam real CommonMode = 0.9;
  localparam int  Cycles = 57;
  localparam int  Pattern = 128;
  localparam int  Decisions = 10;
  localparam real GainLevel = 0.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp;
  logic       sample, conv, valid;
  logic [8:0] dacp, dacn;
  logic [9:0] data;
  real        vinp = CommonMode;
  real        vinn = CommonMode;

  hoysar_model converter (.*);
  sar_logic logic_core (.*);

  // Conversion clock
  always #(Period / 2) clk = ~clk;

  // Input difference, as a tone or a level
  bit  tone = 1'b0;
  real amplitude = 0.0;

  task automatic set_level(input real difference);
    tone = 1'b0;
    vinp = CommonMode + 0.5 * difference;
    vinn = CommonMode - 0.5 * difference;
  endtask

  // Present the tone 1 ps ahead of the clock edges that read it
  // The model reads the input at the rising edge on which sample falls, and
  // its feedthrough at each falling edge while conv is high.
  initial forever begin
    real difference;
    #(Period / 2 - 0.001);
    if (tone && (clk ? conv : sample)) begin
      difference = amplitude * $sin(2.0 * 3.141592653589793 * Cycles * Rate / Pattern * ($realtime + 0.001) * 1.0e-9);
      vinp = CommonMode + 0.5 * difference;
      vinn = CommonMode - 0.5 * difference;
    end
    #0.001;
  end

  // Wait for the code of the next whole conversion
  // A conversion whose sample was taken before the call is skipped.
  task automatic next_code(output int code);
    @(negedge sample);
    @(posedge valid);
    #1 code = data;
  endtask

  // Transition level k, with noise off
  // The decision that separates codes k-1 and k belongs to the lowest set bit
  // of k. Converting once near the level follows the same path to that
  // decision, and its margin gives the exact input at which it flips. Where
  // the path differs (a level far from its guess), a bisection finds it.
  // +bisect finds every level by bisection, to check the margin method.
  int bisections = 0;
  bit bisect_all = 1'b0;

  task automatic transition(input int k, input real guess, input real lsb, output real found);
    int code, low_bit, decision;
    real low, high;
    low_bit = 0;
    while (((k >> low_bit) & 1) == 0) low_bit++;
    decision = Decisions - 1 - low_bit;
    set_level(guess);
    next_code(code);
    if (!bisect_all && (code >> (low_bit + 1)) == (k >> (low_bit + 1))) begin
      found = converter.threshold_input(decision);
    end else begin
      bisections++;
      low = guess - 16.0 * lsb;
      high = guess + 16.0 * lsb;
      for (int step = 0; step < 30; step++) begin
        set_level(0.5 * (low + high));
        next_code(code);
        if (code >= k) high = 0.5 * (low + high);
        else low = 0.5 * (low + high);
      end
      found = 0.5 * (low + high);
    end
  endtask

  initial begin
    string params, codes_path, transitions_path, inputs_path, outputs_path, ideal_path, comparators_path, msb_path;
    integer codes_file, transitions_file, inputs_file, outputs_file, ideal_file, comparators_file, msb_file, status;
    int draws, samples, code, count;
    real lsb, found, previous, value;

    if (!$value$plusargs("draws=%d", draws)) draws = 100;
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if ($test$plusargs("bisect")) bisect_all = 1'b1;

    // Release the logic
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    // Convert DC levels, noise off and no mismatch
    if ($value$plusargs("inputs=%s", inputs_path)) begin
      if (!$value$plusargs("outputs=%s", outputs_path)) $fatal(1, "model_tb: +inputs needs +outputs");
      inputs_file = $fopen(inputs_path, "r");
      outputs_file = $fopen(outputs_path, "w");
      if (inputs_file == 0 || outputs_file == 0) $fatal(1, "model_tb: cannot open %0s or %0s", inputs_path, outputs_path);
      count = 0;
      next_code(code);
      while (!$feof(inputs_file)) begin
        status = $fscanf(inputs_file, "%f\n", value);
        if (status != 1) $fatal(1, "model_tb: unreadable input level in %0s", inputs_path);
        set_level(value);
        next_code(code);
        $fdisplay(outputs_file, "%.9e %0d", value, code);
        count++;
      end
      $fclose(outputs_file);
      $display("model_tb: converted %0d levels", count);
      $finish;
    end

    // Codes at +/-0.4 V and the levels about mid-scale, noise off and no mismatch
    if ($value$plusargs("msb=%s", msb_path)) begin
      msb_file = $fopen(msb_path, "w");
      if (msb_file == 0) $fatal(1, "model_tb: cannot open %0s", msb_path);
      lsb = 0.0;
      for (int i = 0; i < 9; i++)
        lsb += (converter.weight_p[i] + converter.weight_n[i]) / 2.0 / 511.0;
      next_code(code);
      for (int side = -1; side <= 1; side += 2) begin
        set_level(side * GainLevel);
        next_code(code);
        $fdisplay(msb_file, "gain %.9e %0d", side * GainLevel, code);
      end
      transition(512, 0.0, lsb, found);
      $fdisplay(msb_file, "transition 512 %.9e", found);
      value = found;
      transition(511, value - lsb, lsb, found);
      $fdisplay(msb_file, "transition 511 %.9e", found);
      transition(513, value + lsb, lsb, found);
      $fdisplay(msb_file, "transition 513 %.9e", found);
      $fclose(msb_file);
      $display("model_tb: levels about mid-scale written");
      $finish;
    end

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes file");
    if (!$value$plusargs("transitions=%s", transitions_path)) $fatal(1, "model_tb: no +transitions file");
    if (!$value$plusargs("comparators=%s", comparators_path)) $fatal(1, "model_tb: no +comparators file");
    if (converter.comparator_samples < 1) $fatal(1, "model_tb: the parameters hold no mismatched comparator to draw");
    codes_file = $fopen(codes_path, "w");
    transitions_file = $fopen(transitions_path, "w");
    comparators_file = $fopen(comparators_path, "w");
    if (codes_file == 0 || transitions_file == 0 || comparators_file == 0)
      $fatal(1, "model_tb: cannot open the output files");

    // Step the input near full scale, so the first levels are found from the bottom
    // -0.5 dBFS of 1.6 Vppd
    amplitude = 0.8 * 10.0 ** (-0.5 / 20.0);
    lsb = 0.0;
    for (int i = 0; i < 9; i++)
      lsb += (converter.weight_p[i] + converter.weight_n[i]) / 2.0 / 511.0;

    // Give each draw its capacitors and one of the measured comparators
    for (int draw = 0; draw < draws; draw++) begin
      converter.draw_mismatch(1000 + draw);
      converter.take_comparator(draw % converter.comparator_samples);
      $fdisplay(comparators_file, "%0d %0d", draw, converter.drawn_comparator);

      // Record the tone with kT/C and comparator noise
      converter.set_noise(1'b1, 5000 + draw);
      tone = 1'b1;
      next_code(code);
      for (int n = 0; n < samples; n++) begin
        next_code(code);
        $fdisplay(codes_file, "%0d %0d %0d", draw, n, code);
      end

      // Find every transition level with noise off
      converter.set_noise(1'b0, 1);
      previous = -511.0 * lsb;
      for (int k = 1; k < 1024; k++) begin
        transition(k, (k == 1) ? previous : previous + lsb, lsb, found);
        $fdisplay(transitions_file, "%0d %0d %.9e", draw, k, found);
        previous = found;
      end
      $display("model_tb: draw %0d of %0d done at %0t", draw + 1, draws, $realtime);
    end

    // Record draw 0 again through an ideal switch, with the same noise
    if ($value$plusargs("ideal_codes=%s", ideal_path)) begin
      ideal_file = $fopen(ideal_path, "w");
      if (ideal_file == 0) $fatal(1, "model_tb: cannot open %0s", ideal_path);
      converter.make_switch_ideal();
      converter.draw_mismatch(1000);
      converter.take_comparator(0);
      converter.set_noise(1'b1, 5000);
      tone = 1'b1;
      next_code(code);
      for (int n = 0; n < samples; n++) begin
        next_code(code);
        $fdisplay(ideal_file, "0 %0d %0d", n, code);
      end
      $fclose(ideal_file);
      $display("model_tb: draw 0 recorded again through an ideal switch");
    end

    $fclose(codes_file);
    $fclose(transitions_file);
    $fclose(comparators_file);
    $display("model_tb: %0d draws, %0d samples each, %0d transition levels by bisection", draws, samples, bisections);
    $finish;
  end

endmodule
