// PLL controller

module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic                ref_clk_i,
  input  logic                fb_clk_i,
  input  logic                rst_ni,

  // register port, on ref_clk
  input  logic                reg_we_i,
  input  logic [3:0]          reg_addr_i,
  input  logic [15:0]         reg_wdata_i,
  output logic [15:0]         reg_rdata_o,

  // replica
  input  logic                replica_err_i,
  output logic [TrimBits-1:0] replica_trim_o,
  output logic                replica_clear_o,

  // loop
  output logic                bias_en_o,
  output logic                precharge_o,
  output logic                pump_hold_o,
  output logic                guard_arm_o,
  output logic [2:0]          icode_o,
  output logic [2:0]          band_o,
  output logic [4:0]          ratio_o,
  output logic [14:0]         mod_code_o,
  output logic [1:0]          mod_phase_o,
  output logic                mod_slew_o,
  output logic                mod_hold_o,
  output logic [1:0]          clk_sel_o,
  output logic                force_pll_o,

  // status
  output logic                lock_o,
  output logic                ref_lost_o,
  output logic                cal_fail_o
);

  logic        fb_rst_n;
  logic [2:0]  ref_gray;
  logic        replica_err;

  logic [4:0]  ratio;
  logic        bypass;
  logic        cal_enable;
  logic        band_override;
  logic [2:0]  band_value;
  logic        icode_override;
  logic [2:0]  icode_value;
  logic        sens_override;
  logic [3:0]  sens_value;
  logic        phase_mode;
  logic        phase_override;
  logic [1:0]  phase_value;
  logic        warm;
  logic        table_clear;
  logic [2:0]  table_index;
  logic [15:0] table_data;

  logic        window_start;
  logic [7:0]  window_length;
  logic        window_valid;
  logic [7:0]  window_count;

  logic        lock;
  logic        acquiring;
  logic        steady_lock;
  logic [2:0]  state;
  logic        sequencer_hold;
  logic [1:0]  sequencer_sel;

  logic        monitor_hold;
  logic        park;
  logic        lost_ref;
  logic        park_ref;
  logic        hold_ref;
  logic        holdover_ref;

  logic [3:0]  sens_code;
  logic        sens_slew;
  logic [1:0]  sens_phase;
  logic        cal_done;
  logic        cal_bound;

  // warm restart table
  logic [4:0]  active_ratio;
  logic        new_ratio;
  logic        band_store;
  logic        band_refuse;
  logic        stored_band_valid;
  logic [2:0]  stored_band;
  logic        stored_pair_valid;
  logic [3:0]  stored_code;
  logic [1:0]  stored_phase;
  logic        pair_store;
  logic        pair_discard;
  logic [3:0]  pair_code;
  logic [1:0]  pair_phase;

  logic [14:0] mod_code_q;
  logic [1:0]  mod_phase_q;
  logic        slew_tail_q;

  // release the fb_clk reset on fb edges
  sync_2ff u_fb_reset_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (fb_rst_n)
  );

  // crossings
  gray_count u_gray_count (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .gray_o (ref_gray)
  );

  sync_2ff u_replica_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .d_i    (replica_err_i),
    .q_o    (replica_err)
  );

  // The hold and holdover flags are made on fb_clk, and the register port is read on ref_clk.
  sync_2ff #(.Width(2)) u_status_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .d_i    ({force_pll_o, monitor_hold}),
    .q_o    ({holdover_ref, hold_ref})
  );

  fb_window u_fb_window (
    .clk_i     (ref_clk_i),
    .rst_ni    (rst_ni),
    .fb_clk_i  (fb_clk_i),
    .fb_rst_ni (fb_rst_n),
    .start_i   (window_start),
    .freeze_i  (lost_ref),
    .length_i  (window_length),
    .valid_o   (window_valid),
    .count_o   (window_count)
  );

  regs u_regs (
    .clk_i            (ref_clk_i),
    .rst_ni           (rst_ni),
    .we_i             (reg_we_i),
    .addr_i           (reg_addr_i),
    .wdata_i          (reg_wdata_i),
    .rdata_o          (reg_rdata_o),
    .ratio_o          (ratio),
    .bypass_o         (bypass),
    .cal_enable_o     (cal_enable),
    .band_override_o  (band_override),
    .band_value_o     (band_value),
    .icode_override_o (icode_override),
    .icode_value_o    (icode_value),
    .sens_override_o  (sens_override),
    .sens_value_o     (sens_value),
    .phase_mode_o     (phase_mode),
    .phase_override_o (phase_override),
    .phase_value_o    (phase_value),
    .warm_o           (warm),
    .table_clear_o    (table_clear),
    .table_index_o    (table_index),
    .table_data_i     (table_data),
    .lock_i           (lock_o),
    .hold_i           (hold_ref),
    .holdover_i       (holdover_ref),
    .cal_done_i       (cal_done),
    .cal_fail_i       (cal_fail_o),
    .cal_bound_i      (cal_bound),
    .state_i          (state),
    .band_i           (band_o),
    .icode_i          (icode_o),
    .sens_code_i      (sens_code),
    .phase_code_i     (sens_phase),
    .trim_i           (replica_trim_o)
  );

  sequencer u_sequencer (
    .clk_i            (ref_clk_i),
    .rst_ni           (rst_ni),
    .ratio_i          (ratio),
    .bypass_i         (bypass),
    .band_override_i  (band_override),
    .band_value_i     (band_value),
    .icode_override_i (icode_override),
    .icode_value_i    (icode_value),
    .warm_i           (warm),
    .stored_valid_i   (stored_band_valid),
    .stored_band_i    (stored_band),
    .window_valid_i   (window_valid),
    .window_count_i   (window_count),
    .lock_i           (lock),
    .frozen_i         (lost_ref),
    .park_i           (park_ref),
    .bias_en_o        (bias_en_o),
    .precharge_o      (precharge_o),
    .pump_hold_o      (sequencer_hold),
    .band_o           (band_o),
    .icode_o          (icode_o),
    .clk_sel_o        (sequencer_sel),
    .window_start_o   (window_start),
    .window_length_o  (window_length),
    .acquiring_o      (acquiring),
    .steady_lock_o    (steady_lock),
    .state_o          (state),
    .ratio_o          (active_ratio),
    .new_ratio_o      (new_ratio),
    .band_store_o     (band_store),
    .band_refuse_o    (band_refuse)
  );

  warm_table u_warm_table (
    .clk_i         (ref_clk_i),
    .rst_ni        (rst_ni),
    .clear_i       (table_clear),
    .ratio_i       (active_ratio),
    .band_store_i  (band_store),
    .band_i        (band_o),
    .entry_clear_i (band_refuse),
    .pair_store_i  (pair_store),
    .pair_code_i   (pair_code),
    .pair_phase_i  (pair_phase),
    .pair_clear_i  (pair_discard),
    .band_valid_o  (stored_band_valid),
    .band_o        (stored_band),
    .pair_valid_o  (stored_pair_valid),
    .pair_code_o   (stored_code),
    .pair_phase_o  (stored_phase),
    .read_index_i  (table_index),
    .read_data_o   (table_data)
  );

  lock_detect u_lock_detect (
    .clk_i          (ref_clk_i),
    .rst_ni         (rst_ni),
    .enable_i       (acquiring),
    .frozen_i       (lost_ref),
    .window_valid_i (window_valid),
    .window_count_i (window_count),
    .lock_o         (lock)
  );

  ref_monitor u_ref_monitor (
    .fb_clk_i       (fb_clk_i),
    .fb_rst_ni      (fb_rst_n),
    .ref_clk_i      (ref_clk_i),
    .ref_rst_ni     (rst_ni),
    .ref_gray_i     (ref_gray),
    .steady_lock_i  (steady_lock),
    .hold_o         (monitor_hold),
    .force_pll_o    (force_pll_o),
    .park_o         (park),
    .guard_arm_o    (guard_arm_o),
    .lost_ref_o     (lost_ref),
    .park_ref_o     (park_ref)
  );

  sens_cal u_sens_cal (
    .clk_i            (ref_clk_i),
    .rst_ni           (rst_ni),
    .enable_i         (cal_enable),
    .active_i         (steady_lock),
    .frozen_i         (lost_ref),
    .override_i       (sens_override),
    .override_value_i (sens_value),
    .phase_mode_i     (phase_mode),
    .phase_override_i (phase_override),
    .phase_override_value_i (phase_value),
    .error_i          (replica_err),
    .warm_i           (warm),
    .restart_i        (new_ratio),
    .seed_valid_i     (stored_pair_valid),
    .seed_code_i      (stored_code),
    .seed_phase_i     (stored_phase),
    .code_o           (sens_code),
    .slew_o           (sens_slew),
    .phase_o          (sens_phase),
    .trim_o           (replica_trim_o),
    .clear_o          (replica_clear_o),
    .done_o           (cal_done),
    .fail_o           (cal_fail_o),
    .bound_o          (cal_bound),
    .store_o          (pair_store),
    .discard_o        (pair_discard),
    .pair_code_o      (pair_code),
    .pair_phase_o     (pair_phase)
  );

  // thermometer code for the modulator
  // sens_cal moves its code and raises slew on one edge, and a unit whose latch is still open
  // as its code arrives snaps its plate over at once. The code therefore leaves a reference
  // cycle after slew rises, and slew falls a cycle late to keep the whole crossing time.
  // sens_cal moves the phase code only with slew low and holds any code step for a cycle after,
  // so the registered phase code never changes while slew is asserted.
  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mod_code_q  <= 15'((16'd1 << SensCodeReset) - 16'd1);
      mod_phase_q <= '0;
      slew_tail_q <= 1'b0;
    end else begin
      mod_code_q  <= 15'((16'd1 << sens_code) - 16'd1);
      mod_phase_q <= sens_phase;
      slew_tail_q <= sens_slew;
    end
  end

  assign mod_code_o  = mod_code_q;
  assign mod_phase_o = mod_phase_q;
  assign mod_slew_o = sens_slew | slew_tail_q;

  // The monitor's hold and park come from fb_clk, so they act with the reference gone.
  assign pump_hold_o = sequencer_hold | monitor_hold;
  assign mod_hold_o  = monitor_hold;
  assign clk_sel_o   = park ? 2'd0 : sequencer_sel;
  assign ratio_o     = ratio;
  assign lock_o      = lock & steady_lock;
  assign ref_lost_o  = monitor_hold;

endmodule
