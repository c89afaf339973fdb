// SAR logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 62.5;
  localparam real Lsb = 1.6 / 1024.0;
  localparam real CommonMode = 0.9;
  localparam int  Shown = 10;
  localparam int  AfterReset = 3;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       comp;
  logic       sample, conv, valid;
  logic [8:0] dacp, dacn;
  logic [9:0] data;
  real        vinp = CommonMode;
  real        vinn = CommonMode;

  hoysar_model converter (.*);
  sar_logic logic_core (.*);

  // Run length and seed
  int     conversions = 5000;
  integer seed = 1;

  initial begin
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("seed=%d", seed));
  end

  // Conversion clock, unknown until it starts
  initial begin
    #100 clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  // Count failed checks
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= Shown)
      $display("logic_tb: FAIL at %0.3f ns: %0s", $realtime, what);
  endtask

  // Ideal transfer of the model without parameters
  function automatic int ideal_code(input real difference);
    int code;
    code = int'($floor(difference / Lsb)) + 512;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // Pick the next input level
  // Most levels lie inside a code, at least 2% of an LSB from either threshold.
  // The rest are over-range, exactly at full scale, or inside the clip codes.
  real level;
  int  level_code;

  function automatic real inside_code(input int code);
    real fraction;
    fraction = 0.02 + 0.96 * ($unsigned($random(seed)) % 10000) / 10000.0;
    return (code - 512 + fraction) * Lsb;
  endfunction

  task automatic pick_level();
    int kind, code;
    kind = $unsigned($random(seed)) % 100;
    code = $unsigned($random(seed)) % 1024;
    if (kind < 80)
      level = inside_code(code);
    else if (kind < 90)
      level = (code[0] ? 1.0 : -1.0) * (0.8 + 0.4 * ($unsigned($random(seed)) % 10000) / 10000.0);
    else if (kind < 95)
      level = code[0] ? 0.8 : -0.8;
    else
      level = inside_code(code[0] ? 1023 : 0);
    vinp = CommonMode + 0.5 * level;
    vinn = CommonMode - 0.5 * level;
    level_code = ideal_code(level);
  endtask

  // Checks start once reset has first been asserted
  bit armed = 1'b0;

  // Expected sequence
  // Cycle 0 of the first conversion starts on the second rising edge after
  // reset is released; before it every output keeps its reset value.
  int         edges = 0;
  int         cycle_now = -1;
  int         code_now = 0;
  logic [8:0] last_p = '0;
  logic [8:0] last_n = '0;
  int         checked = 0;
  realtime    last_rise = -1.0;
  realtime    last_reset = -1.0;

  always @(negedge rst_n) begin
    edges = 0;
    cycle_now = -1;
    last_p = '0;
    last_n = '0;
    last_reset = $realtime;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) begin
      edges++;
      cycle_now = edges >= 2 ? (edges - 2) % 16 : -1;
    end
  end

  // Check one output against its expected value
  task automatic expect_bits(input string name, input logic [9:0] seen, input logic [9:0] wanted);
    if (seen !== wanted)
      fail($sformatf("%0s is %0b, expected %0b (cycle %0d, code %0d)", name, seen, wanted, cycle_now, code_now));
  endtask

  // Check every output for the present cycle
  task automatic check_outputs();
    logic [8:0] mask, want_p, want_n;
    bit want_sample, want_conv, want_valid;
    if (!armed) return;
    if (rst_n !== 1'b1 || cycle_now < 0) begin
      expect_bits("sample", sample, 0);
      expect_bits("conv", conv, 0);
      expect_bits("valid", valid, 0);
      expect_bits("dacp", dacp, 0);
      expect_bits("dacn", dacn, 0);
      if (rst_n === 1'b0) expect_bits("data", data, 0);
      return;
    end
    want_sample = cycle_now <= 3;
    want_conv = cycle_now >= 4 && cycle_now <= 13;
    want_valid = cycle_now == 14;

    // Bits raised so far: one for each decision from cycle 4 to 12
    if (cycle_now == 0) begin
      want_p = last_p;
      want_n = last_n;
    end else begin
      if (cycle_now <= 4)
        mask = '0;
      else if (cycle_now <= 13)
        mask = 9'h1ff << (13 - cycle_now);
      else
        mask = 9'h1ff;
      want_n = code_now[9:1] & mask;
      want_p = ~code_now[9:1] & mask;
    end

    expect_bits("sample", sample, want_sample);
    expect_bits("conv", conv, want_conv);
    expect_bits("valid", valid, want_valid);
    expect_bits("dacp", dacp, want_p);
    expect_bits("dacn", dacn, want_n);
    if (cycle_now == 14) expect_bits("data", data, code_now);
  endtask

  // Check twice in every cycle, after the rising edge and just before the next
  // The input for the next conversion is set in cycle 15, once valid has gone.
  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1 && cycle_now == 0) code_now = level_code;
    check_outputs();
    #(Period - 2);
    check_outputs();
    if (rst_n === 1'b1 && cycle_now == 14) begin
      checked++;
      last_p = ~code_now[9:1];
      last_n = code_now[9:1];
      if (checked % 1000 == 0)
        $display("logic_tb: %0d conversions checked, %0d failures", checked, failures);
    end
    if (rst_n === 1'b1 && cycle_now == 15) pick_level();
  end

  // Outputs change only at a rising edge or as reset is asserted
  always @(sample, conv, dacp, dacn, data, valid)
    if (armed && $realtime != last_rise && $realtime != last_reset)
      fail("an output changed away from a rising edge");

  // Count output bits that are ever unknown once reset has been applied
  int         reset_unknowns = 0;
  logic [30:0] unknown_seen = '0;

  task automatic note_unknowns();
    logic [30:0] outputs;
    outputs = {sample, conv, dacp, dacn, data, valid};
    for (int i = 0; i < 31; i++)
      if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        reset_unknowns++;
        if (reset_unknowns <= Shown)
          $display("logic_tb: UNKNOWN at %0.3f ns: output bit %0d of {sample, conv, dacp, dacn, data, valid} is %b",
                   $realtime, i, outputs[i]);
      end
  endtask

  always @(sample, conv, dacp, dacn, data, valid)
    if (armed) note_unknowns();

  always @(clk)
    if (armed) note_unknowns();

  // Hold reset for some cycles and release it in the middle of a phase
  // Checks are armed 1 ps after the first assertion, once the zero-delay logic
  // has taken its reset values.
  task automatic pulse_reset(input int cycles);
    rst_n = 1'b0;
    #0.001;
    armed = 1'b1;
    note_unknowns();
    #1;
    check_outputs();
    repeat (cycles) @(posedge clk);
    #(Period / 4);
    check_outputs();
    rst_n = 1'b1;
  endtask

  // Wait for some whole conversions
  task automatic wait_conversions(input int count);
    int target;
    target = checked + count;
    while (checked < target) @(posedge clk);
  endtask

  // Print the figures and stop
  task automatic finish_run();
    $display("logic_tb: %0d conversions checked", checked);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  // Stop a run in which conversions no longer complete
  int idle_edges = 0;

  always @(posedge clk) begin
    idle_edges = (rst_n !== 1'b1 || valid === 1'b1) ? 0 : idle_edges + 1;
    if (armed && idle_edges > 64) begin
      fail("no valid code for 64 cycles");
      finish_run();
    end
  end

  initial begin
    // Power up with every input unknown
    // comp stays unknown until the model's first decision.
    pick_level();
    #(3.3 * Period);
    $display("logic_tb: reset from power-up, then %0d conversions", conversions);
    pulse_reset(3);
    wait_conversions(conversions);

    // Assert reset in every cycle of a conversion, in either clock phase
    $display("logic_tb: reset in each cycle and phase, %0d conversions after each", AfterReset);
    for (int cycle = 0; cycle < 16; cycle++)
      for (int phase = 0; phase < 2; phase++) begin
        do begin
          @(posedge clk);
          #0.1;
        end while (cycle_now != cycle);
        if (phase) @(negedge clk);
        #(Period / 8);
        pulse_reset(1 + (cycle + phase) % 3);
        wait_conversions(AfterReset);
      end

    finish_run();
  end

endmodule
