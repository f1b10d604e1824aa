// Loss and return of the reference

module ref_monitor
  import pll_ctrl_pkg::*;
(
  input  logic       fb_clk_i,
  input  logic       fb_rst_ni,
  input  logic       ref_clk_i,
  input  logic       ref_rst_ni,

  input  logic [2:0] ref_gray_i,
  input  logic       steady_lock_i,

  // analog controls
  output logic       hold_o,
  output logic       force_pll_o,
  output logic       park_o,
  output logic       guard_arm_o,

  // reference-domain view
  output logic       lost_ref_o,
  output logic       park_ref_o
);

  localparam int unsigned StaleWidth  = $clog2(RefLossFbCycles + 1);
  localparam int unsigned ReturnWidth = $clog2(RefReturnCycles);

  logic [2:0]             gray_fb;
  logic                   lock_fb;
  logic                   returned_fb;
  logic                   returned_epoch_fb;

  logic [2:0]             gray_previous_q;
  logic [StaleWidth-1:0]  stale_q, stale_d;
  logic                   lost_q, lost_d;
  logic                   holdover_q, holdover_d;
  logic                   park_q, park_d;
  logic                   epoch_q, epoch_d;
  logic                   arm_q;

  logic                   lost_ref;
  logic                   park_ref;
  logic                   epoch_ref;
  logic [ReturnWidth-1:0] run_q, run_d;
  logic                   returned_q, returned_d;
  logic                   returned_epoch_q, returned_epoch_d;
  logic                   cleared;

  // bring the reference count, steady lock and the return into fb_clk
  sync_2ff #(.Width(3)) u_gray_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (fb_rst_ni),
    .d_i    (ref_gray_i),
    .q_o    (gray_fb)
  );

  sync_2ff #(.Width(3)) u_lock_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (fb_rst_ni),
    .d_i    ({steady_lock_i, returned_q, returned_epoch_q}),
    .q_o    ({lock_fb, returned_fb, returned_epoch_fb})
  );

  always_comb begin
    stale_d    = stale_q;
    lost_d     = lost_q;
    holdover_d = holdover_q;
    park_d     = park_q;
    epoch_d    = epoch_q;

    // count fb cycles that see no reference edge
    if (gray_fb != gray_previous_q) begin
      stale_d = '0;
    end else if (stale_q != StaleWidth'(RefLossFbCycles)) begin
      stale_d = stale_q + 1'b1;
    end

    // declare the loss, with holdover only from steady lock
    if (!lost_q && stale_d == StaleWidth'(RefLossFbCycles)) begin
      lost_d     = 1'b1;
      holdover_d = lock_fb;
      park_d     = !lock_fb;
      epoch_d    = !epoch_q;
    end

    // Clear it once the reference side has counted the return of this loss. The epoch keeps a
    // return that is still passing the synchroniser from clearing a newer loss.
    if (lost_q && returned_fb && returned_epoch_fb == epoch_q) begin
      lost_d     = 1'b0;
      holdover_d = 1'b0;
      park_d     = 1'b0;
    end
  end

  always_ff @(posedge fb_clk_i or negedge fb_rst_ni) begin
    if (!fb_rst_ni) begin
      gray_previous_q <= '0;
      stale_q         <= '0;
      lost_q          <= 1'b0;
      holdover_q      <= 1'b0;
      park_q          <= 1'b0;
      epoch_q         <= 1'b0;
      arm_q           <= 1'b0;
    end else begin
      gray_previous_q <= gray_fb;
      stale_q         <= stale_d;
      lost_q          <= lost_d;
      holdover_q      <= holdover_d;
      park_q          <= park_d;
      epoch_q         <= epoch_d;
      arm_q           <= lock_fb;
    end
  end

  // Count the returned reference on ref_clk, because fb may have stopped during a long loss and
  // then nothing on fb_clk could clear the hold.
  sync_2ff #(.Width(3)) u_lost_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (ref_rst_ni),
    .d_i    ({lost_q, park_q, epoch_q}),
    .q_o    ({lost_ref, park_ref, epoch_ref})
  );

  always_comb begin
    run_d            = '0;
    returned_d       = 1'b0;
    returned_epoch_d = returned_epoch_q;
    if (lost_ref) begin
      run_d      = run_q;
      returned_d = returned_q;

      // a loss of a newer epoch starts its own count
      if (returned_q && epoch_ref != returned_epoch_q) begin
        returned_d = 1'b0;
        run_d      = '0;
      end else if (!returned_q) begin
        if (run_q == ReturnWidth'(RefReturnCycles - 1)) begin
          returned_d       = 1'b1;
          returned_epoch_d = epoch_ref;
        end else begin
          run_d = run_q + 1'b1;
        end
      end
    end
  end

  always_ff @(posedge ref_clk_i or negedge ref_rst_ni) begin
    if (!ref_rst_ni) begin
      run_q            <= '0;
      returned_q       <= 1'b0;
      returned_epoch_q <= 1'b0;
    end else begin
      run_q            <= run_d;
      returned_q       <= returned_d;
      returned_epoch_q <= returned_epoch_d;
    end
  end

  // The return only masks the loss of its own epoch, so a new loss that comes before ref_clk has
  // seen the old one clear still raises the hold. Every term changes so that the outputs move
  // once, without a glitch.
  assign cleared = returned_q & (returned_epoch_q == epoch_q);

  assign hold_o         = lost_q & ~cleared;
  assign force_pll_o    = holdover_q & ~cleared;
  assign park_o         = park_q & ~cleared;
  assign guard_arm_o    = arm_q;

  assign lost_ref_o     = lost_ref & ~returned_q;
  assign park_ref_o     = park_ref & lost_ref & ~returned_q;

endmodule
