// ------------------------------------------------------------------------------
// misfit_cal.sv    Start-up offset search of both op-amps
// ------------------------------------------------------------------------------
module misfit_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp1_n,
  input  logic       cmp2_n,
  output logic [4:0] trim1,
  output logic [4:0] trim2,
  output logic       cal,
  output logic       azr,
  output logic       shorted,
  output logic       done
);

  // ---- Sequence lengths ---------------------------------------------------------
  localparam logic [5:0] SETTLE_LAST = 6'd39;
  localparam logic [5:0] BIT_LAST    = 6'd31;
  localparam logic [5:0] FINISH_LAST = 6'd8;
  localparam logic [5:0] AZR_CYCLES  = 6'd8;
  localparam logic [5:0] SHORT_FIRST = 6'd9;
  localparam logic [5:0] SHORT_LAST  = 6'd30;
  localparam logic [4:0] MID_CODE    = 5'b10000;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISH,
    FINISHED
  } phase_t;

  // ---- Reset synchroniser -------------------------------------------------------
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // ---- Comparator synchronisers -------------------------------------------------
  logic [1:0] cmp_meta, cmp_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      cmp_meta <= 2'b00;
      cmp_sync <= 2'b00;
    end else begin
      cmp_meta <= {cmp1_n, cmp2_n};
      cmp_sync <= cmp_meta;
    end

  // ---- Sequencer ----------------------------------------------------------------
  // phase, cycle and bit_index name the current clock cycle. The outputs are decoded
  // from the next state and registered, so they change on the edge that starts it.
  phase_t     phase, phase_next;
  logic [5:0] cycle, cycle_next;
  logic [2:0] bit_index, bit_index_next;

  always_comb begin
    phase_next     = phase;
    cycle_next     = cycle + 6'd1;
    bit_index_next = bit_index;
    case (phase)
      IDLE: begin
        phase_next = SETTLE;
        cycle_next = '0;
      end
      SETTLE:
        if (cycle == SETTLE_LAST) begin
          phase_next     = SEARCH;
          cycle_next     = '0;
          bit_index_next = 3'd4;
        end
      SEARCH:
        if (cycle == BIT_LAST) begin
          cycle_next = '0;
          if (bit_index == 3'd0) phase_next = FINISH;
          else                   bit_index_next = bit_index - 3'd1;
        end
      FINISH:
        if (cycle == FINISH_LAST) begin
          phase_next = FINISHED;
          cycle_next = '0;
        end
      default: begin
        phase_next = FINISHED;
        cycle_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      phase     <= IDLE;
      cycle     <= '0;
      bit_index <= '0;
    end else begin
      phase     <= phase_next;
      cycle     <= cycle_next;
      bit_index <= bit_index_next;
    end

  // ---- Registered outputs -------------------------------------------------------
  // The decision edge starts the idle cycle after the last shorted one, so
  // cmp_sync still holds what the synchroniser gave during that last cycle.
  logic trial, decide;

  assign trial  = phase_next == SEARCH && cycle_next == '0;
  assign decide = phase_next == SEARCH && cycle_next == BIT_LAST;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      trim1   <= MID_CODE;
      trim2   <= MID_CODE;
      cal     <= 1'b0;
      azr     <= 1'b0;
      shorted <= 1'b0;
      done    <= 1'b0;
    end else begin
      cal     <= phase_next == SETTLE || phase_next == SEARCH;
      azr     <= phase_next == SETTLE
              || (phase_next == SEARCH && cycle_next < AZR_CYCLES)
              || (phase_next == FINISH && cycle_next < AZR_CYCLES);
      shorted <= phase_next == SEARCH && cycle_next >= SHORT_FIRST && cycle_next <= SHORT_LAST;
      done    <= phase_next == FINISHED;
      if (trial) begin
        trim1[bit_index_next] <= 1'b1;
        trim2[bit_index_next] <= 1'b1;
      end
      if (decide) begin
        trim1[bit_index_next] <= cmp_sync[1];
        trim2[bit_index_next] <= cmp_sync[0];
      end
    end

endmodule
