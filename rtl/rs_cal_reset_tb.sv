// ============================================================================
// rs_cal_reset_tb.sv           outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module rs_cal_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       cmp_top = 1'bx;
  logic       cmp_bottom = 1'bx;
  logic [5:0] trim;
  logic       ready, cal, rst1, rst2, hold, force_p, force_n, tap_p, tap_n;

  rs_cal dut (.*);

  int unsigned unknowns = 0;

  // Count every output bit that is unknown, with the clock and comparator
  // unknown too, while reset is held, and then for cycles after release.
  task automatic count(input string when);
    logic [14:0] outputs;
    outputs = {trim, ready, cal, rst1, rst2, hold, force_p, force_n, tap_p, tap_n};
    for (int i = 0; i < 15; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        $display("unknown output bit %0d %s", i, when);
        unknowns++;
      end
  endtask

  // Reset comes out of an unknown power-up level, as from the supply ramp.
  initial begin
    #1 rst_n = 1'b0;
    #10 count("in reset with the clock unknown");
    clk = 1'b0;
    cmp = 1'b0;
    cmp_top = 1'b0;
    cmp_bottom = 1'b1;
    repeat (4) #156.25 clk = ~clk;
    count("in reset with the clock running");
    rst_n = 1'b1;
    repeat (200) begin
      #156.25 clk = ~clk;
      if (clk) count("after release");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
