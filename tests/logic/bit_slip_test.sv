`timescale 1ns / 1ps

module bit_slip_test;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic [15:0] word = '0;
  logic [5:0]  slip = '0;
  logic [47:0] held;
  logic [15:0] slipped;
  logic        error;
  logic [15:0] checker_word = '0;
  logic        checker_error;

  int failures = 0;
  int cases = 0;

  always #4 clock = ~clock;

  bit_slip selector (
    .clock   (clock),
    .reset_n (reset_n),
    .word    (word),
    .slip    (slip),
    .held    (held),
    .slipped (slipped)
  );

  prbs_checker after_slip (
    .clock   (clock),
    .reset_n (reset_n),
    .word    (slipped),
    .error   (error)
  );

  prbs_checker lone (
    .clock   (clock),
    .reset_n (reset_n),
    .word    (checker_word),
    .error   (checker_error)
  );

  `include "prbs_stream.svh"

  localparam int WORDS = 40;

  logic [16*WORDS-1:0] stream;

  task automatic slip_case(input int s);
    int wrong_words;
    int error_words;
    logic [15:0] expected;
    wrong_words = 0;
    error_words = 0;
    reset_n = 1'b0;
    slip = 6'(s);
    #10 reset_n = 1'b1;
    for (int k = 0; k < WORDS; k++) begin
      @(negedge clock);
      word = stream[16*k +: 16];
      @(posedge clock);
      #1;
      if (k >= 3) begin
        expected = stream[16*(k - 3) + s +: 16];
        if (slipped !== expected) wrong_words++;
      end
      // the checker's flag is a clock behind, and needs one word of history
      if (k >= 5 && error !== 1'b0) error_words++;
    end
    cases++;
    if (wrong_words != 0 || error_words != 0) begin
      failures++;
      $display("case bit_slip_%0d failed: %0d wrong words, %0d words with PRBS errors",
               s, wrong_words, error_words);
    end else begin
      $display("case bit_slip_%0d passed", s);
    end
  endtask

  task automatic checker_case(input string name, input int kind, input bit expect_errors);
    int error_words;
    logic [6:0] state;
    error_words = 0;
    state = 7'h7F;
    reset_n = 1'b0;
    #10 reset_n = 1'b1;
    for (int k = 0; k < 30; k++) begin
      @(negedge clock);
      case (kind)
        0: checker_word = 16'h0000;
        1: checker_word = 16'hFFFF;
        2: {state, checker_word} = prbs_step(state);
        default: begin
          {state, checker_word} = prbs_step(state);
          if (k == 12) checker_word[7] = ~checker_word[7];
        end
      endcase
      @(posedge clock);
      #1;
      if (k >= 3 && checker_error) error_words++;
    end
    cases++;
    if (expect_errors ? (kind == 3 ? error_words == 0 : error_words < 26) : error_words != 0) begin
      failures++;
      $display("case %s failed: %0d words with errors", name, error_words);
    end else begin
      $display("case %s passed: %0d words with errors", name, error_words);
    end
  endtask

  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int k = 0; k < WORDS; k++) {state, stream[16*k +: 16]} = prbs_step(state);

    for (int s = 0; s < 48; s++) slip_case(s);

    checker_case("checker_stuck_low", 0, 1);
    checker_case("checker_stuck_high", 1, 1);
    checker_case("checker_clean_prbs7", 2, 0);
    checker_case("checker_one_bit_error", 3, 1);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
