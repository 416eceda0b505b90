`timescale 1ns / 1ps

module sequencer_test;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        command_strobe = 1'b0;
  logic [3:0]  command = '0;
  logic        command_continue = 1'b0;
  logic [16:0] command_live = '0;
  logic [9:0]  command_window = 10'd8;
  logic [15:0] command_sweep_timeout = 16'd40000;
  logic [15:0] command_slip_timeout = 16'd512;
  logic [5:0]  command_code = '0;
  logic [4:0]  command_repair = 5'd30;
  logic [5:0]  command_span = 6'd24;
  logic [15:0] command_recentre_timeout = 16'd8000;
  logic [16:0] lane_error;
  logic [15:0] marker_found = '0;
  logic [95:0] marker_position = '0;
  logic [111:0] checker_states;

  logic [5:0]  delay_code;
  logic [5:0]  target;
  logic [95:0] slips;
  logic [4:0]  repair;
  logic [319:0] record;
  logic [63:0] pass_map;
  logic [16:0] dead;
  logic [15:0] skewed;
  logic [11:0] walls;
  logic        busy, sweep_done, done, failure, timeout, estimated, spread, skew, errors, centred;
  logic        was_reset, progress;
  logic        marker_search, hold_errors, clear_errors;
  logic [16:0] training_clocks;

  int failures = 0;
  int cases = 0;

  always #4 clock = ~clock;

  training_sequencer sequencer (.*);

  // each lane passes where its map is set; the error follows the applied
  // code three clocks late, as through the deserializer, gearbox, slip and checker
  logic [63:0] lane_map [17];
  logic [16:0] forced_error = '0;
  logic [5:0]  code_delayed [3];

  always @(posedge clock) begin
    code_delayed[0] <= delay_code;
    code_delayed[1] <= code_delayed[0];
    code_delayed[2] <= code_delayed[1];
  end

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      lane_error[lane] = !lane_map[lane][code_delayed[2]] || forced_error[lane];
    end
  end

  // checker states of aligned bits for the cross-bit check: bit b is 8b
  // steps ahead of bit 0, and every state moves 16 steps a clock
  function automatic logic [6:0] advance(input logic [6:0] state, input int steps);
    for (int step = 0; step < steps; step++) state = {state[1] ^ state[0], state[6:1]};
    return state;
  endfunction

  logic [6:0] base_state = 7'h5B;

  always @(posedge clock) base_state <= advance(base_state, 16);

  always_comb begin
    for (int lane = 0; lane < 16; lane++) checker_states[7*lane +: 7] = advance(base_state, 8 * lane);
  end

  function automatic logic [63:0] runs(input int first, input int last);
    logic [63:0] map;
    map = '0;
    for (int c = first; c <= last; c++) map[c] = 1'b1;
    return map;
  endfunction

  task automatic give(input logic [3:0] value, input logic [16:0] live, input logic [5:0] code);
    @(negedge clock);
    command = value;
    command_live = live;
    command_code = code;
    command_strobe = 1'b1;
    @(negedge clock);
    command_strobe = 1'b0;
  endtask

  task automatic wait_idle(output int clocks);
    clocks = 0;
    do begin
      @(negedge clock);
      clocks++;
    end while (busy && clocks < 100000);
  endtask

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) begin
      $display("case %s passed: %s", name, detail);
    end else begin
      failures++;
      $display("case %s failed: %s", name, detail);
    end
  endtask

  task automatic set_maps(input logic [63:0] map);
    for (int lane = 0; lane < 17; lane++) lane_map[lane] = map;
  endtask

  int clocks;
  int wrong;
  logic [4:0] expected;
  logic [5:0] last_seen;
  logic [16:0] dead_before;
  logic [3:0] others [4] = '{4'd4, 4'd5, 4'd6, 4'd8};
  logic [3:0] takers [3] = '{4'd2, 4'd3, 4'd7};
  int step_errors;

  task automatic apply(input logic [5:0] code);
    int used;
    give(4'd3, 17'h0, code);
    wait_idle(used);
  endtask

  task automatic recentre_case(input string name, input logic [5:0] origin, input logic [63:0] map,
                               input bit ok_centred, input logic [5:0] centre, input logic [5:0] left,
                               input logic [5:0] right, input bit cut, output int used);
    apply(origin);
    set_maps(map);
    give(4'd8, 17'h0FFFF, 6'd0);
    wait_idle(used);
    report(name, centred == ok_centred && !failure && !timeout && target == centre && delay_code == centre
           && walls == {right, left} && estimated == cut,
           $sformatf("centred %b estimated %b failure %b time-out %b, code %0d applied %0d, walls %0d to %0d",
                     centred, estimated, failure, timeout, target, delay_code, walls[5:0], walls[11:6]));
  endtask
  logic [5:0] last_code;

  // the applied code never moves more than one LSB a clock
  always @(posedge clock) begin
    #1;
    if (reset_n && delay_code !== last_code && delay_code !== last_code + 6'd1
        && delay_code !== last_code - 6'd1) begin
      step_errors++;
    end
    last_code = delay_code;
  end

  // every count window starts after at least 16 clocks at the target
  int stable_clocks = 0;
  int early_windows = 0;
  int windows = 0;

  always @(posedge clock) begin
    if (sequencer.state == sequencer.SWEEP_MOVE && sequencer.settling_last) begin
      windows++;
      if (stable_clocks < 15) early_windows++;
    end
    stable_clocks = (delay_code == target) ? stable_clocks + 1 : 0;
  end

  initial begin
    step_errors = 0;
    last_code = '0;
    set_maps('0);
    #20 reset_n = 1'b1;

    // AND of two live bits
    set_maps('0);
    lane_map[0] = runs(10, 40);
    lane_map[1] = runs(20, 50);
    give(3'd1, 16'h0003, 6'd0);
    wait_idle(clocks);
    report("sequencer_and_of_live_bits",
           sweep_done && !failure && target == 6'd30 && delay_code == 6'd30 && !estimated
           && pass_map == runs(20, 40) && dead == 17'd0,
           $sformatf("code %0d map %h", target, pass_map));

    // no common passing code with two live bits
    set_maps('0);
    lane_map[0] = runs(0, 20);
    lane_map[1] = runs(30, 50);
    give(3'd1, 16'h0003, 6'd0);
    wait_idle(clocks);
    report("sequencer_no_common_code", failure && !sweep_done && !done && dead == 17'd0,
           $sformatf("failure %b dead %h", failure, dead));

    // a bit that never passes is flagged dead, and a retrain without it succeeds and keeps its flag
    set_maps('0);
    lane_map[0] = runs(10, 40);
    give(3'd1, 16'h0009, 6'd0);
    wait_idle(clocks);
    report("sequencer_dead_bit", failure && dead == 17'h0008,
           $sformatf("failure %b dead %h", failure, dead));
    give(3'd1, 16'h0001, 6'd0);
    wait_idle(clocks);
    report("sequencer_retrain_without_dead_bit", sweep_done && !failure && target == 6'd25 && dead == 17'h0008,
           $sformatf("code %0d dead %h", target, dead));

    // no live bit: a failure at once, without a sweep
    give(3'd1, 17'h00000, 6'd0);
    wait_idle(clocks);
    report("sequencer_no_live_bit", failure && !sweep_done && clocks < 4,
           $sformatf("failure %b after %0d clocks", failure, clocks));

    // slip search with no live bit fails too
    give(3'd2, 16'h0000, 6'd0);
    wait_idle(clocks);
    report("sequencer_slip_no_live_bit", failure && !done, $sformatf("failure %b", failure));

    // cut eye: estimated centre; a sweep of every bit judges bit 3 again and clears its flag
    set_maps(runs(0, 9) | runs(40, 63));
    give(3'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_estimated_centre", sweep_done && estimated && target == 6'd54 && dead == 17'd0,
           $sformatf("code %0d estimated %b dead %h", target, estimated, dead));

    // retraining from code 63: code 0 is counted only once the applied code is there
    give(3'd3, 16'h0000, 6'd63);
    wait_idle(clocks);
    set_maps(runs(0, 5));
    give(3'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_settle_from_63", sweep_done && target == 6'd3 && pass_map == runs(0, 5),
           $sformatf("code %0d map %h", target, pass_map));

    // sweep time-out
    command_sweep_timeout = 16'd500;
    set_maps(runs(10, 40));
    give(3'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_sweep_timeout", timeout && !sweep_done && clocks < 520,
           $sformatf("time-out %b after %0d clocks", timeout, clocks));
    command_sweep_timeout = 16'd40000;

    // the budget: default window from code 63
    give(3'd3, 16'h0000, 6'd63);
    wait_idle(clocks);
    command_window = 10'd256;
    set_maps(runs(0, 63));
    give(3'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    $display("sweep_clocks = %0d", clocks + 1);
    report("sequencer_sweep_budget", sweep_done && clocks + 1 <= 17614,
           $sformatf("%0d word clocks from the command", clocks + 1));

    // record: the one failing bit, the spare among them, more than one, every bit passing
    command_window = 10'd8;
    set_maps(runs(10, 50));
    lane_map[5] = runs(20, 50);
    lane_map[16] = runs(10, 45);
    give(4'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    wrong = 0;
    for (int code = 0; code < 64; code++) begin
      expected = (code < 10 || code > 50) ? 5'd30 : (code < 20) ? 5'd5 : (code > 45) ? 5'd16 : 5'd31;
      if (record[5*code +: 5] !== expected) wrong++;
    end
    report("sequencer_record_narrow_bit", wrong == 0 && sweep_done && pass_map == runs(20, 50)
           && target == 6'd35 && dead == 17'd0,
           $sformatf("%0d entries wrong, code %0d map %h", wrong, target, pass_map));

    // one bit half a UI off empties the AND map; the record names it wherever the others pass
    set_maps(runs(12, 45));
    lane_map[5] = runs(0, 11) | runs(46, 63);
    give(4'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    wrong = 0;
    for (int code = 0; code < 64; code++) begin
      expected = (code >= 12 && code <= 45) ? 5'd5 : 5'd30;
      if (record[5*code +: 5] !== expected) wrong++;
    end
    report("sequencer_record_half_ui_bit", wrong == 0 && failure && !sweep_done && pass_map == 64'd0
           && dead == 17'd0,
           $sformatf("%0d entries wrong, failure %b map %h dead %h", wrong, failure, pass_map, dead));

    // the repair in use follows the field of a sweep, slip search, applied code or check
    // only, and the field 30 keeps it
    set_maps(runs(0, 63));
    wrong = 0;
    command_repair = 5'd7;
    give(4'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    if (repair !== 5'd7) wrong++;
    command_repair = 5'd3;
    foreach (others[i]) begin
      give(others[i], 17'h0FFFF, 6'd0);
      wait_idle(clocks);
      if (repair !== 5'd7) begin
        wrong++;
        $display("command %0d changed the repair to %0d", others[i], repair);
      end
    end
    command_repair = 5'd30;
    foreach (takers[i]) begin
      give(takers[i], 17'h0FFFF, 6'd20);
      wait_idle(clocks);
      if (repair !== 5'd7) begin
        wrong++;
        $display("command %0d with the keep code changed the repair to %0d", takers[i], repair);
      end
    end
    foreach (takers[i]) begin
      command_repair = 5'(9 + i);
      give(takers[i], 17'h0FFFF, 6'd20);
      wait_idle(clocks);
      if (repair !== 5'(9 + i)) begin
        wrong++;
        $display("command %0d did not take the repair %0d: %0d", takers[i], 9 + i, repair);
      end
    end
    command_repair = 5'd16;
    give(4'd7, 17'h0FFFF, 6'd0);
    wait_idle(clocks);
    if (repair !== 5'd16) wrong++;
    command_repair = 5'd31;
    give(4'd2, 17'h0FFFF, 6'd0);
    wait_idle(clocks);
    if (repair !== 5'd31) wrong++;
    command_repair = 5'd30;
    report("sequencer_repair_commands", wrong == 0, $sformatf("%0d wrong repairs", wrong));

    // a slip search under a repair clears and flags the lines of its logical bits, and keeps
    // the repaired line's flag from the sweep
    set_maps(runs(0, 63));
    lane_map[4] = '0;
    command_repair = 5'd31;
    give(4'd1, 17'h1FFFF, 6'd0);
    wait_idle(clocks);
    dead_before = dead;
    command_repair = 5'd4;
    command_slip_timeout = 16'd100;
    give(4'd2, 17'h00010, 6'd0);
    wait_idle(clocks);
    command_slip_timeout = 16'd512;
    command_repair = 5'd30;
    report("sequencer_slip_dead_on_lines", dead_before == 17'h00010 && timeout && dead == 17'h00030,
           $sformatf("dead %h after the sweep, %h after the slip search with bit 4 repaired", dead_before, dead));
    set_maps(runs(0, 63));

    // the check's count window: an error in it sets ERRORS, one during the cross-bit check does not
    command_window = 10'd16;
    give(4'd7, 17'h0FFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_check_clean", !skew && !errors && !failure,
           $sformatf("skew %b errors %b skewed %h", skew, errors, skewed));
    give(4'd7, 17'h0FFFF, 6'd0);
    repeat (20) @(negedge clock);
    forced_error[9] = 1'b1;
    @(negedge clock);
    forced_error[9] = 1'b0;
    wait_idle(clocks);
    report("sequencer_check_error_before_window", !skew && !errors,
           $sformatf("skew %b errors %b", skew, errors));
    give(4'd7, 17'h0FFFF, 6'd0);
    wait (sequencer.state == sequencer.CHECK_COUNT);
    repeat (5) @(negedge clock);
    forced_error[9] = 1'b1;
    @(negedge clock);
    forced_error[9] = 1'b0;
    wait_idle(clocks);
    report("sequencer_check_error_in_window", !skew && errors,
           $sformatf("skew %b errors %b", skew, errors));
    give(4'd7, 17'h1FFFF, 6'd0);
    wait (sequencer.state == sequencer.CHECK_COUNT);
    repeat (5) @(negedge clock);
    forced_error[16] = 1'b1;
    @(negedge clock);
    forced_error[16] = 1'b0;
    wait_idle(clocks);
    report("sequencer_check_spare_error_in_window", !skew && errors,
           $sformatf("skew %b errors %b", skew, errors));

    // re-centring at a window of 64: a centred eye of 30 codes, within the budget
    command_window = 10'd64;
    recentre_case("recentre_centred_eye", 34, runs(20, 49), 1'b1, 34, 20, 49, 1'b0, clocks);
    $display("recentre_clocks = %0d", training_clocks);
    report("recentre_budget", centred && training_clocks < 4000 && training_clocks > 30 * 80,
           $sformatf("%0d logic clocks", training_clocks));
    recentre_case("recentre_drifted_eye", 34, runs(26, 55), 1'b1, 40, 26, 55, 1'b0, clocks);
    recentre_case("recentre_drifted_down", 34, runs(13, 42), 1'b1, 27, 13, 42, 1'b0, clocks);
    recentre_case("recentre_cut_at_63", 55, runs(45, 63), 1'b1, 54, 45, 63, 1'b1, clocks);
    recentre_case("recentre_cut_at_0", 5, runs(0, 12), 1'b1, 6, 0, 12, 1'b1, clocks);
    recentre_case("recentre_stopped_by_span", 31, runs(0, 63), 1'b1, 31, 7, 55, 1'b1, clocks);
    command_span = 6'd10;
    recentre_case("recentre_span_one_side", 20, runs(15, 63), 1'b1, 22, 15, 30, 1'b1, clocks);
    command_span = 6'd24;

    // a present code that fails: FAILURE, and the code stays
    apply(34);
    set_maps(runs(40, 50));
    give(4'd8, 17'h0FFFF, 6'd0);
    wait_idle(clocks);
    repeat (40) @(negedge clock);
    report("recentre_present_code_fails", failure && !centred && !timeout && target == 6'd34
           && delay_code == 6'd34 && training_clocks >= 64 + 16 && training_clocks < 64 + 16 + 8,
           $sformatf("failure %b centred %b code %0d applied %0d, %0d clocks", failure, centred, target, delay_code,
                     training_clocks));

    // the time-out takes the code back to its origin
    command_recentre_timeout = 16'd700;
    apply(31);
    set_maps(runs(0, 63));
    give(4'd8, 17'h0FFFF, 6'd0);
    repeat (650) @(negedge clock);
    last_seen = delay_code;
    wait_idle(clocks);
    repeat (40) @(negedge clock);
    report("recentre_timeout_back_to_origin", timeout && !centred && target == 6'd31 && delay_code == 6'd31
           && last_seen != 6'd31 && clocks < 60 && training_clocks >= 700 && training_clocks < 704,
           $sformatf("time-out %b centred %b, code %0d before the time-out, then %0d, %0d clocks", timeout, centred,
                     last_seen, delay_code, training_clocks));
    command_recentre_timeout = 16'd8000;

    // a core reset takes the repair back to none and sets RESET
    command_repair = 5'd6;
    give(4'd3, 17'h0, 6'd10);
    wait_idle(clocks);
    @(negedge clock);
    reset_n = 1'b0;
    repeat (2) @(negedge clock);
    report("sequencer_core_reset_repair", repair === 5'd31 && was_reset,
           $sformatf("repair %0d reset %b", repair, was_reset));
    reset_n = 1'b1;
    command_repair = 5'd30;

    report("sequencer_settle_at_target", early_windows == 0 && windows > 400,
           $sformatf("%0d of %0d count windows began less than 16 clocks after the arrival",
                     early_windows, windows));
    report("sequencer_code_steps", step_errors == 0,
           $sformatf("%0d applied-code moves larger than one LSB", step_errors));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
