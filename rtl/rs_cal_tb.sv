// ============================================================================
// rs_cal_tb.sv                 self-checking bench of the trim search
// ============================================================================

`timescale 1ns / 1ps

module rs_cal_tb;

  localparam real PERIOD = 312.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       cmp_top = 1'b0;
  logic       cmp_bottom = 1'b1;
  logic [5:0] trim;
  logic       ready, cal, rst1, rst2, hold, force_p, force_n, tap_p, tap_n;

  rs_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Integrator and comparator model
  // --------------------------------------------------------------------------
  // Targets are in half steps. Each search keeps a bit while the trial bank
  // is below its target: the positive search reads cmp low then, the
  // negative one high. The middle comparator strobes on the falling edge,
  // half a cycle after the adder has sampled, so the model decides at that
  // edge from what the logic drives there, and the logic reads it on the
  // next rising edge.

  int unsigned target_positive;
  int unsigned target_negative;
  int unsigned failures = 0;
  int unsigned strobes_read = 0;

  always @(negedge clk) begin
    if (rst_n && !ready && cal && !force_p && !force_n) begin
      strobes_read++;
      if (!(hold && rst2 && cal && (tap_p ^ tap_n))) begin
        $display("FAIL: tap or holds released at a read strobe (t=%0t)", $time);
        failures++;
      end
      if (tap_n) cmp <= !(trim < target_positive);
      else       cmp <= (trim < target_negative);
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic search(input int unsigned positive, input int unsigned negative);
    int unsigned cycles;
    int unsigned expected_positive;
    int unsigned expected_negative;
    int unsigned releases;

    target_positive = positive;
    target_negative = negative;
    strobes_read = 0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;

    cycles = 0;
    releases = 0;
    while (!ready && cycles < 120) begin
      @(posedge clk);
      cycles++;
      if (cal && rst1 && (force_p == force_n)) begin
        $display("FAIL: int1 reset without a DAC force (t=%0t)", $time);
        failures++;
      end
      // the release period: input connected, int1 still reset, DAC at +1 unit
      if (!cal && !ready) begin
        releases++;
        if (!(rst1 && force_p && force_n)) begin
          $display("FAIL: release period without int1 reset and both forces (t=%0t)", $time);
          failures++;
        end
      end
    end

    // the trial bank sits half a step below the trial, so a five-bit search
    // ends at the nearest whole step, a tie going down, within 0 to 31
    expected_positive = positive / 2 > 31 ? 31 : positive / 2;
    expected_negative = negative / 2 > 31 ? 31 : negative / 2;
    if (!ready || cycles > 100) begin
      $display("FAIL: READY after %0d cycles", cycles);
      failures++;
    end
    if (trim != 6'(expected_positive + expected_negative)) begin
      $display("FAIL: targets %0d and %0d loaded %0d, expected %0d",
               positive, negative, trim, expected_positive + expected_negative);
      failures++;
    end
    if (releases != 1) begin
      $display("FAIL: %0d release periods, expected 1", releases);
      failures++;
    end
    if (strobes_read != 10) begin
      $display("FAIL: %0d strobes read, expected 10", strobes_read);
      failures++;
    end
    repeat (3) @(posedge clk);
    if (cal || rst1 || rst2 || hold || force_p || force_n || tap_p || tap_n) begin
      $display("FAIL: control still asserted after READY");
      failures++;
    end
  endtask

  // Full-scale codes from the negative edge for a number of reads, then
  // mid-scale, counting the periods with hold high. Two reads in a clear are
  // not counted, so eight more full-scale reads start the next clear.
  task automatic overload(input int unsigned reads, input logic top, input int unsigned expected);
    int unsigned held = 0;
    for (int i = 0; i < reads + 16; i++) begin
      @(negedge clk);
      cmp_top    = i < reads ? top : 1'b0;
      cmp_bottom = i < reads ? top : 1'b1;
      @(posedge clk);
      #1 if (hold) held++;
    end
    if (held != expected) begin
      $display("FAIL: %0d full-scale reads held the error branch %0d periods, expected %0d",
               reads, held, expected);
      failures++;
    end
  endtask

  initial begin
    // every pair of targets, odd and even, and targets past the range
    for (int p = 0; p <= 66; p++)
      for (int n = 0; n <= 66; n++)
        search(p, n);

    // overload clear in conversion, at the top and at the bottom
    overload(7, 1'b1, 0);
    overload(8, 1'b1, 2);
    overload(8, 1'b0, 2);
    overload(17, 1'b1, 2);
    overload(18, 1'b1, 4);
    overload(9, 1'b0, 2);
    $display("cases = %0d", 34 * 34 + 6);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
