// Sensitivity calibration and modulator code walk

module sens_cal
  import pll_ctrl_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,

  input  logic                enable_i,
  input  logic                active_i,
  input  logic                frozen_i,
  input  logic                override_i,
  input  logic [3:0]          override_value_i,
  input  logic                error_i,

  output logic [3:0]          code_o,
  output logic                slew_o,
  output logic [TrimBits-1:0] trim_o,
  output logic                clear_o,
  output logic                done_o,
  output logic                fail_o
);

  typedef enum logic [2:0] {
    Idle   = 3'd0,
    Move   = 3'd1,
    Clear  = 3'd2,
    Window = 3'd3,
    Decide = 3'd4,
    Done   = 3'd5,
    Fail   = 3'd6
  } state_e;

  typedef enum logic [1:0] {
    None = 2'd0,
    Up   = 2'd1,
    Down = 2'd2
  } direction_e;

  localparam logic [3:0]          CodeMax   = 4'(SensCodes);
  localparam logic [TrimBits-1:0] TrimMax   = '1;
  localparam int unsigned         SlewWidth = $clog2(SlewCycles + 1);
  localparam logic signed [2:0]   FilterUp  = 3'(CalFilterLimit);
  localparam logic signed [2:0]   FilterDown = -3'(CalFilterLimit);

  state_e                state_q, state_d;
  direction_e            last_q, last_d;
  logic [3:0]            code_q, code_d;
  logic [3:0]            goal;
  logic [3:0]            target_q, target_d;
  logic [3:0]            center_q, center_d;
  logic [SlewWidth-1:0]  slew_q, slew_d;
  logic [TrimBits-1:0]   trim_q, trim_d;
  logic [TrimBits-1:0]   trial;
  logic [2:0]            bit_q, bit_d;
  logic                  zero_check_q, zero_check_d;
  logic                  high_q, high_d;
  logic [TrimBits-1:0]   edge_low_q, edge_low_d;
  logic [TrimBits-1:0]   edge_high_q, edge_high_d;
  logic                  low_errs_q, low_errs_d;
  logic                  high_errs_q, high_errs_d;
  logic                  short_errs;
  logic                  low_better;
  logic                  high_better;
  logic signed [2:0]     filter_q, filter_d;
  logic [1:0]            ties_q, ties_d;
  logic [12:0]           timer_q, timer_d;
  logic [12:0]           errors_q, errors_d;
  logic                  erred;
  logic                  found;
  logic                  no_edge;
  logic [TrimBits-1:0]   result;

  // step toward the goal one unit per crossing
  always_comb begin
    unique case (state_q)
      Move, Clear, Window, Decide, Done, Fail: goal = target_q;
      default:                           goal = code_q;
    endcase
    if (override_i) begin
      goal = override_value_i;
    end

    code_d = code_q;
    slew_d = slew_q;
    if (!frozen_i) begin
      if (slew_q != '0) begin
        slew_d = slew_q - 1'b1;
      end else if (goal > code_q) begin
        code_d = code_q + 1'b1;
        slew_d = SlewWidth'(SlewCycles);
      end else if (goal < code_q) begin
        code_d = code_q - 1'b1;
        slew_d = SlewWidth'(SlewCycles);
      end
    end
  end

  always_comb begin
    state_d      = state_q;
    last_d       = last_q;
    target_d     = target_q;
    center_d     = center_q;
    trim_d       = trim_q;
    bit_d        = bit_q;
    zero_check_d = zero_check_q;
    high_d       = high_q;
    edge_low_d   = edge_low_q;
    edge_high_d  = edge_high_q;
    low_errs_d   = low_errs_q;
    high_errs_d  = high_errs_q;
    filter_d     = filter_q;
    ties_d       = ties_q;
    timer_d      = timer_q;
    errors_d     = errors_q;
    clear_o      = 1'b0;
    trial        = trim_q;
    found        = 1'b0;
    no_edge      = 1'b0;
    result       = trim_q;
    low_better   = 1'b0;
    high_better  = 1'b0;
    short_errs   = 1'b0;

    erred = (errors_q != '0) || error_i;

    unique case (state_q)
      Idle: begin
        if (enable_i && active_i && !override_i) begin
          center_d = code_q;
          target_d = (code_q == '0) ? code_q : code_q - 1'b1;
          high_d   = 1'b0;
          filter_d = '0;
          ties_d   = '0;
          last_d   = None;
          state_d  = Move;
        end
      end

      // wait for the plate to finish crossing
      Move: begin
        if (code_q == target_q && slew_q == '0) begin
          trim_d       = {1'b1, {(TrimBits - 1){1'b0}}};
          bit_d        = 3'(TrimBits - 1);
          zero_check_d = 1'b0;
          timer_d      = 13'd4;
          state_d      = Clear;
        end
      end

      // Clear the sticky error and let the clear pass the synchroniser before counting.
      Clear: begin
        clear_o = (timer_q == 13'd4);
        if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else begin
          timer_d  = 13'(CalWindowCycles - 1);
          errors_d = '0;
          state_d  = Window;
        end
      end

      // successive approximation of the longest trim that never errs
      Window: begin
        if (error_i && errors_q != '1) begin
          errors_d = errors_q + 1'b1;
        end
        if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else if (zero_check_q) begin
          // a code that errs at trim 0 has no edge and loses every vote
          found   = 1'b1;
          no_edge = erred;
          result  = '0;
        end else begin
          trial = trim_q;
          if (erred) begin
            trial[bit_q] = 1'b0;
          end
          if (bit_q != '0) begin
            trim_d             = trial;
            trim_d[bit_q - 1]  = 1'b1;
            bit_d              = bit_q - 1'b1;
            timer_d            = 13'd4;
            state_d            = Clear;
          end else if (trial == TrimMax) begin
            trim_d  = trial;
            state_d = Fail;
          end else if (trial == '0) begin
            trim_d       = '0;
            zero_check_d = 1'b1;
            timer_d      = 13'd4;
            state_d      = Clear;
          end else begin
            trim_d = trial;
            found  = 1'b1;
            result = trial;
          end
        end

        // measure the low neighbour first, then the high one
        if (found) begin
          if (!high_q) begin
            edge_low_d = result;
            low_errs_d = no_edge;
            high_d     = 1'b1;
            target_d   = (center_q == CodeMax) ? center_q : center_q + 1'b1;
            state_d    = Move;
          end else begin
            edge_high_d = result;
            high_errs_d = no_edge;
            state_d     = Decide;
          end
        end
      end

      // vote toward the neighbour with the longer tolerated path
      Decide: begin
        short_errs  = low_errs_q && high_errs_q;
        high_better = !high_errs_q && (low_errs_q || edge_high_q > edge_low_q);
        low_better  = !low_errs_q && (high_errs_q || edge_low_q > edge_high_q);
        if (high_better) begin
          filter_d = filter_q + 1'b1;
          ties_d   = '0;
        end else if (low_better) begin
          filter_d = filter_q - 1'b1;
          ties_d   = '0;
        end else begin
          ties_d = ties_q + 1'b1;
          if (filter_q > 0) begin
            filter_d = filter_q - 1'b1;
          end else if (filter_q < 0) begin
            filter_d = filter_q + 1'b1;
          end
        end

        // A vote past an end code keeps that code as done. The end code won the vote, so it passes
        // at some trim, and an end code that still errs at trim 0 never wins one.
        state_d = Move;
        if (filter_d == FilterUp) begin
          filter_d = '0;
          if (center_q == CodeMax || last_q == Down) begin
            state_d = Done;
          end else begin
            center_d = center_q + 1'b1;
            last_d   = Up;
          end
        end else if (filter_d == FilterDown) begin
          filter_d = '0;
          if (center_q == '0 || last_q == Up) begin
            state_d = Done;
          end else begin
            center_d = center_q - 1'b1;
            last_d   = Down;
          end
        end else if (ties_d == 2'(CalFilterLimit)) begin
          state_d = Done;
        end

        // the shortest path errs at both codes of the round
        if (short_errs) begin
          state_d = Fail;
        end

        high_d = 1'b0;
        if (state_d == Done) begin
          target_d = center_d;
        end else if (state_d == Move) begin
          target_d = (center_d == '0) ? center_d : center_d - 1'b1;
        end
      end

      Done, Fail: ;

      default: state_d = Idle;
    endcase

    // a failed calibration returns to the code it stands on and holds it
    if (state_d == Fail) begin
      target_d = center_d;
    end

    // drop back when disabled or out of lock, and hold while the reference is gone
    if (!enable_i || override_i) begin
      state_d = Idle;
    end else if (!active_i && state_q != Done && state_q != Fail) begin
      state_d = Idle;
    end
    if (frozen_i) begin
      state_d  = state_q;
      timer_d  = timer_q;
      errors_d = errors_q;
      trim_d   = trim_q;
      target_d = target_q;
      center_d = center_q;
      filter_d = filter_q;
      ties_d   = ties_q;
      last_d   = last_q;
      high_d   = high_q;
      bit_d    = bit_q;
      edge_low_d   = edge_low_q;
      edge_high_d  = edge_high_q;
      low_errs_d   = low_errs_q;
      high_errs_d  = high_errs_q;
      zero_check_d = zero_check_q;
      clear_o  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      last_q       <= None;
      code_q       <= 4'(SensCodeReset);
      target_q     <= 4'(SensCodeReset);
      center_q     <= 4'(SensCodeReset);
      slew_q       <= '0;
      trim_q       <= '0;
      bit_q        <= '0;
      zero_check_q <= 1'b0;
      high_q       <= 1'b0;
      edge_low_q   <= '0;
      edge_high_q  <= '0;
      low_errs_q   <= 1'b0;
      high_errs_q  <= 1'b0;
      filter_q     <= '0;
      ties_q       <= '0;
      timer_q      <= '0;
      errors_q     <= '0;
    end else begin
      state_q      <= state_d;
      last_q       <= last_d;
      code_q       <= code_d;
      target_q     <= target_d;
      center_q     <= center_d;
      slew_q       <= slew_d;
      trim_q       <= trim_d;
      bit_q        <= bit_d;
      zero_check_q <= zero_check_d;
      high_q       <= high_d;
      edge_low_q   <= edge_low_d;
      edge_high_q  <= edge_high_d;
      low_errs_q   <= low_errs_d;
      high_errs_q  <= high_errs_d;
      filter_q     <= filter_d;
      ties_q       <= ties_d;
      timer_q      <= timer_d;
      errors_q     <= errors_d;
    end
  end

  assign code_o  = code_q;
  assign slew_o  = (slew_q != '0);
  assign trim_o  = trim_q;
  assign done_o  = (state_q == Done);
  assign fail_o  = (state_q == Fail);

endmodule
