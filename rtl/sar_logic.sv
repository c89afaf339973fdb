// SAR conversion logic

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic       conv,
  output logic [8:0] dacp,
  output logic [8:0] dacn,
  output logic [9:0] data,
  output logic       valid
);

  // Cycle plan
  localparam logic [3:0] Release     = 4'd1;
  localparam logic [3:0] TrackLast   = 4'd3;
  localparam logic [3:0] DecideFirst = 4'd4;
  localparam logic [3:0] StepLast    = 4'd12;
  localparam logic [3:0] DecideLast  = 4'd13;
  localparam logic [3:0] Done        = 4'd14;
  localparam logic [3:0] Idle        = 4'd15;

  logic       running;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [8:0] step;
  logic       releasing;
  logic       done;
  logic [8:0] dacp_held;
  logic [8:0] dacn_held;
  logic [8:0] dacp_next;
  logic [8:0] dacn_low;
  logic [8:0] dacn_low_next;
  logic [8:0] code_high;
  logic       lsb_low;
  logic       lsb_low_next;

  // Count cycles of the conversion
  assign next_cycle = cycle + 4'd1;

  // Select the capacitor that follows this cycle's decision
  // The decision made in cycle 4 moves bit 8, the one in cycle 12 moves bit 0.
  always_comb begin
    step = '0;
    if (cycle >= DecideFirst && cycle <= StepLast)
      step[StepLast - cycle] = 1'b1;
  end

  // Start after reset
  // Only this register sees the asynchronous release. Every other register
  // holds its reset value until running is set, so a release close to a
  // clock edge cannot split the counter. Cycle 0 of the first conversion
  // (sample rising) therefore starts on the second clock after release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      running <= 1'b0;
    else
      running <= 1'b1;

  // Keep the plates, or release them for tracking
  assign releasing = (next_cycle == Release);
  assign done      = (next_cycle == Done);
  assign dacp_held = releasing ? '0 : dacp;
  assign dacn_held = releasing ? '0 : dacn;

  // Put this cycle's decision on its capacitor
  // comp settles a fraction of a nanosecond before the rising edge, so it passes
  // one inverting multiplexer into each register that takes it, and the n side
  // and the last code bit are registered inverted for that. The capacitor goes
  // up on the lower side, and its bit is still low before the decision, since
  // the release clears every bit.
  for (genvar bit_index = 0; bit_index < 9; bit_index++) begin : decide
    sar_pick pick_p (
      .select   (step[bit_index]),
      .decision (comp),
      .kept     (!dacp_held[bit_index]),
      .picked_n (dacp_next[bit_index])
    );
    sar_pick pick_n (
      .select   (step[bit_index]),
      .decision (comp),
      .kept     (dacn_held[bit_index]),
      .picked_n (dacn_low_next[bit_index])
    );
  end

  // Take the last decision into the code
  sar_pick pick_lsb (
    .select   (done),
    .decision (comp),
    .kept     (data[0]),
    .picked_n (lsb_low_next)
  );

  assign dacn    = ~dacn_low;
  assign data    = {code_high, !lsb_low};

  // Sequence the phases
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= Idle;
      sample <= 1'b0;
      conv   <= 1'b0;
      valid  <= 1'b0;
    end else if (running) begin
      cycle  <= next_cycle;
      sample <= (next_cycle <= TrackLast);
      conv   <= (next_cycle >= DecideFirst && next_cycle <= DecideLast);
      valid  <= done;
    end

  // Move the DAC and register the code
  // These registers need no running enable: until running is set the cycle
  // stays Idle, which neither releases, steps nor registers, so they keep
  // their reset values. The bits of dacn raised so far are decisions 1 to 9,
  // MSB first.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dacp      <= '0;
      dacn_low  <= '1;
      code_high <= '0;
      lsb_low   <= 1'b1;
    end else begin
      dacp     <= dacp_next;
      dacn_low <= dacn_low_next;
      lsb_low  <= lsb_low_next;
      if (done)
        code_high <= dacn;
    end

endmodule

// Decision selection
// Kept as a block of its own so that synthesis maps it to one inverting
// multiplexer, the only gate between the comparator and a register.
(* keep_hierarchy *)
module sar_pick (
  input  logic select,
  input  logic decision,
  input  logic kept,
  output logic picked_n
);

  assign picked_n = !(select ? decision : kept);

endmodule
