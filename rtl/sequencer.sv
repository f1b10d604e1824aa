// Start-up sequencer

module sequencer
  import pll_ctrl_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  // settings
  input  logic [4:0] ratio_i,
  input  logic       bypass_i,
  input  logic       band_override_i,
  input  logic [2:0] band_value_i,
  input  logic       icode_override_i,
  input  logic [2:0] icode_value_i,
  input  logic       warm_i,

  // stored band of the ratio in force
  input  logic       stored_valid_i,
  input  logic [2:0] stored_band_i,

  // fb windows, lock and reference
  input  logic       window_valid_i,
  input  logic [7:0] window_count_i,
  input  logic       lock_i,
  input  logic       frozen_i,
  input  logic       park_i,

  // loop controls
  output logic       bias_en_o,
  output logic       precharge_o,
  output logic       pump_hold_o,
  output logic [2:0] band_o,
  output logic [2:0] icode_o,
  output logic [1:0] clk_sel_o,
  output logic       window_start_o,
  output logic [7:0] window_length_o,
  output logic       acquiring_o,
  output logic       steady_lock_o,
  output logic [2:0] state_o,

  // table writes for the ratio in force
  output logic [4:0] ratio_o,
  output logic       new_ratio_o,
  output logic       band_store_o,
  output logic       band_refuse_o
);

  typedef enum logic [2:0] {
    Precharge = 3'd0,
    Settle    = 3'd1,
    Count     = 3'd2,
    Load      = 3'd3,
    Acquire   = 3'd4,
    Locked    = 3'd5,
    Parked    = 3'd6
  } state_e;

  // clock switch selections
  localparam logic [1:0] SelReference = 2'd1;
  localparam logic [1:0] SelVco       = 2'd2;

  state_e      state_q, state_d;
  logic [12:0] timer_q, timer_d;
  logic [2:0]  band_q, band_d;
  logic [1:0]  bit_q, bit_d;
  logic [2:0]  icode_q, icode_d;
  logic [4:0]  ratio_q, ratio_d;
  logic [3:0]  override_q, override_d;
  logic        trial_q, trial_d;
  logic        warm_due_q, warm_due_d;

  logic        restart;
  logic        accept;

  localparam logic [2:0] BandTop = '1;

  // A stored band is loaded only where the search would end on it: not above N x fref at vmid, and
  // within a band step of it. The end bands have no neighbour on one side.
  assign accept = ((band_q == '0) || (window_count_i <= 8'(BandCountCycles))) &&
                  ((band_q == BandTop) || (window_count_i >= 8'(BandCountCycles - BandTrialSlack)));

  // a new ratio or band override restarts the search
  assign restart = (ratio_i != ratio_q) || ({band_override_i, band_value_i} != override_q);

  always_comb begin
    state_d         = state_q;
    timer_d         = timer_q;
    band_d          = band_q;
    bit_d           = bit_q;
    icode_d         = icode_q;
    ratio_d         = ratio_q;
    override_d      = override_q;
    trial_d         = trial_q;
    warm_due_d      = warm_due_q;
    band_store_o    = 1'b0;
    band_refuse_o   = 1'b0;
    new_ratio_o     = 1'b0;
    window_start_o  = 1'b0;
    window_length_o = 8'(LockWindowCycles);

    unique case (state_q)
      Precharge: begin
        if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else if (band_override_i) begin
          band_d  = band_value_i;
          state_d = Load;
        end else if (warm_i && warm_due_q && stored_valid_i) begin
          // one trial of the band stored for this ratio
          band_d  = stored_band_i;
          trial_d = 1'b1;
          timer_d = 13'(BandSettleCycles - 1);
          state_d = Settle;
        end else begin
          band_d  = 3'b100;
          bit_d   = 2'd2;
          timer_d = 13'(BandSettleCycles - 1);
          state_d = Settle;
        end
      end

      Settle: begin
        window_length_o = 8'(BandCountCycles);
        if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else begin
          window_start_o = 1'b1;
          state_d        = Count;
        end
      end

      // search by bits, clearing the bit of a band that counts fast
      Count: begin
        window_length_o = 8'(BandCountCycles);
        if (window_valid_i && trial_q) begin
          // a refused band drops its entry, and the search goes on without a second precharge
          trial_d    = 1'b0;
          warm_due_d = 1'b0;
          if (accept) begin
            state_d = Load;
          end else begin
            band_refuse_o = 1'b1;
            band_d        = 3'b100;
            bit_d         = 2'd2;
            timer_d       = 13'(BandSettleCycles - 1);
            state_d       = Settle;
          end
        end else if (window_valid_i) begin
          if (window_count_i > 8'(BandCountCycles)) begin
            band_d[bit_q] = 1'b0;
          end
          if (bit_q == '0) begin
            state_d = Load;
          end else begin
            bit_d             = bit_q - 1'b1;
            band_d[bit_q - 1] = 1'b1;
            timer_d           = 13'(BandSettleCycles - 1);
            state_d           = Settle;
          end
        end
      end

      // store what the Count trials chose, never an override
      Load: begin
        band_store_o   = !override_q[3];
        warm_due_d     = 1'b0;
        icode_d        = IcodeTable[band_q];
        timer_d        = 13'(AcquireTimeoutCycles - 1);
        window_start_o = 1'b1;
        state_d        = Acquire;
      end

      Acquire: begin
        if (lock_i) begin
          state_d = Locked;
        end else if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else begin
          timer_d = 13'(PrechargeCycles - 1);
          state_d = Precharge;
        end
      end

      Locked: begin
        if (!lock_i) begin
          timer_d = 13'(AcquireTimeoutCycles - 1);
          state_d = Acquire;
        end
      end

      // wait out the return of the reference, then search again
      Parked: begin
        if (!park_i) begin
          timer_d = 13'(PrechargeCycles - 1);
          state_d = Precharge;
        end
      end

      default: begin
        timer_d = 13'(PrechargeCycles - 1);
        state_d = Precharge;
      end
    endcase

    // Hold every count while the reference is gone, but let a park through.
    if (frozen_i) begin
      state_d        = state_q;
      timer_d        = timer_q;
      band_d         = band_q;
      bit_d          = bit_q;
      icode_d        = icode_q;
      trial_d        = trial_q;
      warm_due_d     = warm_due_q;
      window_start_o = 1'b0;
      band_store_o   = 1'b0;
      band_refuse_o  = 1'b0;
    end

    // A park drops a trial in flight, and the next Precharge tries the stored band again.
    if (park_i) begin
      state_d = Parked;
      trial_d = 1'b0;
    end else if (restart && !frozen_i) begin
      new_ratio_o = (ratio_i != ratio_q);
      if (ratio_i != ratio_q) begin
        warm_due_d = 1'b1;
      end
      ratio_d    = ratio_i;
      override_d = {band_override_i, band_value_i};
      trial_d    = 1'b0;
      timer_d    = 13'(PrechargeCycles - 1);
      state_d    = Precharge;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Precharge;
      timer_q    <= 13'(PrechargeCycles - 1);
      band_q     <= 3'b100;
      bit_q      <= 2'd2;
      icode_q    <= 3'(IcodeReset);
      ratio_q    <= 5'(RatioReset);
      override_q <= '0;
      trial_q    <= 1'b0;
      warm_due_q <= 1'b0;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      band_q     <= band_d;
      bit_q      <= bit_d;
      icode_q    <= icode_d;
      ratio_q    <= ratio_d;
      override_q <= override_d;
      trial_q    <= trial_d;
      warm_due_q <= warm_due_d;
    end
  end

  // drive the loop controls from the state
  always_comb begin
    precharge_o = 1'b0;
    pump_hold_o = 1'b1;
    clk_sel_o   = SelReference;

    unique case (state_q)
      Precharge, Settle, Count, Parked: begin
        precharge_o = 1'b1;
      end
      Acquire: begin
        pump_hold_o = 1'b0;
      end
      Locked: begin
        pump_hold_o = 1'b0;
        clk_sel_o   = SelVco;
      end
      default: ;
    endcase

    if (bypass_i) begin
      clk_sel_o = SelReference;
    end
  end

  // Bias comes up with the release of reset, so fb runs and the reference monitor works even when
  // no reference edge has come yet.
  assign bias_en_o     = rst_ni;
  assign band_o        = band_q;
  assign icode_o       = icode_override_i ? icode_value_i : icode_q;
  assign acquiring_o   = (state_q == Acquire) || (state_q == Locked);
  assign steady_lock_o = (state_q == Locked);
  assign state_o       = state_q;
  assign ratio_o       = ratio_q;

endmodule
