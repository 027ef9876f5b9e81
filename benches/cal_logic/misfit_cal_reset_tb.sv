// ------------------------------------------------------------------------------
// misfit_cal_reset_tb.sv    Reset test of the synthesised misfit_cal netlist
// ------------------------------------------------------------------------------
`timescale 1ns/100ps

module misfit_cal_reset_tb;

  // ---- Bench settings -----------------------------------------------------------
  localparam real PERIOD      = 200.0;
  localparam int  RESET_EDGES = 2 * 8;
  localparam int  RUN_EDGES   = 2 * 300;

  // ---- Device -------------------------------------------------------------------
  // The device is the gate-level netlist on the kit's cell models. rst_n is low from
  // time zero and the comparator inputs are unknown until just before release, so a
  // flop that the reset misses keeps the unknown level that its cell model starts in.
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp1_n, cmp2_n;
  logic       inputs_known = 1'b0;
  logic [4:0] trim1, trim2;
  logic       cal, azr, shorted, done;

  misfit_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Op-amp 1 reads risen and op-amp 2 fallen at every decision, and both readouts
  // give 1 while shorted is low.
  assign cmp1_n = inputs_known ? shorted !== 1'b1 : 1'bx;
  assign cmp2_n = inputs_known ? 1'b1 : 1'bx;

  // ---- Unknown output bits at every edge ----------------------------------------
  int          edges = 0;
  int          unknown_outputs = 0;
  int          unknown_edges [0:13];
  int          first_edge [0:13];
  logic [13:0] outputs;

  assign outputs = {trim1, trim2, cal, azr, shorted, done};

  function automatic string output_name(input int i);
    if      (i == 0) output_name = "done";
    else if (i == 1) output_name = "shorted";
    else if (i == 2) output_name = "azr";
    else if (i == 3) output_name = "cal";
    else if (i < 9)  output_name = $sformatf("trim2[%0d]", i - 4);
    else             output_name = $sformatf("trim1[%0d]", i - 9);
  endfunction

  // The first edge comes half a period after time zero, long after the reset has
  // passed through the synchroniser's cells, so every edge counts.
  always @(posedge clk or negedge clk) begin
    edges++;
    for (int i = 0; i < 14; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        if (unknown_edges[i] == 0) first_edge[i] = edges;
        unknown_edges[i]++;
      end
  end

  // ---- Sequence -----------------------------------------------------------------
  initial begin
    for (int i = 0; i < 14; i++) unknown_edges[i] = 0;
    repeat (RESET_EDGES) @(clk);

    @(posedge clk);
    #30 inputs_known = 1'b1;
    #40 rst_n = 1'b1;

    repeat (RUN_EDGES) @(clk);
    for (int i = 13; i >= 0; i--)
      if (unknown_edges[i] > 0)
        $display("FAIL reset_test %s unknown at %0d edges from edge %0d", output_name(i),
                 unknown_edges[i], first_edge[i]);
    if (done !== 1'b1) $display("note: done still low at the end of the reset test");
    $display("summary edges = %0d unknown_outputs = %0d", edges, unknown_outputs);
    $finish(0);
  end

endmodule
