`timescale 1ns / 1ps

module sequencer_test;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        command_strobe = 1'b0;
  logic [2:0]  command = '0;
  logic        command_continue = 1'b0;
  logic [15:0] command_live = '0;
  logic [9:0]  command_window = 10'd8;
  logic [15:0] command_sweep_timeout = 16'd40000;
  logic [15:0] command_slip_timeout = 16'd512;
  logic [5:0]  command_code = '0;
  logic [15:0] lane_error;
  logic [15:0] marker_found = '0;
  logic [95:0] marker_position = '0;
  logic [111:0] checker_states = '0;

  logic [5:0]  delay_code;
  logic [5:0]  target;
  logic [95:0] slips;
  logic [63:0] pass_map;
  logic [15:0] dead;
  logic [15:0] skewed;
  logic        busy, sweep_done, done, failure, timeout, estimated, spread, skew, was_reset, progress;
  logic        marker_search, hold_errors, clear_errors;
  logic [16:0] training_clocks;

  int failures = 0;
  int cases = 0;

  always #4 clock = ~clock;

  training_sequencer sequencer (.*);

  // each lane passes where its map is set; the error follows the applied
  // code three clocks late, as through the deserializer, gearbox, slip and checker
  logic [63:0] lane_map [16];
  logic [5:0]  code_delayed [3];

  always @(posedge clock) begin
    code_delayed[0] <= delay_code;
    code_delayed[1] <= code_delayed[0];
    code_delayed[2] <= code_delayed[1];
  end

  always_comb begin
    for (int lane = 0; lane < 16; lane++) begin
      lane_error[lane] = !lane_map[lane][code_delayed[2]];
    end
  end

  function automatic logic [63:0] runs(input int first, input int last);
    logic [63:0] map;
    map = '0;
    for (int c = first; c <= last; c++) map[c] = 1'b1;
    return map;
  endfunction

  task automatic give(input logic [2:0] value, input logic [15:0] live, input logic [5:0] code);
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
    for (int lane = 0; lane < 16; lane++) lane_map[lane] = map;
  endtask

  int clocks;
  int step_errors;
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
           && pass_map == runs(20, 40) && dead == 16'd0,
           $sformatf("code %0d map %h", target, pass_map));

    // no common passing code with two live bits
    set_maps('0);
    lane_map[0] = runs(0, 20);
    lane_map[1] = runs(30, 50);
    give(3'd1, 16'h0003, 6'd0);
    wait_idle(clocks);
    report("sequencer_no_common_code", failure && !sweep_done && !done && dead == 16'd0,
           $sformatf("failure %b dead %h", failure, dead));

    // a bit that never passes is flagged dead, and a retrain without it succeeds and keeps its flag
    set_maps('0);
    lane_map[0] = runs(10, 40);
    give(3'd1, 16'h0009, 6'd0);
    wait_idle(clocks);
    report("sequencer_dead_bit", failure && dead == 16'h0008,
           $sformatf("failure %b dead %h", failure, dead));
    give(3'd1, 16'h0001, 6'd0);
    wait_idle(clocks);
    report("sequencer_retrain_without_dead_bit", sweep_done && !failure && target == 6'd25 && dead == 16'h0008,
           $sformatf("code %0d dead %h", target, dead));

    // no live bit: a failure at once, without a sweep
    give(3'd1, 16'h0000, 6'd0);
    wait_idle(clocks);
    report("sequencer_no_live_bit", failure && !sweep_done && clocks < 4,
           $sformatf("failure %b after %0d clocks", failure, clocks));

    // slip search with no live bit fails too
    give(3'd2, 16'h0000, 6'd0);
    wait_idle(clocks);
    report("sequencer_slip_no_live_bit", failure && !done, $sformatf("failure %b", failure));

    // cut eye: estimated centre; a sweep of every bit judges bit 3 again and clears its flag
    set_maps(runs(0, 9) | runs(40, 63));
    give(3'd1, 16'hFFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_estimated_centre", sweep_done && estimated && target == 6'd54 && dead == 16'd0,
           $sformatf("code %0d estimated %b dead %h", target, estimated, dead));

    // retraining from code 63: code 0 is counted only once the applied code is there
    give(3'd3, 16'h0000, 6'd63);
    wait_idle(clocks);
    set_maps(runs(0, 5));
    give(3'd1, 16'hFFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_settle_from_63", sweep_done && target == 6'd3 && pass_map == runs(0, 5),
           $sformatf("code %0d map %h", target, pass_map));

    // sweep time-out
    command_sweep_timeout = 16'd500;
    set_maps(runs(10, 40));
    give(3'd1, 16'hFFFF, 6'd0);
    wait_idle(clocks);
    report("sequencer_sweep_timeout", timeout && !sweep_done && clocks < 520,
           $sformatf("time-out %b after %0d clocks", timeout, clocks));
    command_sweep_timeout = 16'd40000;

    // the budget: default window from code 63
    give(3'd3, 16'h0000, 6'd63);
    wait_idle(clocks);
    command_window = 10'd256;
    set_maps(runs(0, 63));
    give(3'd1, 16'hFFFF, 6'd0);
    wait_idle(clocks);
    $display("sweep_clocks = %0d", clocks + 1);
    report("sequencer_sweep_budget", sweep_done && clocks + 1 <= 17614,
           $sformatf("%0d word clocks from the command", clocks + 1));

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
