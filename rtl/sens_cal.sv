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
  input  logic                phase_mode_i,
  input  logic                phase_override_i,
  input  logic [PhaseBits-1:0] phase_override_value_i,
  input  logic                error_i,

  // warm restart: a new N, and the pair stored for the N in force
  input  logic                warm_i,
  input  logic                restart_i,
  input  logic                seed_valid_i,
  input  logic [3:0]          seed_code_i,
  input  logic [PhaseBits-1:0] seed_phase_i,

  output logic [3:0]          code_o,
  output logic                slew_o,
  output logic [PhaseBits-1:0] phase_o,
  output logic [TrimBits-1:0] trim_o,
  output logic                clear_o,
  output logic                done_o,
  output logic                fail_o,
  output logic                bound_o,

  // the pair to store on a calibration that ends done, and cal_fail's drop of it
  output logic                store_o,
  output logic                discard_o,
  output logic [3:0]          pair_code_o,
  output logic [PhaseBits-1:0] pair_phase_o
);

  typedef enum logic [2:0] {
    Idle   = 3'd0,
    Move   = 3'd1,
    Clear  = 3'd2,
    Window = 3'd3,
    Decide = 3'd4,
    Done    = 3'd5,
    Fail    = 3'd6,
    Restore = 3'd7
  } state_e;

  typedef enum logic [1:0] {
    None = 2'd0,
    Up   = 2'd1,
    Down = 2'd2
  } direction_e;

  // neighbours of a round in the order measured: along the code, the phase code, then the ridge
  // where both rise or fall together
  typedef enum logic [1:0] {
    AlongCode  = 2'd0,
    AlongPhase = 2'd1,
    AlongRidge = 2'd2
  } axis_e;

  typedef enum logic [1:0] {
    Centre = 2'd0,
    Low    = 2'd1,
    High   = 2'd2,
    Last   = 2'd3
  } side_e;

  localparam logic [3:0]          CodeMax   = 4'(SensCodes);
  localparam logic [TrimBits-1:0] TrimMax   = '1;
  localparam int unsigned         SlewWidth = $clog2(SlewCycles + 1);
  localparam logic signed [2:0]   FilterUp  = 3'(CalFilterLimit);
  localparam logic signed [2:0]   FilterDown = -3'(CalFilterLimit);
  localparam logic [PhaseBits-1:0] PhaseMax = '1;
  localparam logic [3:0]          RoundLimit = 4'(PhaseRoundLimit);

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
  logic [TrimBits-1:0]   edge_center_q, edge_center_d;
  logic [TrimBits:0]     behind_q, behind_d;
  logic [TrimBits:0]     low_score;
  logic [TrimBits:0]     high_score;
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

  // phase walk
  logic                  mode_q, mode_d;
  logic                  walk_q, walk_d;
  axis_e                 axis_q, axis_d;
  logic                  better;
  side_e                 side_q, side_d;
  side_e                 side;
  logic                  launch;
  side_e                 launch_side;
  logic [PhaseBits-1:0]  phase_q, phase_d;
  logic [PhaseBits-1:0]  phase_goal;
  logic                  phase_step_q, phase_step_d;
  logic [PhaseBits-1:0]  phase_target_q, phase_target_d;
  logic [PhaseBits-1:0]  phase_center_q, phase_center_d;
  logic [TrimBits:0]     score_center_q, score_center_d;
  logic [TrimBits:0]     score_low_q, score_low_d;
  logic [TrimBits:0]     score_high_q, score_high_d;
  logic [TrimBits:0]     score;
  logic [TrimBits:0]     score_best;
  logic                  pick_low;
  logic                  moved_q, moved_d;
  logic [3:0]            rounds_q, rounds_d;
  logic                  bound_q, bound_d;
  logic                  low_end;
  logic                  high_end;

  // warm restart
  logic                  pending_q, pending_d;
  logic                  store_q, store_d;
  logic                  discard_q, discard_d;
  logic                  settle_start;
  logic                  arrived;

  function automatic logic moves_code(axis_e axis);
    return axis != AlongPhase;
  endfunction

  function automatic logic moves_phase(axis_e axis);
    return axis != AlongCode;
  endfunction

  // step toward the goal one unit per crossing
  always_comb begin
    unique case (state_q)
      Move, Clear, Window, Decide, Done, Fail, Restore: goal = target_q;
      default:                           goal = code_q;
    endcase
    if (override_i) begin
      goal = override_value_i;
    end

    if (phase_override_i) begin
      phase_goal = phase_override_value_i;
    end else if (mode_q) begin
      phase_goal = phase_target_q;
    end else begin
      phase_goal = '0;
    end

    code_d       = code_q;
    slew_d       = slew_q;
    phase_d      = phase_q;
    phase_step_d = 1'b0;
    if (!frozen_i) begin
      if (slew_q != '0) begin
        slew_d = slew_q - 1'b1;
      end else if (phase_step_q) begin
        // The phase output register follows a cycle late, so a code step waits a cycle to keep
        // the phase from changing as slew rises.
        slew_d = '0;
      end else if (goal > code_q) begin
        code_d = code_q + 1'b1;
        slew_d = SlewWidth'(SlewCycles);
      end else if (goal < code_q) begin
        code_d = code_q - 1'b1;
        slew_d = SlewWidth'(SlewCycles);
      end else if (phase_goal != phase_q) begin
        // The phase moves no plate, so it takes its new code at once, but never while one crosses.
        phase_d      = phase_goal;
        phase_step_d = 1'b1;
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
    edge_center_d = edge_center_q;
    behind_d     = behind_q;
    low_errs_d   = low_errs_q;
    high_errs_d  = high_errs_q;
    filter_d     = filter_q;
    ties_d       = ties_q;
    timer_d      = timer_q;
    errors_d     = errors_q;
    mode_d       = mode_q;
    walk_d       = walk_q;
    axis_d       = axis_q;
    side_d       = side_q;
    phase_target_d = phase_target_q;
    phase_center_d = phase_center_q;
    score_center_d = score_center_q;
    score_low_d    = score_low_q;
    score_high_d   = score_high_q;
    moved_d      = moved_q;
    rounds_d     = rounds_q;
    bound_d      = bound_q;
    pending_d    = pending_q;
    settle_start = 1'b0;
    arrived      = code_q == target_q && slew_q == '0 && phase_q == phase_goal && !phase_step_q;
    launch       = 1'b0;
    launch_side  = Low;
    side         = Low;
    score        = '0;
    score_best   = '0;
    pick_low     = 1'b0;
    better       = 1'b0;
    low_end      = 1'b0;
    high_end     = 1'b0;
    clear_o      = 1'b0;
    trial        = trim_q;
    found        = 1'b0;
    no_edge      = 1'b0;
    result       = trim_q;
    low_better   = 1'b0;
    high_better  = 1'b0;
    low_score    = '0;
    high_score   = '0;
    short_errs   = 1'b0;

    erred = (errors_q != '0) || error_i;

    unique case (state_q)
      // The phase mode is taken when a calibration starts, and the walk settles k at p = 0 first.
      // In the warm mode a stored pair is walked to once locked after a new N, and before any
      // calibration. An override in force cancels the walk.
      Idle: begin
        mode_d = phase_mode_i;
        if (active_i && !override_i && !phase_override_i && warm_i && seed_valid_i && (pending_q || enable_i)) begin
          target_d       = seed_code_i;
          phase_target_d = phase_mode_i ? seed_phase_i : '0;
          state_d        = Restore;
        end else if (enable_i && active_i && !override_i && !phase_override_i) begin
          pending_d    = 1'b0;
          settle_start = 1'b1;
        end else if (active_i) begin
          pending_d = 1'b0;
        end
      end

      // A cleared table stops the walk at the pair reached. In the phase mode a calibration from a
      // stored pair walks the pair at once, since k was settled when the pair was stored. A loss of
      // lock on the way leaves the walk pending.
      Restore: begin
        if (arrived || !seed_valid_i) begin
          pending_d = 1'b0;
        end
        if (!seed_valid_i) begin
          target_d       = code_q;
          phase_target_d = phase_q;
          state_d        = Idle;
        end else if (arrived && !enable_i) begin
          state_d = Idle;
        end else if (arrived && mode_q) begin
          center_d       = code_q;
          phase_center_d = phase_q;
          high_d         = 1'b0;
          walk_d         = 1'b1;
          axis_d         = AlongCode;
          moved_d        = 1'b0;
          rounds_d       = '0;
          bound_d        = 1'b0;
          launch         = 1'b1;
          launch_side    = Centre;
        end else if (arrived) begin
          settle_start = 1'b1;
        end
      end

      // wait for the plate to finish crossing and the phase to arrive
      Move: begin
        if (code_q == target_q && slew_q == '0 && phase_q == phase_target_q && !phase_step_q) begin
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

        // Measure the low neighbour first, then the high one. The walk measures its centre once, on
        // leaving the settled code, and keeps each edge as a score with 0 for none.
        if (found && walk_q) begin
          score = no_edge ? '0 : {1'b0, result} + 1'b1;
          unique case (side_q)
            Centre:  score_center_d = score;
            Low:     score_low_d    = score;
            default: score_high_d   = score;
          endcase
          launch = 1'b1;
          if (side_q == Centre) begin
            launch_side = Low;
          end else if (side_q == Low) begin
            launch_side = High;
          end else begin
            launch_side = Last;
          end
        end else if (found) begin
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

      // Keep the centre unless a neighbour tolerates a strictly longer path, for each axis of the round
      // in turn. Every move lengthens the centre's path, so the walk cannot return to a pair it left.
      Decide: if (walk_q) begin
        pick_low   = score_low_q >= score_high_q;
        score_best = pick_low ? score_low_q : score_high_q;
        better     = score_best > score_center_q;
        if (better) begin
          if (moves_code(axis_q)) center_d = pick_low ? center_q - 1'b1 : center_q + 1'b1;
          if (moves_phase(axis_q)) phase_center_d = pick_low ? phase_center_q - 1'b1 : phase_center_q + 1'b1;
          score_center_d = score_best;
        end
        moved_d     = (axis_q != AlongCode && moved_q) || better;
        launch      = 1'b1;
        launch_side = Low;

        // next axis, or count the round and end when it kept the centre on every axis
        unique case (axis_q)
          AlongCode:  axis_d = AlongPhase;
          AlongPhase: axis_d = AlongRidge;
          default: begin
            axis_d = AlongCode;
            if (moved_d) begin
              rounds_d = rounds_q + 1'b1;
              if (rounds_d == RoundLimit) begin
                bound_d = 1'b1;
                launch  = 1'b0;
                state_d = Done;
              end
            end else if (score_center_q == '0) begin
              // a centre without an edge is an end code of k that still errs
              launch  = 1'b0;
              state_d = Fail;
            end else begin
              launch  = 1'b0;
              state_d = Done;
            end
          end
        endcase
      end else begin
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
        // at some trim, and an end code that still errs at trim 0 never wins one. A move keeps the
        // edge of the code it moves to and the score of the code it leaves behind.
        low_score  = low_errs_q ? '0 : {1'b0, edge_low_q} + 1'b1;
        high_score = high_errs_q ? '0 : {1'b0, edge_high_q} + 1'b1;
        state_d = Move;
        if (filter_d == FilterUp) begin
          filter_d = '0;
          if (last_q == Down) begin
            // A reversal ends on the longer edge of the two codes last stepped between. On a tie the
            // peak lies toward the side that falls more slowly, and the lower code is kept if the
            // two sides fall alike.
            state_d = Done;
            if (edge_high_q > edge_center_q || (edge_high_q == edge_center_q && behind_q > low_score)) begin
              center_d = center_q + 1'b1;
            end
          end else if (center_q == CodeMax) begin
            state_d = Done;
          end else begin
            center_d      = center_q + 1'b1;
            edge_center_d = edge_high_q;
            behind_d      = low_score;
            last_d        = Up;
          end
        end else if (filter_d == FilterDown) begin
          filter_d = '0;
          if (last_q == Up) begin
            state_d = Done;
            if (edge_low_q > edge_center_q || (edge_low_q == edge_center_q && behind_q >= high_score)) begin
              center_d = center_q - 1'b1;
            end
          end else if (center_q == '0) begin
            state_d = Done;
          end else begin
            center_d      = center_q - 1'b1;
            edge_center_d = edge_low_q;
            behind_d      = high_score;
            last_d        = Down;
          end
        end else if (ties_d == 2'(CalFilterLimit)) begin
          state_d = Done;
        end

        // the shortest path errs at both codes of the round
        if (short_errs) begin
          state_d = Fail;
        end

        high_d = 1'b0;
        if (state_d == Done && mode_q) begin
          // go on from the settled code with the walk, which measures the centre first
          walk_d      = 1'b1;
          axis_d      = AlongCode;
          moved_d     = 1'b0;
          launch      = 1'b1;
          launch_side = Centre;
        end else if (state_d == Done) begin
          target_d = center_d;
        end else if (state_d == Move) begin
          target_d = (center_d == '0) ? center_d : center_d - 1'b1;
        end
      end

      Done, Fail: ;

      default: state_d = Idle;
    endcase

    // settle k from the code in force
    if (settle_start) begin
      center_d       = code_q;
      target_d       = (code_q == '0) ? code_q : code_q - 1'b1;
      high_d         = 1'b0;
      filter_d       = '0;
      ties_d         = '0;
      last_d         = None;
      walk_d         = 1'b0;
      phase_target_d = '0;
      phase_center_d = '0;
      rounds_d       = '0;
      bound_d        = 1'b0;
      state_d        = Move;
    end

    // Set up the next measurement of the walk, passing over a neighbour beyond an end code, which
    // then never wins.
    if (launch) begin
      low_end  = (moves_code(axis_d) && center_d == '0) || (moves_phase(axis_d) && phase_center_d == '0);
      high_end = (moves_code(axis_d) && center_d == CodeMax) || (moves_phase(axis_d) && phase_center_d == PhaseMax);
      side     = launch_side;
      if (side == Low && low_end) begin
        score_low_d = '0;
        side        = High;
      end
      if (side == High && high_end) begin
        score_high_d = '0;
        side         = Last;
      end
      side_d         = side;
      target_d       = center_d;
      phase_target_d = phase_center_d;
      if (side == Last) begin
        state_d = Decide;
      end else begin
        state_d = Move;
        if (side == Low) begin
          if (moves_code(axis_d)) target_d = center_d - 1'b1;
          if (moves_phase(axis_d)) phase_target_d = phase_center_d - 1'b1;
        end else if (side == High) begin
          if (moves_code(axis_d)) target_d = center_d + 1'b1;
          if (moves_phase(axis_d)) phase_target_d = phase_center_d + 1'b1;
        end
      end
    end

    // a finished walk returns to its pair, and a failed calibration to the pair it stands on
    if (state_d == Done && walk_d) begin
      target_d       = center_d;
      phase_target_d = phase_center_d;
    end
    if (state_d == Fail) begin
      target_d       = center_d;
      phase_target_d = phase_center_d;
    end

    // drop back when disabled or out of lock, and hold while the reference is gone
    if (override_i || phase_override_i || (!enable_i && state_q != Restore && state_d != Restore)) begin
      state_d = Idle;
    end else if (!active_i && state_q != Done && state_q != Fail) begin
      state_d = Idle;
    end

    // a new N in the warm mode ends the last N's calibration and restores the new N's pair once locked
    if (restart_i && warm_i) begin
      pending_d = 1'b1;
      if (state_q == Done || state_q == Fail) begin
        state_d = Idle;
      end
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
      edge_center_d = edge_center_q;
      behind_d     = behind_q;
      low_errs_d   = low_errs_q;
      high_errs_d  = high_errs_q;
      zero_check_d = zero_check_q;
      mode_d       = mode_q;
      walk_d       = walk_q;
      axis_d       = axis_q;
      side_d       = side_q;
      phase_target_d = phase_target_q;
      phase_center_d = phase_center_q;
      score_center_d = score_center_q;
      score_low_d    = score_low_q;
      score_high_d   = score_high_q;
      moved_d      = moved_q;
      rounds_d     = rounds_q;
      bound_d      = bound_q;
      pending_d    = pending_q;
      clear_o  = 1'b0;
    end

    // A pair is stored when a calibration ends done inside its round bound.
    store_d   = (state_d == Done) && (state_q != Done) && !bound_d;
    discard_d = (state_d == Fail) && (state_q != Fail);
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
      edge_center_q <= '0;
      behind_q     <= '0;
      low_errs_q   <= 1'b0;
      high_errs_q  <= 1'b0;
      filter_q     <= '0;
      ties_q       <= '0;
      timer_q      <= '0;
      errors_q     <= '0;
      mode_q       <= 1'b0;
      walk_q       <= 1'b0;
      axis_q       <= AlongCode;
      side_q       <= Centre;
      phase_q      <= '0;
      phase_step_q <= 1'b0;
      phase_target_q <= '0;
      phase_center_q <= '0;
      score_center_q <= '0;
      score_low_q    <= '0;
      score_high_q   <= '0;
      moved_q      <= 1'b0;
      rounds_q     <= '0;
      bound_q      <= 1'b0;
      pending_q    <= 1'b0;
      store_q      <= 1'b0;
      discard_q    <= 1'b0;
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
      edge_center_q <= edge_center_d;
      behind_q     <= behind_d;
      low_errs_q   <= low_errs_d;
      high_errs_q  <= high_errs_d;
      filter_q     <= filter_d;
      ties_q       <= ties_d;
      timer_q      <= timer_d;
      errors_q     <= errors_d;
      mode_q       <= mode_d;
      walk_q       <= walk_d;
      axis_q       <= axis_d;
      side_q       <= side_d;
      phase_q      <= phase_d;
      phase_step_q <= phase_step_d;
      phase_target_q <= phase_target_d;
      phase_center_q <= phase_center_d;
      score_center_q <= score_center_d;
      score_low_q    <= score_low_d;
      score_high_q   <= score_high_d;
      moved_q      <= moved_d;
      rounds_q     <= rounds_d;
      bound_q      <= bound_d;
      pending_q    <= pending_d;
      store_q      <= store_d;
      discard_q    <= discard_d;
    end
  end

  assign code_o  = code_q;
  assign slew_o  = (slew_q != '0);
  assign trim_o  = trim_q;
  assign done_o  = (state_q == Done);
  assign fail_o  = (state_q == Fail);
  assign phase_o = phase_q;
  assign bound_o = bound_q;
  assign store_o      = store_q;
  assign discard_o    = discard_q;
  assign pair_code_o  = target_q;
  assign pair_phase_o = phase_target_q;

endmodule
