// ------------------------------------------------------------------------------
// misfit_cal_cosim.sv    Vector ports of misfit_cal for d_cosim
// ------------------------------------------------------------------------------
// A 100 ps precision lets the shim accept the few-ps step back that ngspice
// takes after a rejected time point at a clock edge, which a 1 ps one reports
// as time reversal.
`timescale 1ns/100ps

module misfit_cal_cosim (
  input  logic [3:0]  in,
  output logic [13:0] out
);

  misfit_cal cal_logic (
    .clk     (in[3]),
    .rst_n   (in[2]),
    .cmp1_n  (in[1]),
    .cmp2_n  (in[0]),
    .trim1   (out[13:9]),
    .trim2   (out[8:4]),
    .cal     (out[3]),
    .azr     (out[2]),
    .shorted (out[1]),
    .done    (out[0])
  );

endmodule
