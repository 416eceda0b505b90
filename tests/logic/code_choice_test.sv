`timescale 1ns / 1ps

module code_choice_test;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic       start = 1'b0;
  logic       valid = 1'b0;
  logic       pass = 1'b0;
  logic       done;
  logic [5:0] code;
  logic       estimated;
  logic       failure;

  int failures = 0;
  int cases = 0;

  always #4 clock = ~clock;

  code_choice choice (
    .clock     (clock),
    .reset_n   (reset_n),
    .start     (start),
    .valid     (valid),
    .pass      (pass),
    .done      (done),
    .code      (code),
    .estimated (estimated),
    .failure   (failure)
  );

  function automatic logic [63:0] runs(input int first, input int last);
    logic [63:0] map;
    map = '0;
    for (int c = first; c <= last; c++) map[c] = 1'b1;
    return map;
  endfunction

  task automatic run_case(input string name, input logic [63:0] map, input int expected_code,
                          input bit expected_estimated, input bit expected_failure);
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    for (int c = 0; c < 64; c++) begin
      valid = 1'b1;
      pass = map[c];
      @(negedge clock);
      valid = 1'b0;
      // gaps between codes, as in a sweep
      repeat (c % 3) @(negedge clock);
    end
    cases++;
    if (done !== 1'b1 || failure !== expected_failure
        || (!expected_failure && (code !== 6'(expected_code) || estimated !== expected_estimated))) begin
      failures++;
      $display("case %s failed: code %0d estimated %b failure %b done %b, expected %0d %b %b",
               name, code, estimated, failure, done, expected_code, expected_estimated,
               expected_failure);
    end else begin
      $display("case %s passed", name);
    end
  endtask

  initial begin
    #10 reset_n = 1'b1;
    // L = 10, R = 24: 15 codes into the right run from code 39
    run_case("code_choice_split_right_longer", runs(0, 9) | runs(40, 63), 54, 1, 0);
    // L = 30, R = 14: 19 codes into the left run from code 30
    run_case("code_choice_split_left_longer", runs(0, 29) | runs(50, 63), 11, 1, 0);
    // L = R = 12: a tie goes to the left run
    run_case("code_choice_split_equal", runs(0, 11) | runs(52, 63), 3, 1, 0);
    run_case("code_choice_two_full_eyes", runs(5, 20) | runs(31, 40), 12, 0, 0);
    run_case("code_choice_two_full_eyes_second_longer", runs(3, 9) | runs(20, 45), 32, 0, 0);
    // R = 14: 7 codes into the run from code 49
    run_case("code_choice_touching_63_only", runs(50, 63), 56, 1, 0);
    run_case("code_choice_touching_0_only", runs(0, 11), 6, 1, 0);
    run_case("code_choice_three_eyes", runs(2, 8) | runs(15, 24) | runs(35, 56), 45, 0, 0);
    run_case("code_choice_bounded_beats_end_runs", runs(0, 20) | runs(30, 35) | runs(50, 63), 32, 0, 0);
    run_case("code_choice_equal_eyes_first", runs(4, 13) | runs(30, 39), 8, 0, 0);
    run_case("code_choice_single_code", runs(10, 10), 10, 0, 0);
    run_case("code_choice_one_end_code", runs(63, 63), 63, 1, 0);
    run_case("code_choice_all_pass", runs(0, 63), 31, 1, 0);
    run_case("code_choice_no_passing_code", 64'd0, 0, 0, 1);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
