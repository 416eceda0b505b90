`default_nettype none

module training_sequencer (
  input  wire logic        clock,
  input  wire logic        reset_n,

  input  wire logic        command_strobe,
  input  wire logic [2:0]  command,
  input  wire logic        command_continue,
  input  wire logic [15:0] command_live,
  input  wire logic [9:0]  command_window,
  input  wire logic [15:0] command_sweep_timeout,
  input  wire logic [15:0] command_slip_timeout,
  input  wire logic [5:0]  command_code,

  input  wire logic [15:0] lane_error,
  input  wire logic [15:0] marker_found,
  input  wire logic [95:0] marker_position,
  input  wire logic [111:0] checker_states,

  output logic      [5:0]  delay_code,
  output logic      [5:0]  target,
  output logic      [95:0] slips,
  output logic      [63:0] pass_map,
  output logic      [15:0] dead,
  output logic      [15:0] skewed,
  output logic             busy,
  output logic             sweep_done,
  output logic             done,
  output logic             failure,
  output logic             timeout,
  output logic             estimated,
  output logic             spread,
  output logic             skew,
  output logic             was_reset,
  output logic             progress,
  output logic             marker_search,
  output logic             hold_errors,
  output logic             clear_errors,
  output logic      [16:0] training_clocks
);

  localparam logic [2:0] COMMAND_SWEEP        = 3'd1;
  localparam logic [2:0] COMMAND_SLIP_SEARCH  = 3'd2;
  localparam logic [2:0] COMMAND_APPLY_CODE   = 3'd3;
  localparam logic [2:0] COMMAND_SNAPSHOT     = 3'd4;
  localparam logic [2:0] COMMAND_CLEAR_ERRORS = 3'd5;
  localparam logic [2:0] COMMAND_ABORT        = 3'd6;
  localparam logic [2:0] COMMAND_CHECK        = 3'd7;

  typedef enum logic [3:0] {
    IDLE,
    SWEEP_MOVE,
    SWEEP_COUNT,
    SWEEP_CHOOSE,
    SWEEP_SETTLE,
    SLIP_SETTLE,
    SLIP_SEARCH,
    APPLY,
    CHECK
  } state_type;

  state_type   state;
  logic [15:0] live;
  logic [9:0]  window_length;
  logic [15:0] sweep_timeout;
  logic [15:0] slip_timeout;
  logic [15:0] phase_count;
  logic [5:0]  code_index;
  logic [9:0]  window_count;
  logic [15:0] error_seen;
  logic [15:0] ever_passed;
  logic [16:0] training_count;
  logic        training_running;
  logic        candidate_valid;
  logic [2:0]  candidate_age;
  logic        qualified;
  logic        matched;
  logic [15:0] marker_seen;
  logic        restart;
  logic        errors_held;

  // applied code
  logic settling_last;

  delay_stepper stepper (
    .clock         (clock),
    .reset_n       (reset_n),
    .target        (target),
    .restart       (restart),
    .applied       (delay_code),
    .settling_last (settling_last)
  );

  // window end and code choice
  logic [15:0] window_errors;
  logic [15:0] lane_pass;
  logic        all_pass;
  logic        window_last;
  logic        choice_start;
  logic        choice_done;
  logic [5:0]  choice_code;
  logic        choice_estimated;
  logic        choice_failure;

  assign window_errors = error_seen | lane_error;
  assign lane_pass     = live & ~window_errors;
  assign all_pass      = (lane_pass | ~live) == 16'hFFFF;
  assign window_last   = state == SWEEP_COUNT && window_count == window_length - 10'd1;
  assign choice_start  = command_strobe && command == COMMAND_SWEEP;

  code_choice choice (
    .clock     (clock),
    .reset_n   (reset_n),
    .start     (choice_start),
    .valid     (window_last),
    .pass      (all_pass),
    .done      (choice_done),
    .code      (choice_code),
    .estimated (choice_estimated),
    .failure   (choice_failure)
  );

  // slip snapshot: every live marker found and no two starts 32 UI apart or
  // more, which can only be one in 0 to 15 and one in 32 to 47 at the same
  // place in its word or later. The slips serve as the candidate and are
  // kept when the snapshot four words later gives the same starts.
  // The rule is built from sets, not from a minimum: early_at and late_at
  // mark the in-word places of the live starts in 0 to 15 and in 32 to 47,
  // early_by[i] says some early start lies at place i or before, and a late
  // start at a place with early_by set is too late. About eleven gate levels
  // against twenty for a tree of comparisons, which missed setup at slow.
  logic [15:0] early_at;
  logic [15:0] late_at;
  logic [15:0] early_by;
  logic        all_found;
  logic        qualifies;
  logic        confirms;

  always_comb begin
    early_at = 16'd0;
    late_at  = 16'd0;
    for (int lane = 0; lane < 16; lane++) begin
      if (live[lane] && marker_position[6*lane + 4 +: 2] == 2'b00) begin
        early_at[marker_position[6*lane +: 4]] = 1'b1;
      end
      if (live[lane] && marker_position[6*lane + 4 +: 2] == 2'b10) begin
        late_at[marker_position[6*lane +: 4]] = 1'b1;
      end
    end
  end

  for (genvar place = 0; place < 16; place++) begin : early_prefix
    assign early_by[place] = |early_at[place:0];  // a wide OR each, not a chain
  end

  always_comb begin
    all_found = (marker_found & live) == live;
    confirms  = 1'b1;
    for (int lane = 0; lane < 16; lane++) begin
      if (live[lane] && marker_position[6*lane +: 6] != slips[6*lane +: 6]) begin
        confirms = 1'b0;
      end
    end
  end

  assign qualifies = all_found && (late_at & early_by) == 16'd0;

  // the slips take every clock's starts until a set of them is found to qualify a clock
  // later, and the comparison four clocks on is registered too, so the spread rule and
  // the comparison end at one flop each and not at the 96 slip flops. The pattern repeats
  // every four clocks, so the starts then equal the slips.
  logic write_slips;

  assign write_slips = state == SLIP_SEARCH && !candidate_valid && !qualified;

  // cross-bit check
  logic        check_start;
  logic        check_stop;
  logic        check_finished;
  logic [15:0] check_live;

  assign check_start = command_strobe && command == COMMAND_CHECK && command_live != 16'd0;
  assign check_stop  = command_strobe && (command == COMMAND_SWEEP || command == COMMAND_SLIP_SEARCH
                                          || command == COMMAND_APPLY_CODE || command == COMMAND_ABORT
                                          || command == COMMAND_CHECK);
  assign check_live  = check_start ? command_live : live;

  cross_bit_checker cross_check (
    .clock    (clock),
    .reset_n  (reset_n),
    .start    (check_start),
    .stop     (check_stop),
    .live     (check_live),
    .states   (checker_states),
    .finished (check_finished),
    .skewed   (skewed)
  );

  logic phase_expired;

  always_comb begin
    case (state)
      SWEEP_MOVE, SWEEP_COUNT, SWEEP_CHOOSE, SWEEP_SETTLE: phase_expired = phase_count == sweep_timeout;
      SLIP_SETTLE, SLIP_SEARCH:                            phase_expired = phase_count == slip_timeout;
      default:                                             phase_expired = 1'b0;
    endcase
  end

  // the error counts stop on the snapshot's own clock and stay until a clear
  logic snapshot;

  assign busy          = state != IDLE;
  assign snapshot      = command_strobe && command == COMMAND_SNAPSHOT;
  assign clear_errors  = command_strobe && command == COMMAND_CLEAR_ERRORS;
  assign hold_errors   = errors_held || snapshot;
  assign marker_search = state == SLIP_SEARCH;
  assign progress      = window_last || state == SLIP_SEARCH || state == CHECK;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state            <= IDLE;
      live             <= '0;
      window_length    <= 10'd256;
      sweep_timeout    <= 16'd40000;
      slip_timeout     <= 16'd512;
      phase_count      <= '0;
      target           <= '0;
      restart          <= 1'b0;
      code_index       <= '0;
      window_count     <= '0;
      error_seen       <= '0;
      ever_passed      <= '0;
      pass_map         <= '0;
      dead             <= '0;
      sweep_done       <= 1'b0;
      done             <= 1'b0;
      failure          <= 1'b0;
      timeout          <= 1'b0;
      estimated        <= 1'b0;
      spread           <= 1'b0;
      skew             <= 1'b0;
      was_reset        <= 1'b1;
      training_count   <= '0;
      training_running <= 1'b0;
      training_clocks  <= '0;
      candidate_valid  <= 1'b0;
      candidate_age    <= '0;
      qualified        <= 1'b0;
      matched          <= 1'b0;
      marker_seen      <= '0;
      slips            <= '0;
      errors_held      <= 1'b0;
    end else begin
      restart <= 1'b0;
      qualified <= write_slips && qualifies;
      matched   <= confirms && all_found;

      if (training_running && training_count != 17'h1FFFF) begin
        training_count <= training_count + 17'd1;
      end
      if (state != IDLE) begin
        phase_count <= phase_count + 16'd1;
      end

      case (state)
        SWEEP_MOVE: begin
          if (settling_last) begin
            state        <= SWEEP_COUNT;
            window_count <= '0;
            error_seen   <= '0;
          end
        end

        SWEEP_COUNT: begin
          error_seen   <= window_errors;
          window_count <= window_count + 10'd1;
          if (window_last) begin
            pass_map[code_index] <= all_pass;
            ever_passed          <= ever_passed | lane_pass;
            if (code_index == 6'd63) begin
              state <= SWEEP_CHOOSE;
            end else begin
              code_index <= code_index + 6'd1;
              target     <= code_index + 6'd1;
              state      <= SWEEP_MOVE;
            end
          end
        end

        SWEEP_CHOOSE: begin
          // a bit left out of this sweep keeps the flag of the sweep that found it dead
          dead <= (dead & ~live) | (live & ~ever_passed);
          if (!choice_done) begin
            state <= SWEEP_CHOOSE;
          end else if (choice_failure) begin
            failure <= 1'b1;
            state   <= IDLE;
          end else begin
            estimated <= choice_estimated;
            target    <= choice_code;
            restart   <= 1'b1;
            state     <= SWEEP_SETTLE;
          end
        end

        SWEEP_SETTLE: begin
          if (settling_last) begin
            sweep_done <= 1'b1;
            state      <= IDLE;
          end
        end

        SLIP_SETTLE: begin
          if (settling_last) begin
            candidate_valid <= 1'b0;
            state           <= SLIP_SEARCH;
          end
        end

        SLIP_SEARCH: begin
          marker_seen <= marker_seen | (marker_found & live);
          if (write_slips) begin
            for (int lane = 0; lane < 16; lane++) begin
              if (live[lane]) begin
                slips[6*lane +: 6] <= marker_position[6*lane +: 6];
              end
            end
          end
          if (candidate_valid) begin
            if (candidate_age == 3'd5) begin
              candidate_valid <= 1'b0;
              if (matched) begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end else begin
              candidate_age <= candidate_age + 3'd1;
            end
          end else if (qualified) begin
            candidate_valid <= 1'b1;
            candidate_age   <= 3'd2;
          end
        end

        APPLY: begin
          if (settling_last) begin
            state <= IDLE;
          end
        end

        CHECK: begin
          if (check_finished) begin
            skew             <= skewed != 16'd0;
            training_running <= 1'b0;
            state            <= IDLE;
          end
        end

        default: ;
      endcase

      // a slip search whose every live marker was seen failed on the spread, and flags no bit
      if (phase_expired) begin
        timeout <= 1'b1;
        state   <= IDLE;
        if (state == SLIP_SEARCH || state == SLIP_SETTLE) begin
          if ((live & ~(marker_seen | marker_found)) == 16'd0) begin
            spread <= 1'b1;
          end else begin
            dead <= dead | (live & ~(marker_seen | marker_found));
          end
        end
      end

      if (command_strobe) begin
        case (command)
          COMMAND_SWEEP: begin
            live             <= command_live;
            window_length    <= command_window;
            sweep_timeout    <= command_sweep_timeout;
            slip_timeout     <= command_slip_timeout;
            sweep_done       <= 1'b0;
            done             <= 1'b0;
            timeout          <= 1'b0;
            estimated        <= 1'b0;
            spread           <= 1'b0;
            skew             <= 1'b0;
            dead             <= dead & ~command_live;
            ever_passed      <= '0;
            pass_map         <= '0;
            phase_count      <= '0;
            code_index       <= '0;
            target           <= '0;
            restart          <= 1'b1;
            training_running <= 1'b1;
            if (!command_continue) begin
              training_count <= '0;
              was_reset      <= 1'b0;
            end
            if (command_live == 16'd0) begin
              failure <= 1'b1;
              state   <= IDLE;
            end else begin
              failure <= 1'b0;
              state   <= SWEEP_MOVE;
            end
          end

          COMMAND_SLIP_SEARCH: begin
            live          <= command_live;
            window_length <= command_window;
            sweep_timeout <= command_sweep_timeout;
            slip_timeout  <= command_slip_timeout;
            done          <= 1'b0;
            timeout       <= 1'b0;
            spread        <= 1'b0;
            skew          <= 1'b0;
            dead          <= dead & ~command_live;
            marker_seen   <= '0;
            phase_count   <= '0;
            restart       <= 1'b1;
            if (command_live == 16'd0) begin
              failure <= 1'b1;
              state   <= IDLE;
            end else begin
              failure <= 1'b0;
              state   <= SLIP_SETTLE;
            end
          end

          COMMAND_APPLY_CODE: begin
            target      <= command_code;
            restart     <= 1'b1;
            phase_count <= '0;
            state       <= APPLY;
          end

          COMMAND_SNAPSHOT: begin
            training_clocks <= training_count;
            errors_held     <= 1'b1;
          end

          COMMAND_CLEAR_ERRORS: begin
            errors_held <= 1'b0;
          end

          COMMAND_ABORT: begin
            training_running <= 1'b0;
            state            <= IDLE;
          end

          COMMAND_CHECK: begin
            live          <= command_live;
            window_length <= command_window;
            sweep_timeout <= command_sweep_timeout;
            slip_timeout  <= command_slip_timeout;
            skew          <= 1'b0;
            if (command_live == 16'd0) begin
              failure <= 1'b1;
              state   <= IDLE;
            end else begin
              state <= CHECK;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
