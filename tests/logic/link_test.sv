`timescale 1ns / 1ps

// tx_top and rx_top joined only by ideal lines: each bit is delayed by a
// common offset of 0 to 15 UI (the RX divider's start phase against the TX
// framing) plus its own skew of 0 to 15 UI
module link_test;

  `include "link_harness.svh"

  task automatic slip_search(input logic [15:0] live, output logic [31:0] status);
    apb_write(1'b1, 12'h00C, {16'd0, live});
    tx_pattern(2'd2);
    repeat (10) @(posedge pclk);
    rx_command(3'd2, 5000, status);
  endtask

  // bit errors on the given bits, 40 word clocks apart, then time for the
  // checkers and counters to see the last one
  task automatic flip_errors(input logic [15:0] bits, input int count);
    for (int k = 0; k < count; k++) begin
      @(negedge word_clock);
      flip_next = bits;
      repeat (40) @(negedge word_clock);
    end
    repeat (20) @(posedge rx_logic_clock);
  endtask

  initial begin
    logic [31:0] status;
    logic [31:0] value;
    int bad_words;
    int seed;
    int phase_failures;
    int clocks;
    int counted;
    if (!$value$plusargs("seed=%d", seed)) seed = 3;
    reset_all();

    // sweep on PRBS7 over ideal lines: every code passes
    apb_write(1'b1, 12'h010, 32'd2);
    tx_pattern(2'd1);
    rx_command(3'd1, 20000, status);
    apb_read(1'b1, 12'h024, value);
    report("link_sweep", status[2] && status[7] && !status[4] && value[5:0] == 6'd31
           && value[13:8] == 6'd31, $sformatf("status %h code %h", status, value));

    // a TX left on PRBS7 never passes the slip search: every bit flagged at the time-out
    apb_write(1'b1, 12'h018, 32'd200);
    tx_pattern(2'd1);
    rx_command(3'd2, 5000, status);
    apb_read(1'b1, 12'h028, value);
    report("link_tx_stuck_in_prbs7", status[5] && !status[3] && value[15:0] == 16'hFFFF,
           $sformatf("status %h dead %h", status, value));

    // with one live bit, PRBS7 still never shows a marker
    apb_write(1'b1, 12'h00C, 32'h0001);
    rx_command(3'd2, 5000, status);
    apb_read(1'b1, 12'h028, value);
    report("link_one_live_bit_on_prbs7", status[5] && !status[3] && value[0],
           $sformatf("status %h dead %h", status, value));

    // skewed bits at all sixteen start phases
    phase_failures = 0;
    for (int set = 0; set < 3; set++) begin
      for (int phase = 0; phase < 16; phase++) begin
        offset = phase;
        for (int lane = 0; lane < 16; lane++) begin
          skew[lane] = (set == 0) ? 0 : (set == 1) ? 15 * (lane % 2) : $random(seed) & 15;
        end
        if (set == 2) skew[$random(seed) & 15] = 0;
        if (set == 2) skew[$random(seed) & 15] = 15;
        repeat (8) @(posedge word_clock);
        slip_search(16'hFFFF, status);
        tx_pattern(2'd0);
        check_traffic(16'hFFFF, bad_words);
        if (!status[3] || status[5] || bad_words != 0) begin
          phase_failures++;
          $display("skew set %0d phase %0d: status %h, %0d misaligned words", set, phase, status,
                   bad_words);
        end
      end
    end
    report("link_slip_window_all_phases", phase_failures == 0,
           $sformatf("%0d of 48 skew and phase cases failed", phase_failures));

    // one bit without a marker is flagged alone at the time-out, and a search without it passes
    offset = 5;
    replaced = 16'h0020;
    slip_search(16'hFFFF, status);
    apb_read(1'b1, 12'h028, value);
    report("link_one_bit_without_marker", status[5] && !status[3] && value[15:0] == 16'h0020,
           $sformatf("status %h dead %h", status, value));
    slip_search(16'hFFDF, status);
    tx_pattern(2'd0);
    check_traffic(16'hFFDF, bad_words);
    report("link_search_without_flagged_bit", status[3] && bad_words == 0,
           $sformatf("status %h, %0d misaligned words", status, bad_words));
    replaced = '0;

    // single bit errors during the search never give a wrong slip
    phase_failures = 0;
    for (int trial = 0; trial < 8; trial++) begin
      offset = trial * 2;
      apb_write(1'b1, 12'h00C, 32'hFFFF);
      tx_pattern(2'd2);
      repeat (10) @(posedge pclk);
      fork
        rx_command(3'd2, 5000, status);
        begin
          repeat (6 + trial) @(negedge word_clock);
          flip_next = 16'h0001 << trial;
          repeat (5) @(negedge word_clock);
          flip_next = 16'h0100 << trial;
        end
      join
      tx_pattern(2'd0);
      check_traffic(16'hFFFF, bad_words);
      if (!status[3] || bad_words != 0) begin
        phase_failures++;
        $display("bit error trial %0d: status %h, %0d misaligned words", trial, status, bad_words);
      end
    end
    report("link_bit_errors_during_search", phase_failures == 0,
           $sformatf("%0d of 8 trials failed", phase_failures));

    // error counters on PRBS7 after training: zero, then only the bit with errors counts
    tx_pattern(2'd1);
    repeat (20) @(posedge rx_logic_clock);
    rx_command(3'd5, 100, status);
    repeat (50) @(posedge rx_logic_clock);
    rx_command(3'd4, 100, status);
    bad_words = 0;
    for (int lane = 0; lane < 16; lane++) begin
      apb_read(1'b1, 12'h100 + 12'(4 * lane), value);
      if (value != 0) bad_words++;
    end
    rx_command(3'd5, 100, status);
    flip_errors(16'h0010, 5);
    rx_command(3'd4, 100, status);
    // one flipped bit upsets one or two words
    for (int lane = 0; lane < 16; lane++) begin
      apb_read(1'b1, 12'h100 + 12'(4 * lane), value);
      if (lane == 4) clocks = value;
      if (lane == 4 ? value < 5 || value > 10 : value != 0) bad_words++;
    end
    report("link_error_counters", bad_words == 0,
           $sformatf("%0d counters wrong, bit 4 counted %0d words for 5 bit errors", bad_words, clocks));

    // the snapshot holds the counts: errors after it are not counted, and a
    // second snapshot reads the same values until a clear restarts the count
    flip_errors(16'h0110, 5);
    rx_command(3'd4, 100, status);
    bad_words = 0;
    for (int lane = 0; lane < 16; lane++) begin
      apb_read(1'b1, 12'h100 + 12'(4 * lane), value);
      if (value != (lane == 4 ? clocks : 0)) bad_words++;
    end
    rx_command(3'd5, 100, status);
    flip_errors(16'h0100, 3);
    rx_command(3'd4, 100, status);
    for (int lane = 0; lane < 16; lane++) begin
      apb_read(1'b1, 12'h100 + 12'(4 * lane), value);
      if (lane == 8) counted = value;
      if (lane == 8 ? value < 3 || value > 6 : value != 0) bad_words++;
    end
    report("link_error_counts_held", bad_words == 0,
           $sformatf("%0d counters wrong, bit 8 counted %0d words for 3 bit errors after the clear",
                     bad_words, counted));

    // training clocks: from the sweep start until the slips are applied; at a
    // window of 16 the sweep from code 31 takes 31 + 64 x 33 + 1 + 32 + 16 clocks
    apb_write(1'b1, 12'h010, 32'd16);
    tx_pattern(2'd1);
    rx_command(3'd1, 200000, status);
    slip_search(16'hFFFF, status);
    rx_command(3'd4, 100, status);
    apb_read(1'b1, 12'h034, value);
    $display("training_clocks = %0d", value);
    report("link_training_clocks", status[3] && value > 2192 && value < 2600,
           $sformatf("%0d word clocks, firmware gaps included", value));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
