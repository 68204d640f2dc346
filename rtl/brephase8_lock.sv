// Lock logic that searches the DAC code bit by bit and then tracks it one step per clock.

module brephase8_lock (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       fast,   // line too fast, already retimed in the PD
  output logic [5:0] code,
  output logic       locked
);

  localparam logic [5:0] CodeStart  = 6'd32;
  localparam logic [5:0] CodeMax    = 6'd63;
  localparam logic [5:0] TrialFirst = 6'b100000;

  logic       enabled;
  logic [5:0] trial;   // one-hot bit under test, zero while tracking

  // fast enters the next-state logic without a synchroniser. The PD retimes it
  // on r0n, so it changes at most once a reference cycle and never near the
  // detector's own decision, and a second stage would cost one clock per search step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enabled <= 1'b0;
      trial   <= TrialFirst;
      code    <= CodeStart;
      locked  <= 1'b0;
    end else begin
      enabled <= en;

      if (!en || !enabled) begin
        trial  <= TrialFirst;
        code   <= CodeStart;
        locked <= 1'b0;

      // SEARCH
      end else if (trial != 6'd0) begin
        code  <= (fast ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;

      // TRACKING
      end else begin
        locked <= 1'b1;
        if (fast && code != 6'd0)
          code <= code - 6'd1;
        else if (!fast && code != CodeMax)
          code <= code + 6'd1;
      end
    end
  end

endmodule
