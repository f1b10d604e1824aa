// Lock and loss-of-lock detection

module lock_detect
  import pll_ctrl_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       enable_i,
  input  logic       frozen_i,
  input  logic       window_valid_i,
  input  logic [7:0] window_count_i,
  output logic       lock_o
);

  localparam int unsigned GoodWidth = $clog2(LockWindows + 1);

  logic [7:0]           difference;
  logic [GoodWidth-1:0] good_q, good_d;
  logic                 lock_q, lock_d;

  // compare the fb count with the window length, its value at N x fref
  assign difference = (window_count_i > 8'(LockWindowCycles)) ? window_count_i - 8'(LockWindowCycles)
                                                              : 8'(LockWindowCycles) - window_count_i;

  always_comb begin
    good_d = good_q;
    lock_d = lock_q;

    if (!enable_i) begin
      good_d = '0;
      lock_d = 1'b0;
    end else if (window_valid_i && !frozen_i) begin
      if (difference >= 8'(UnlockDifference)) begin
        good_d = '0;
        lock_d = 1'b0;
      end else if (difference <= 8'(LockTolerance)) begin
        if (good_q != GoodWidth'(LockWindows)) begin
          good_d = good_q + 1'b1;
        end
        if (good_d == GoodWidth'(LockWindows)) begin
          lock_d = 1'b1;
        end
      end else begin
        good_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q <= '0;
      lock_q <= 1'b0;
    end else begin
      good_q <= good_d;
      lock_q <= lock_d;
    end
  end

  assign lock_o = lock_q;

endmodule
