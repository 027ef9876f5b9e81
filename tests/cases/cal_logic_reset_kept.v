// ------------------------------------------------------------------------------
// cal_logic_reset_kept.v    Reset test netlist with every output flop reset
// ------------------------------------------------------------------------------
module misfit_cal (clk, rst_n, cmp1_n, cmp2_n, trim1, trim2, cal, azr, shorted, done);
  input        clk, rst_n, cmp1_n, cmp2_n;
  output [4:0] trim1, trim2;
  output       cal, azr, shorted, done;
  wire         high, low, reset_meta, reset_sync_n;

  sky130_fd_sc_hd__conb_1   tie (.HI(high), .LO(low));

  // ---- Reset synchroniser -------------------------------------------------------
  sky130_fd_sc_hd__dfrtp_1  reset_first  (.CLK(clk), .D(high), .RESET_B(rst_n), .Q(reset_meta));
  sky130_fd_sc_hd__dfrtp_1  reset_second (.CLK(clk), .D(reset_meta), .RESET_B(rst_n), .Q(reset_sync_n));

  // ---- Outputs ------------------------------------------------------------------
  sky130_fd_sc_hd__dfrtp_1  done_flop (.CLK(clk), .D(low), .RESET_B(reset_sync_n), .Q(done));
  assign trim1   = {high, low, low, low, low};
  assign trim2   = {high, low, low, low, low};
  assign cal     = low;
  assign azr     = low;
  assign shorted = low;
endmodule
