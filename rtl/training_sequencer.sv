`default_nettype none

module training_sequencer (
  input  wire logic        clock,
  input  wire logic        reset_n,

  input  wire logic        command_strobe,
  input  wire logic [3:0]  command,
  input  wire logic        command_continue,
  input  wire logic [16:0] command_live,
  input  wire logic [9:0]  command_window,
  input  wire logic [15:0] command_sweep_timeout,
  input  wire logic [15:0] command_slip_timeout,
  input  wire logic [5:0]  command_code,
  input  wire logic [4:0]  command_repair,
  input  wire logic [5:0]  command_span,
  input  wire logic [15:0] command_recentre_timeout,

  input  wire logic [16:0] lane_error,
  input  wire logic [15:0] marker_found,
  input  wire logic [95:0] marker_position,
  input  wire logic [111:0] checker_states,

  output logic      [5:0]  delay_code,
  output logic      [5:0]  target,
  output logic      [95:0] slips,
  output logic      [4:0]  repair,
  output logic      [319:0] record,
  output logic      [63:0] pass_map,
  output logic      [16:0] dead,
  output logic      [15:0] skewed,
  output logic      [11:0] walls,
  output logic             busy,
  output logic             sweep_done,
  output logic             done,
  output logic             failure,
  output logic             timeout,
  output logic             estimated,
  output logic             spread,
  output logic             skew,
  output logic             errors,
  output logic             centred,
  output logic             was_reset,
  output logic             progress,
  output logic             marker_search,
  output logic             hold_errors,
  output logic             clear_errors,
  output logic      [16:0] training_clocks
);

  localparam logic [3:0] COMMAND_SWEEP        = 4'd1;
  localparam logic [3:0] COMMAND_SLIP_SEARCH  = 4'd2;
  localparam logic [3:0] COMMAND_APPLY_CODE   = 4'd3;
  localparam logic [3:0] COMMAND_SNAPSHOT     = 4'd4;
  localparam logic [3:0] COMMAND_CLEAR_ERRORS = 4'd5;
  localparam logic [3:0] COMMAND_ABORT        = 4'd6;
  localparam logic [3:0] COMMAND_CHECK        = 4'd7;
  localparam logic [3:0] COMMAND_RECENTRE     = 4'd8;

  localparam logic [4:0] REPAIR_KEEP     = 5'd30;
  localparam logic [4:0] RECORD_MANY     = 5'd30;
  localparam logic [4:0] RECORD_ALL_PASS = 5'd31;

  typedef enum logic [3:0] {
    IDLE,
    SWEEP_MOVE,
    SWEEP_COUNT,
    SWEEP_CHOOSE,
    SWEEP_SETTLE,
    SLIP_SETTLE,
    SLIP_SEARCH,
    APPLY,
    CHECK,
    CHECK_COUNT,
    RECENTRE_MOVE,
    RECENTRE_COUNT,
    RECENTRE_SETTLE
  } state_type;

  // re-centring visits the present code, then steps right, then left
  typedef enum logic [1:0] {
    PRESENT,
    RIGHT,
    LEFT
  } side_type;

  state_type   state;
  side_type    side;
  logic [16:0] live;
  logic [9:0]  window_length;
  logic [15:0] sweep_timeout;
  logic [15:0] slip_timeout;
  logic [15:0] phase_count;
  logic [5:0]  code_index;
  logic [9:0]  window_count;
  logic [16:0] error_seen;
  logic [16:0] ever_passed;
  logic [5:0]  span;
  logic [15:0] recentre_timeout;
  logic [5:0]  origin;
  logic [5:0]  stepped;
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
  logic [16:0] window_errors;
  logic [16:0] lane_pass;
  logic [16:0] failed;
  logic [4:0]  failed_index;
  logic [4:0]  record_entry;
  logic        all_pass;
  logic        window_last;
  logic        count_last;
  logic        choice_start;
  logic        choice_done;
  logic [5:0]  choice_code;
  logic        choice_estimated;
  logic        choice_failure;

  // the AND that chooses the code leaves out the spare, physical bit 16
  assign window_errors = error_seen | lane_error;
  assign lane_pass     = live & ~window_errors;
  assign failed        = live & window_errors;
  assign all_pass      = failed[15:0] == 16'd0;
  assign count_last    = window_count == window_length - 10'd1;
  assign window_last   = state == SWEEP_COUNT && count_last;

  // the sweep's record of each code: every live bit passed, or the one bit
  // that failed, or more than one failed
  always_comb begin
    failed_index = '0;
    for (int lane = 0; lane < 17; lane++) begin
      if (failed[lane]) begin
        failed_index = 5'(lane);
      end
    end
  end

  assign record_entry = (failed == 17'd0)                  ? RECORD_ALL_PASS
                      : ((failed & (failed - 17'd1)) != 0) ? RECORD_MANY
                      : failed_index;

  for (genvar code = 0; code < 64; code++) begin : pass_codes
    assign pass_map[code] = record[5*code +: 5] == RECORD_ALL_PASS || record[5*code +: 5] == 5'd16;
  end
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

  // the physical lines of logical bits under a repair, so that a slip search
  // judges and clears the flags of the lines it uses and keeps a repaired line's
  function automatic logic [16:0] on_lines(input logic [15:0] bits, input logic [4:0] shift);
    logic [16:0] lines;
    lines = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (bits[lane]) begin
        lines[(shift <= 5'(lane)) ? lane + 1 : lane] = 1'b1;
      end
    end
    return lines;
  endfunction

  logic [4:0] repair_next;

  assign repair_next = (command_repair != REPAIR_KEEP) ? command_repair : repair;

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
    all_found = (marker_found & live[15:0]) == live[15:0];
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

  assign check_start = command_strobe && command == COMMAND_CHECK && command_live[15:0] != 16'd0;
  assign check_stop  = command_strobe && (command == COMMAND_SWEEP || command == COMMAND_SLIP_SEARCH
                                          || command == COMMAND_APPLY_CODE || command == COMMAND_ABORT
                                          || command == COMMAND_CHECK || command == COMMAND_RECENTRE);
  assign check_live  = check_start ? command_live[15:0] : live[15:0];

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
      RECENTRE_MOVE, RECENTRE_COUNT, RECENTRE_SETTLE:      phase_expired = phase_count == recentre_timeout;
      default:                                             phase_expired = 1'b0;
    endcase
  end

  // re-centring: a side ends at its first failing code; one that ends at code
  // 0 or 63, or after span passing codes, is cut and makes the centre an estimate
  logic [5:0] right_next;
  logic [5:0] left_next;
  logic       side_more;
  logic       side_cut;
  logic       right_open;
  logic       left_open;
  logic       centre_now;
  side_type   side_next;
  logic [5:0] target_next;
  logic [5:0] stepped_next;
  logic [5:0] centre;

  assign right_next = (side == RIGHT && all_pass) ? target : walls[11:6];
  assign left_next  = (side == LEFT && all_pass) ? target : walls[5:0];
  assign side_more  = all_pass && stepped != span
                      && ((side == RIGHT && target != 6'd63) || (side == LEFT && target != 6'd0));
  assign right_open = origin != 6'd63 && span != 6'd0;
  assign left_open  = origin != 6'd0 && span != 6'd0;
  assign centre     = left_next + 6'((right_next - left_next) >> 1);

  always_comb begin
    side_next    = side;
    target_next  = target;
    stepped_next = stepped + 6'd1;
    centre_now   = 1'b0;
    side_cut     = 1'b0;
    if (side == PRESENT) begin
      if (right_open) begin
        side_next    = RIGHT;
        target_next  = origin + 6'd1;
        stepped_next = 6'd1;
      end else if (left_open) begin
        side_cut     = 1'b1;
        side_next    = LEFT;
        target_next  = origin - 6'd1;
        stepped_next = 6'd1;
      end else begin
        side_cut    = 1'b1;
        centre_now  = 1'b1;
        target_next = centre;
      end
    end else if (side_more) begin
      target_next = (side == RIGHT) ? target + 6'd1 : target - 6'd1;
    end else begin
      // a right side with no left side to follow ends the run at code 0, which is a cut too
      side_cut = all_pass || (side == RIGHT && !left_open);
      if (side == RIGHT && left_open) begin
        side_next    = LEFT;
        target_next  = origin - 6'd1;
        stepped_next = 6'd1;
      end else begin
        centre_now  = 1'b1;
        target_next = centre;
      end
    end
  end

  // the error counts stop on the snapshot's own clock and stay until a clear
  logic snapshot;

  assign busy          = state != IDLE;
  assign snapshot      = command_strobe && command == COMMAND_SNAPSHOT;
  assign clear_errors  = command_strobe && command == COMMAND_CLEAR_ERRORS;
  assign hold_errors   = errors_held || snapshot;
  assign marker_search = state == SLIP_SEARCH;
  assign progress      = window_last || state == SLIP_SEARCH || state == CHECK || state == CHECK_COUNT
                         || (state == RECENTRE_COUNT && count_last);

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
      record           <= '0;
      repair           <= 5'd31;
      dead             <= '0;
      walls            <= '0;
      side             <= PRESENT;
      span             <= 6'd24;
      recentre_timeout <= 16'd8000;
      origin           <= '0;
      stepped          <= '0;
      sweep_done       <= 1'b0;
      done             <= 1'b0;
      failure          <= 1'b0;
      timeout          <= 1'b0;
      estimated        <= 1'b0;
      spread           <= 1'b0;
      skew             <= 1'b0;
      errors           <= 1'b0;
      centred          <= 1'b0;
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
            record[5*code_index +: 5] <= record_entry;
            ever_passed               <= ever_passed | lane_pass;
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
          marker_seen <= marker_seen | (marker_found & live[15:0]);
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

        // the cross-bit check, then one count window with no error on any live bit
        CHECK: begin
          if (check_finished) begin
            skew <= skewed != 16'd0;
            if (skewed != 16'd0) begin
              training_running <= 1'b0;
              state            <= IDLE;
            end else begin
              window_count <= '0;
              error_seen   <= '0;
              state        <= CHECK_COUNT;
            end
          end
        end

        CHECK_COUNT: begin
          error_seen   <= window_errors;
          window_count <= window_count + 10'd1;
          if (count_last) begin
            errors           <= failed != 17'd0;
            training_running <= 1'b0;
            state            <= IDLE;
          end
        end

        RECENTRE_MOVE: begin
          if (settling_last) begin
            state        <= RECENTRE_COUNT;
            window_count <= '0;
            error_seen   <= '0;
          end
        end

        RECENTRE_COUNT: begin
          error_seen   <= window_errors;
          window_count <= window_count + 10'd1;
          if (count_last) begin
            walls <= {right_next, left_next};
            if (side == PRESENT && !all_pass) begin
              failure          <= 1'b1;
              training_clocks  <= training_count;
              training_running <= 1'b0;
              state            <= IDLE;
            end else begin
              side    <= side_next;
              target  <= target_next;
              stepped <= stepped_next;
              restart <= 1'b1;
              if (centre_now) begin
                state <= RECENTRE_SETTLE;
              end else begin
                state <= RECENTRE_MOVE;
              end
              if (side_cut) begin
                estimated <= 1'b1;
              end
            end
          end
        end

        RECENTRE_SETTLE: begin
          if (settling_last) begin
            centred          <= 1'b1;
            training_clocks  <= training_count;
            training_running <= 1'b0;
            state            <= IDLE;
          end
        end

        default: ;
      endcase

      // a slip search whose every live marker was seen failed on the spread, and flags no
      // bit; a re-centring that runs out goes back to the code it started from
      if (phase_expired) begin
        timeout <= 1'b1;
        state   <= IDLE;
        if (state == RECENTRE_MOVE || state == RECENTRE_COUNT || state == RECENTRE_SETTLE) begin
          target           <= origin;
          training_clocks  <= training_count;
          training_running <= 1'b0;
        end
        if (state == SLIP_SEARCH || state == SLIP_SETTLE) begin
          if ((live[15:0] & ~(marker_seen | marker_found)) == 16'd0) begin
            spread <= 1'b1;
          end else begin
            dead <= dead | on_lines(live[15:0] & ~(marker_seen | marker_found), repair);
          end
        end
      end

      // the training commands carry the repair; the code that the core ignores
      // keeps the one in use
      if (command_strobe && (command == COMMAND_SWEEP || command == COMMAND_SLIP_SEARCH
                             || command == COMMAND_APPLY_CODE || command == COMMAND_CHECK)) begin
        repair <= repair_next;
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
            errors           <= 1'b0;
            centred          <= 1'b0;
            dead             <= dead & ~command_live;
            ever_passed      <= '0;
            phase_count      <= '0;
            code_index       <= '0;
            target           <= '0;
            restart          <= 1'b1;
            training_running <= 1'b1;
            if (!command_continue) begin
              training_count <= '0;
              was_reset      <= 1'b0;
            end
            if (command_live == 17'd0) begin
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
            dead          <= dead & ~on_lines(command_live[15:0], repair_next);
            marker_seen   <= '0;
            phase_count   <= '0;
            restart       <= 1'b1;
            if (command_live[15:0] == 16'd0) begin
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
            errors        <= 1'b0;
            if (command_live[15:0] == 16'd0) begin
              failure <= 1'b1;
              state   <= IDLE;
            end else begin
              state <= CHECK;
            end
          end

          // from the code at the delay line; the slips and the repair stay
          COMMAND_RECENTRE: begin
            live             <= command_live;
            window_length    <= command_window;
            span             <= command_span;
            recentre_timeout <= command_recentre_timeout;
            failure          <= 1'b0;
            timeout          <= 1'b0;
            estimated        <= 1'b0;
            centred          <= 1'b0;
            origin           <= delay_code;
            target           <= delay_code;
            walls            <= {delay_code, delay_code};
            side             <= PRESENT;
            phase_count      <= '0;
            restart          <= 1'b1;
            training_count   <= '0;
            training_running <= 1'b1;
            if (command_live[15:0] == 16'd0) begin
              failure <= 1'b1;
              state   <= IDLE;
            end else begin
              state <= RECENTRE_MOVE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
