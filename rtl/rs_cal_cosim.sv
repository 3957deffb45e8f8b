// ============================================================================
// rs_cal_cosim.sv              d_cosim wrapper of the calibration logic
// ============================================================================

// The simulator's shim reorders separate ports, so the logic sees one input
// vector and one output vector, each bit in a fixed place.
module rs_cal_cosim (
  input  logic [4:0]  din,                // clk, rst_n, cmp, cmp_top, cmp_bottom
  output logic [14:0] dout                // trim[5:0], ready, cal, rst1, rst2,
                                          // hold, force_p, force_n, tap_p, tap_n
);

  rs_cal u_cal (
    .clk        (din[4]),
    .rst_n      (din[3]),
    .cmp        (din[2]),
    .cmp_top    (din[1]),
    .cmp_bottom (din[0]),
    .trim       (dout[14:9]),
    .ready      (dout[8]),
    .cal        (dout[7]),
    .rst1       (dout[6]),
    .rst2       (dout[5]),
    .hold       (dout[4]),
    .force_p    (dout[3]),
    .force_n    (dout[2]),
    .tap_p      (dout[1]),
    .tap_n      (dout[0])
  );

endmodule
