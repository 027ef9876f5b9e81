// ------------------------------------------------------------------------------
// misfit_cal_tb.sv    Self-checking bench of misfit_cal against a search model
// ------------------------------------------------------------------------------
`timescale 1ns/100ps

module misfit_cal_tb;

  // ---- Bench settings -----------------------------------------------------------
  localparam real PERIOD          = 200.0;
  localparam int  SEARCHES        = 400;
  localparam int  MID_RESETS      = 100;
  localparam int  UNKNOWN_REPEATS = 4;
  localparam real OFFSET_SPAN_MV  = 25.0;
  localparam real LSB_LOW_MV      = 1.07;
  localparam real LSB_HIGH_MV     = 1.30;
  localparam int  DONE_LIMIT      = 256;
  localparam int  CASE_CYCLES     = 300;

  // The open-loop output leaves its balance point at a rate proportional to the net
  // offset, and the readout flips once it has moved far enough. 0.2 mV takes the 20
  // cycles that the decision counts, the design's bound on the decision error.
  localparam real RAMP_MV_CYCLES  = 4.0;

  // ---- Sequence -----------------------------------------------------------------
  // Cycles counted from the edge that raises cal. The design holds azr for 40 cycles
  // ahead of the first bit so that the bias settles after power-up, and lowers cal at
  // the start of the final azr interval so that the clocks resample every capacitor
  // before done.
  localparam int  CAL_START_LIMIT = 3;
  localparam int  HOLD_CYCLES     = 40;
  localparam int  BIT_CYCLES      = 32;
  localparam int  AZR_CYCLES      = 8;
  localparam int  SHORT_FIRST     = 9;
  localparam int  SHORT_LAST      = 30;
  localparam int  FINISH_FIRST    = HOLD_CYCLES + 5 * BIT_CYCLES;
  localparam int  DONE_CYCLE      = FINISH_FIRST + 9;
  localparam int  SYNC_LAG        = 3;

  // The decision edge starts cycle 31 of the bit and takes the second synchroniser
  // flop, which holds the comparator level at the end of cycle 28. A flip inside
  // cycle 28 decides the bit, and one inside cycle 29 or 30 comes too late.
  localparam int  COUNTED_LAST    = 28;

  // ---- Device and comparators ---------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp1_n, cmp2_n;
  logic [4:0] trim1, trim2;
  logic       cal, azr, shorted, done;

  misfit_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  real    offset1_mv, offset2_mv, lsb_mv;
  int     shorted_cycles;
  logic   unknown1, unknown2;

  // Directed flip of one readout inside one bit
  int     flip_which, flip_bit, flip_cycle;
  real    flip_delay;
  logic   flip_from, flip_to, flip_decides;
  logic   flip_window, flipped;

  // A trim bit that is unknown is taken as 0 by the DAC, as silicon would resolve it.
  function automatic int code_of(input logic [4:0] trim);
    code_of = 0;
    for (int i = 0; i < 5; i++)
      if (trim[i] === 1'b1) code_of += 1 << i;
  endfunction

  function automatic real net_mv(input real offset, input logic [4:0] trim);
    net_mv = offset + (code_of(trim) - 16) * lsb_mv;
  endfunction

  // A set trim bit sinks current from outr, so the output rises with the code. The
  // readout follows the output without inversion, and the NAND and two inverters give
  // cmp_n low for a risen output and high whenever shorted is low. Until the ramp has
  // reached the threshold the readout is taken to show the wrong rail.
  function automatic logic readout(input real offset, input logic [4:0] trim,
                                   input logic gate, input int cycles);
    real  net;
    logic rose, resolved;

    net      = net_mv(offset, trim);
    rose     = net > 0.0;
    resolved = (cycles + 1) * (net < 0.0 ? -net : net) >= RAMP_MV_CYCLES;
    if (gate !== 1'b1) readout = 1'b1;
    else               readout = resolved ? !rose : rose;
  endfunction

  always @(posedge clk)
    shorted_cycles <= shorted === 1'b1 ? shorted_cycles + 1 : 0;

  function automatic logic directed(input logic gate);
    if (gate !== 1'b1) directed = 1'b1;
    else               directed = flipped ? flip_to : flip_from;
  endfunction

  always @(shorted, trim1, trim2, shorted_cycles, offset1_mv, offset2_mv, lsb_mv,
           unknown1, unknown2, flip_which, flip_window, flipped, flip_from, flip_to) begin
    if (unknown1)                            cmp1_n = 1'bx;
    else if (flip_window && flip_which == 1) cmp1_n = directed(shorted);
    else                                     cmp1_n = readout(offset1_mv, trim1, shorted, shorted_cycles);
    if (unknown2)                            cmp2_n = 1'bx;
    else if (flip_window && flip_which == 2) cmp2_n = directed(shorted);
    else                                     cmp2_n = readout(offset2_mv, trim2, shorted, shorted_cycles);
  end

  // ---- Failure record -----------------------------------------------------------
  // A check counts once in each case, at its first miss.
  typedef enum int {
    RESET_VALUES, OVERLAP, UNKNOWN, CAL_START, SEQUENCE, TRIM, CAL_DONE, DONE_TIME,
    FINAL_CODE, CHECK_COUNT
  } check_t;

  string      case_name;
  int         cases, failures;
  bit         checking;
  logic [CHECK_COUNT-1:0] failed;

  function automatic string check_name(input check_t check);
    case (check)
      RESET_VALUES: check_name = "reset_values";
      OVERLAP:      check_name = "overlap";
      UNKNOWN:      check_name = "unknown";
      CAL_START:    check_name = "cal_start";
      SEQUENCE:     check_name = "sequence";
      TRIM:         check_name = "trim";
      CAL_DONE:     check_name = "cal_done";
      DONE_TIME:    check_name = "done_time";
      default:      check_name = "final_code";
    endcase
  endfunction

  task automatic fail(input check_t check, input string detail);
    if (!failed[check]) begin
      failed[check] = 1'b1;
      failures++;
      $display("FAIL %s %s %s", case_name, check_name(check), detail);
    end
  endtask

  // ---- Search model -------------------------------------------------------------
  int          cycle, cal_edge, cal_fall, done_rise;
  logic [4:0]  expect1, expect2;
  logic        history1 [0:1023];
  logic        history2 [0:1023];
  int          unknown_which, unknown_bit;

  function automatic int trial_cycle(input int bit_index);
    trial_cycle = HOLD_CYCLES + (4 - bit_index) * BIT_CYCLES;
  endfunction

  function automatic int decision_cycle(input int bit_index);
    decision_cycle = trial_cycle(bit_index) + BIT_CYCLES - 1;
  endfunction

  // {cal, azr, shorted, done} during cycle k after the edge that raised cal
  function automatic logic [3:0] schedule(input int k);
    int j;

    if (k < HOLD_CYCLES) begin
      schedule = 4'b1100;
    end else if (k < FINISH_FIRST) begin
      j = (k - HOLD_CYCLES) % BIT_CYCLES;
      schedule = {1'b1, j < AZR_CYCLES, j >= SHORT_FIRST && j <= SHORT_LAST, 1'b0};
    end else if (k < DONE_CYCLE) begin
      schedule = {1'b0, k - FINISH_FIRST < AZR_CYCLES, 2'b00};
    end else begin
      schedule = 4'b0001;
    end
  endfunction

  function automatic int ideal_code(input real offset);
    real code;

    code = $floor(16.0 - offset / lsb_mv + 0.5);
    if (code < 0.0)  code = 0.0;
    if (code > 31.0) code = 31.0;
    ideal_code = int'(code);
  endfunction

  task automatic clear_model;
    cycle       = 0;
    cal_edge    = -1;
    cal_fall    = -1;
    done_rise   = -1;
    expect1     = 5'b10000;
    expect2     = 5'b10000;
    unknown1    = 1'b0;
    unknown2    = 1'b0;
    flip_window = 1'b0;
    flipped     = 1'b0;
  endtask

  always @(negedge rst_n) clear_model();

  // Cycle count, the unknown comparator level over one bit, and the directed flip
  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      cycle = 0;
    end else begin
      cycle = cycle + 1;
      if (cal_edge >= 0 && unknown_bit >= 0) begin
        unknown1 <= unknown_which == 1 && cycle - cal_edge >= trial_cycle(unknown_bit)
                                       && cycle - cal_edge <  decision_cycle(unknown_bit);
        unknown2 <= unknown_which == 2 && cycle - cal_edge >= trial_cycle(unknown_bit)
                                       && cycle - cal_edge <  decision_cycle(unknown_bit);
      end
      if (cal_edge >= 0 && flip_bit >= 0) begin
        flip_window <= cycle - cal_edge >= trial_cycle(flip_bit)
                    && cycle - cal_edge <  decision_cycle(flip_bit);
        if (cycle - cal_edge == trial_cycle(flip_bit) + flip_cycle)
          flipped <= #(flip_delay) 1'b1;
      end
    end
  end

  // ---- Checks in reset ----------------------------------------------------------
  task automatic check_reset_values(input string when);
    if (trim1 !== 5'b10000 || trim2 !== 5'b10000
        || cal !== 1'b0 || azr !== 1'b0 || shorted !== 1'b0 || done !== 1'b0)
      fail(RESET_VALUES, $sformatf("%s trim1 %b trim2 %b cal %b azr %b shorted %b done %b",
                                   when, trim1, trim2, cal, azr, shorted, done));
  endtask

  // ---- Checks each cycle --------------------------------------------------------
  // Sampled mid-cycle, where every output and cmp_n are steady.
  always @(negedge clk) begin : cycle_checks
    logic [3:0] wanted;
    logic [3:0] seen;
    int         k;

    if (checking && rst_n !== 1'b1) begin
      check_reset_values("in reset");
    end else if (checking && cycle > 0) begin
      history1[cycle] = cmp1_n;
      history2[cycle] = cmp2_n;
      seen = {cal, azr, shorted, done};

      if (azr === 1'b1 && shorted === 1'b1)
        fail(OVERLAP, $sformatf("azr and shorted both high at cycle %0d", cycle));

      // unknown outputs
      if ($isunknown(seen))
        fail(UNKNOWN, $sformatf("cal azr shorted done %b at cycle %0d", seen, cycle));
      for (int i = 0; i < 5; i++) begin
        if ($isunknown(trim1[i]) && !(unknown_which == 1 && i == unknown_bit && cal_edge >= 0
                                      && cycle - cal_edge >= decision_cycle(i)))
          fail(UNKNOWN, $sformatf("trim1 bit %0d at cycle %0d", i, cycle));
        if ($isunknown(trim2[i]) && !(unknown_which == 2 && i == unknown_bit && cal_edge >= 0
                                      && cycle - cal_edge >= decision_cycle(i)))
          fail(UNKNOWN, $sformatf("trim2 bit %0d at cycle %0d", i, cycle));
      end

      // start of calibration
      if (cal_edge < 0) begin
        if (cal === 1'b1) begin
          cal_edge = cycle;
          if (cycle > CAL_START_LIMIT)
            fail(CAL_START, $sformatf("cal rose %0d cycles after release", cycle));
        end else begin
          if (cycle == CAL_START_LIMIT)
            fail(CAL_START, $sformatf("cal still low %0d cycles after release", cycle));
          if (seen !== 4'b0000 || trim1 !== 5'b10000 || trim2 !== 5'b10000)
            fail(SEQUENCE, $sformatf("outputs left reset values before cal at cycle %0d", cycle));
        end
      end

      // sequence and trim against the model
      if (cal_edge >= 0) begin
        k = cycle - cal_edge;
        wanted = schedule(k);
        if (seen !== wanted)
          fail(SEQUENCE, $sformatf("cal azr shorted done %b against %b at cycle %0d of the search",
                                   seen, wanted, k));

        for (int b = 4; b >= 0; b--) begin
          if (k == trial_cycle(b)) begin
            expect1[b] = 1'b1;
            expect2[b] = 1'b1;
          end
          if (k == decision_cycle(b)) begin
            expect1[b] = history1[cycle - SYNC_LAG];
            expect2[b] = history2[cycle - SYNC_LAG];
            if (b == flip_bit && flip_which == 1) expect1[b] = flip_decides ? flip_to : flip_from;
            if (b == flip_bit && flip_which == 2) expect2[b] = flip_decides ? flip_to : flip_from;
          end
        end
        if (trim1 !== expect1 || trim2 !== expect2)
          fail(TRIM, $sformatf("trim1 %b trim2 %b against %b %b at cycle %0d of the search",
                               trim1, trim2, expect1, expect2, k));
      end

      // end of calibration
      if (cal === 1'b0 && cal_edge >= 0 && cal_fall < 0) cal_fall = cycle;
      if (done === 1'b1 && done_rise < 0) begin
        done_rise = cycle;
        if (cal_fall < 0 || done_rise - cal_fall != DONE_CYCLE - FINISH_FIRST)
          fail(CAL_DONE, $sformatf("cal fell at cycle %0d and done rose at cycle %0d",
                                   cal_fall, done_rise));
      end
      if (done_rise < 0 && cycle == DONE_LIMIT)
        fail(DONE_TIME, $sformatf("done still low %0d cycles after release", cycle));
    end
  end

  // ---- Case driver --------------------------------------------------------------
  integer seed = 20261225;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  task automatic assert_reset(input string when);
    #(uniform(5.0, 190.0));
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    check_reset_values(when);
    repeat (2 + $unsigned($random(seed)) % 3) @(posedge clk);
  endtask

  // Release lands away from the rising edge, as the reset synchroniser expects.
  task automatic release_reset;
    @(posedge clk);
    #(uniform(20.0, 180.0));
    rst_n = 1'b1;
  endtask

  task automatic finish_search(input logic check1, input logic check2);
    int code1, code2;

    while (done !== 1'b1 && cycle < CASE_CYCLES) @(negedge clk);
    repeat (4) @(negedge clk);

    code1 = code_of(trim1);
    code2 = code_of(trim2);
    if (check1 && ($isunknown(trim1) || code1 - ideal_code(offset1_mv) > 1
                   || ideal_code(offset1_mv) - code1 > 1))
      fail(FINAL_CODE, $sformatf("trim1 %b against ideal %0d for %.3f mV at an LSB of %.3f mV",
                                 trim1, ideal_code(offset1_mv), offset1_mv, lsb_mv));
    if (check2 && ($isunknown(trim2) || code2 - ideal_code(offset2_mv) > 1
                   || ideal_code(offset2_mv) - code2 > 1))
      fail(FINAL_CODE, $sformatf("trim2 %b against ideal %0d for %.3f mV at an LSB of %.3f mV",
                                 trim2, ideal_code(offset2_mv), offset2_mv, lsb_mv));
    checking = 1'b0;
  endtask

  task automatic draw_offsets;
    offset1_mv = uniform(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
    offset2_mv = uniform(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
    lsb_mv     = uniform(LSB_LOW_MV, LSB_HIGH_MV);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    failed = '0;
    cases++;
    unknown_which = 0;
    unknown_bit   = -1;
    flip_which    = 0;
    flip_bit      = -1;
  endtask

  task automatic search(input string name, input real offset1, input real offset2, input real lsb);
    start_case(name);
    offset1_mv = offset1;
    offset2_mv = offset2;
    lsb_mv     = lsb;
    assert_reset("at reset");
    release_reset();
    finish_search(1'b1, 1'b1);
  endtask

  // ---- Cases --------------------------------------------------------------------
  initial begin
    int    stop;
    string edge_name, place_name;

    void'($value$plusargs("seed=%d", seed));
    clear_model();
    unknown_which = 0;
    unknown_bit   = -1;
    flip_which    = 0;
    flip_bit      = -1;
    repeat (3) @(posedge clk);

    // codes at and beyond both ends
    search("offset_zero",       0.0,    0.0,   1.20);
    search("offset_half_lsb",   0.6,   -0.6,   1.20);
    search("offset_past_ends",  25.0,  -25.0,  1.20);
    search("offset_at_ends",    19.2,  -18.0,  1.20);
    search("offset_near_ends",  17.9,  -16.7,  1.20);

    // random offsets
    for (int i = 0; i < SEARCHES; i++) begin
      draw_offsets();
      search($sformatf("search_%03d", i), offset1_mv, offset2_mv, lsb_mv);
    end

    // reset in the middle of a search, then a whole search
    for (int i = 0; i < MID_RESETS; i++) begin
      start_case($sformatf("reset_mid_%03d", i));
      draw_offsets();
      assert_reset("at reset");
      release_reset();
      stop = 1 + $unsigned($random(seed)) % (DONE_CYCLE + 8);
      while (cycle < stop) @(negedge clk);
      assert_reset($sformatf("after reset at cycle %0d", stop));
      draw_offsets();
      release_reset();
      finish_search(1'b1, 1'b1);
    end

    // unknown comparator level over one decision
    for (int which = 1; which <= 2; which++)
      for (int b = 4; b >= 0; b--)
        for (int r = 0; r < UNKNOWN_REPEATS; r++) begin
          start_case($sformatf("unknown_cmp%0d_bit%0d_%0d", which, b, r));
          draw_offsets();
          assert_reset("at reset");
          unknown_which = which;
          unknown_bit   = b;
          release_reset();
          finish_search(which != 1, which != 2);
        end

    // directed flips at the last counted cycle of a bit and the two after it
    for (int which = 1; which <= 2; which++)
      for (int b = 4; b >= 0; b--)
        for (int c = COUNTED_LAST; c <= SHORT_LAST; c++)
          for (int rising = 0; rising <= 1; rising++)
            for (int late = 0; late <= 1; late++) begin
              edge_name = "falling";
              if (rising) edge_name = "rising";
              place_name = "early";
              if (late) place_name = "late";
              start_case($sformatf("flip_cmp%0d_bit%0d_cycle%0d_%s_%s", which, b, c,
                                   edge_name, place_name));
              draw_offsets();
              assert_reset("at reset");
              flip_which   = which;
              flip_bit     = b;
              flip_cycle   = c;
              flip_from    = !rising;
              flip_to      = rising;
              flip_delay   = late ? 0.95 * PERIOD : 0.05 * PERIOD;
              flip_decides = c <= COUNTED_LAST;
              release_reset();
              finish_search(which != 1, which != 2);
            end

    $display("summary cases = %0d failures = %0d", cases, failures);
    $finish(0);
  end

endmodule
