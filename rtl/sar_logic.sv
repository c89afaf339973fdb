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

  // Sequence the phases and the DAC
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= Idle;
      sample <= 1'b0;
      conv   <= 1'b0;
      valid  <= 1'b0;
      dacp   <= '0;
      dacn   <= '0;
      data   <= '0;
    end else if (running) begin
      cycle  <= next_cycle;
      sample <= (next_cycle <= TrackLast);
      conv   <= (next_cycle >= DecideFirst && next_cycle <= DecideLast);
      valid  <= (next_cycle == Done);

      // Release the plates or move one capacitor
      // After each decision the capacitor goes up on the lower side.
      if (next_cycle == Release) begin
        dacp <= '0;
        dacn <= '0;
      end else if (comp)
        dacn <= dacn | step;
      else
        dacp <= dacp | step;

      // Register the code
      // The bits of dacn raised so far are decisions 1 to 9, MSB first.
      if (next_cycle == Done)
        data <= {dacn, comp};
    end

endmodule
