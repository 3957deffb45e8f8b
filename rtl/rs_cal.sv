// ============================================================================
// rs_cal.sv                    RC trim search of the integrator banks
// ============================================================================

module rs_cal #(
  parameter int unsigned PRECHARGE = 2,   // reset periods with the DAC forced
  parameter int unsigned INTEGRATE = 3,   // forced periods integrated
  parameter int unsigned OVERLOAD  = 8,   // full-scale codes in a row
  parameter int unsigned CLEAR     = 2    // periods the error branch is held
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,                 // middle comparator, sampled on clk rise
  input  logic       cmp_top,             // top comparator, high at code 7
  input  logic       cmp_bottom,          // bottom comparator, low at code 0
  output logic [5:0] trim,                // bank code in half steps
  output logic       ready,
  output logic       cal,                 // input disconnected
  output logic       rst1,                // int1 reset
  output logic       rst2,                // int2 reset
  output logic       hold,                // adder error branch at zero
  output logic       force_p,             // DAC forced to +3 units, with force_n +1
  output logic       force_n,             // DAC forced to -3 units, with force_p +1
  output logic       tap_p,               // middle comparator on +cal tap
  output logic       tap_n                // middle comparator on -cal tap
);

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  typedef enum logic [2:0] {
    PRECHARGE_PHASE = 3'd0,
    INTEGRATE_PHASE = 3'd1,
    DECIDE          = 3'd2,
    RELEASE         = 3'd3,
    RUN             = 3'd4
  } phase_t;

  phase_t     phase,         phase_next;
  logic       negative,      negative_next;   // second search, -3 units
  logic [2:0] bit_index,     bit_index_next;
  logic [1:0] period,        period_next;
  logic [4:0] code,          code_next;
  logic [4:0] code_positive, code_positive_next;
  logic [5:0] trim_next;

  // --------------------------------------------------------------------------
  // Search
  // --------------------------------------------------------------------------

  logic [4:0] trial;
  logic       keep;
  logic [4:0] result;

  // The positive search drives v1 negative, so a trial with too little
  // capacitance reads below the -cal tap and keeps its bit; the negative
  // search mirrors it.
  assign trial  = code | (5'd1 << bit_index);
  assign keep   = negative ? cmp : ~cmp;
  assign result = keep ? trial : code;

  always_comb begin
    phase_next         = phase;
    negative_next      = negative;
    bit_index_next     = bit_index;
    period_next        = period;
    code_next          = code;
    code_positive_next = code_positive;
    unique case (phase)
      PRECHARGE_PHASE: begin
        period_next = period + 2'd1;
        if (period == 2'(PRECHARGE - 1)) begin
          phase_next  = INTEGRATE_PHASE;
          period_next = 2'd0;
        end
      end

      INTEGRATE_PHASE: begin
        period_next = period + 2'd1;
        if (period == 2'(INTEGRATE - 1)) begin
          phase_next  = DECIDE;
          period_next = 2'd0;
        end
      end

      DECIDE: begin
        phase_next = PRECHARGE_PHASE;
        if (bit_index != 3'd0) begin
          code_next      = result;
          bit_index_next = bit_index - 3'd1;
        end else if (!negative) begin
          code_positive_next = result;
          code_next          = 5'd0;
          negative_next      = 1'b1;
          bit_index_next     = 3'd4;
        end else begin
          code_next  = result;
          phase_next = RELEASE;
        end
      end

      RELEASE: phase_next = RUN;

      default: phase_next = RUN;
    endcase
  end

  // --------------------------------------------------------------------------
  // Overload
  // --------------------------------------------------------------------------

  // A long run of full-scale codes means the adder has left the quantizer's
  // range, and the error branch would feed that excess back as quantization
  // error and hold the loop in a limit cycle. Holding the branch at zero for
  // CLEAR periods resets CF and lets the second-order loop recover.
  logic       full_scale;
  logic [3:0] run_length,    run_length_next;
  logic [1:0] clearing,      clearing_next;

  assign full_scale = cmp_top || !cmp_bottom;

  always_comb begin
    run_length_next = 4'd0;
    clearing_next   = clearing == 2'd0 ? 2'd0 : clearing - 2'd1;
    if (phase == RUN && clearing == 2'd0 && full_scale) begin
      run_length_next = run_length + 4'd1;
      if (run_length == 4'(OVERLOAD - 1)) begin
        run_length_next = 4'd0;
        clearing_next   = 2'(CLEAR);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // Outputs are registered from the next state, so the switches never see a
  // decode glitch. The tap select and the holds stay asserted through
  // DECIDE, whose strobe still compares against the calibration tap.
  //
  // In the release period both forces hold the DAC at +1 unit. Left to the
  // quantizer, it would follow the last decision, int1 near the end of its
  // trial (about +5 units), and the slow lines would carry that current into
  // the first conversion periods.
  logic searching;
  logic forcing;
  logic releasing;
  logic loaded;

  assign searching = phase_next == PRECHARGE_PHASE || phase_next == INTEGRATE_PHASE
                  || phase_next == DECIDE;
  assign forcing   = phase_next == PRECHARGE_PHASE || phase_next == INTEGRATE_PHASE;
  assign releasing = phase_next == RELEASE;
  assign loaded    = phase_next == RELEASE || phase_next == RUN;

  // Each trial runs with the bank half a step below the trial code, so a bit
  // is kept while the trial is less than half a step above the target and
  // the search rounds instead of truncating at every corner. The six-bit sum
  // of both codes is their mean in half steps, so it is loaded without a
  // second rounding.
  always_comb begin
    if (loaded)
      trim_next = {1'b0, code_positive_next} + {1'b0, code_next};
    else if (phase_next == PRECHARGE_PHASE)
      trim_next = {code_next | (5'd1 << bit_index_next), 1'b0} - 6'd1;
    else
      trim_next = trim;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= PRECHARGE_PHASE;
      negative      <= 1'b0;
      bit_index     <= 3'd4;
      period        <= 2'd0;
      code          <= 5'd0;
      code_positive <= 5'd0;
      run_length    <= 4'd0;
      clearing      <= 2'd0;
      trim          <= 6'd31;           // first trial, 16 less half a step
      ready         <= 1'b0;
      cal           <= 1'b1;
      rst1          <= 1'b1;
      rst2          <= 1'b1;
      hold          <= 1'b1;
      force_p       <= 1'b1;
      force_n       <= 1'b0;
      tap_p         <= 1'b0;
      tap_n         <= 1'b1;
    end else begin
      phase         <= phase_next;
      negative      <= negative_next;
      bit_index     <= bit_index_next;
      period        <= period_next;
      code          <= code_next;
      code_positive <= code_positive_next;
      run_length    <= run_length_next;
      clearing      <= clearing_next;
      trim          <= trim_next;
      ready         <= phase_next == RUN;
      cal           <= searching;
      rst1          <= phase_next == PRECHARGE_PHASE || phase_next == RELEASE;
      rst2          <= phase_next != RUN;
      hold          <= phase_next != RUN || clearing_next != 2'd0;
      force_p       <= (forcing && !negative_next) || releasing;
      force_n       <= (forcing && negative_next) || releasing;
      tap_p         <= searching && negative_next;
      tap_n         <= searching && !negative_next;
    end
  end

endmodule
