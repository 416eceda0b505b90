`timescale 1ns / 1ps

// the cross-bit check after a slip search over ideal lines, an abort of a
// running sweep, and command polls on an APB clock faster than the logic's
module check_test;

  `include "link_harness.svh"

  initial begin
    logic [31:0] status;
    logic [31:0] skewed;
    logic [31:0] first;
    logic [31:0] second;
    int seed;
    int wrong;
    int trials;
    int used;
    seed = 5;

    for (int lane = 0; lane < 16; lane++) skew[lane] = 2 + $urandom(seed) % 14;
    offset = 9;
    reset_all();

    // every bit aligned: nothing reported
    train_link(16'hFFFF, status);
    cross_check(16'hFFFF, status, skewed);
    report("check_clean", status[3] && !status[9] && skewed[15:0] == 16'd0,
           $sformatf("status %h, RX_SKEW %h", status, skewed));

    // bit 7 one UI early, then bit 5 one word late, each reported alone
    skew[7] = skew[7] - 1;
    repeat (8) @(posedge word_clock);
    cross_check(16'hFFFF, status, skewed);
    report("check_skew_one_ui", status[9] && skewed[15:0] == 16'h0080,
           $sformatf("status %h, RX_SKEW %h", status, skewed));
    skew[7] = skew[7] + 1;
    skew[5] = skew[5] + 16;
    repeat (8) @(posedge word_clock);
    cross_check(16'hFFFF, status, skewed);
    report("check_skew_one_word", status[9] && skewed[15:0] == 16'h0020,
           $sformatf("status %h, RX_SKEW %h", status, skewed));
    skew[5] = skew[5] - 16;

    // bit 0 dead and left out: the lowest live bit is the reference, and a clean link passes
    replaced = 16'h0001;
    train_link(16'hFFFE, status);
    cross_check(16'hFFFE, status, skewed);
    report("check_clean_dead_bit_0", status[3] && !status[9] && skewed[15:0] == 16'd0,
           $sformatf("status %h, RX_SKEW %h", status, skewed));
    skew[9] = skew[9] + 32;
    repeat (8) @(posedge word_clock);
    cross_check(16'hFFFE, status, skewed);
    report("check_skew_two_words_dead_bit_0", status[9] && skewed[15:0] == 16'h0200,
           $sformatf("status %h, RX_SKEW %h", status, skewed));
    skew[9] = skew[9] - 32;
    replaced = '0;

    // ABORT reaches a running sweep and stops the training-clock count
    apb_write(1'b1, 12'h00C, 32'hFFFF);
    apb_write(1'b1, 12'h010, 32'd64);
    tx_pattern(2'd1);
    rx_give(4'd1);
    repeat (500) @(posedge rx_logic_clock);
    rx_wait(1, skewed, used);
    rx_command(3'd6, 100, status);
    rx_command(3'd4, 100, first);
    apb_read(1'b1, 12'h034, first);
    repeat (300) @(posedge rx_logic_clock);
    rx_command(3'd4, 100, second);
    apb_read(1'b1, 12'h034, second);
    report("abort_during_sweep", skewed[1] && !status[0] && !status[1] && first == second && first > 400
           && first < 700,
           $sformatf("status %h before and %h after the abort, training clocks %0d and %0d, 300 clocks apart",
                     skewed, status, first, second));

    // with an APB clock of 3 to 7 ns, PENDING clears only on a status that shows the sweep
    apb_write(1'b1, 12'h010, 32'd16);
    wrong = 0;
    trials = 0;
    for (int period = 3; period <= 7; period++) begin
      pclk_half_period = period / 2.0;
      for (int trial = 0; trial < 8; trial++) begin
        repeat (1 + $urandom(seed) % 13) @(posedge pclk);
        #($urandom(seed) % 5 * 0.37);
        rx_give(4'd1);
        status = 32'd1;
        while (status[0]) apb_read(1'b1, 12'h008, status);
        trials++;
        if (!status[1]) begin
          wrong++;
          $display("period %0d ns, trial %0d: status %h once PENDING cleared", period, trial, status);
        end
        rx_command(3'd6, 100, status);
      end
    end
    pclk_half_period = 5.0;
    report("pending_fast_apb_clock", wrong == 0,
           $sformatf("%0d of %0d sweeps not busy once PENDING cleared", wrong, trials));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
