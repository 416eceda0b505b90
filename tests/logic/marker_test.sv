`timescale 1ns / 1ps

// slip search at both start phases of the RX word-clock divider and at every
// skew of 0 to 63 UI: every bit must find its marker wherever the round of
// the shared detector meets the pattern
module marker_test;

  `include "link_harness.svh"

  // holds the RX core in reset and releases it on a word clock where the TX
  // divider's phase has the given value, then waits for PENDING to clear
  task automatic restart_rx(input bit tx_phase);
    logic [31:0] status;
    @(posedge word_clock);
    #0.7 rx_reset_n = 1'b0;
    repeat (4) @(posedge word_clock);
    while (tx.phase !== tx_phase) @(posedge word_clock);
    #0.7 rx_reset_n = 1'b1;
    repeat (20) @(posedge pclk);
    status = 32'd1;
    for (int poll = 0; poll < 1000 && status[0]; poll++) apb_read(1'b1, 12'h008, status);
  endtask

  initial begin
    logic [31:0] status;
    logic [31:0] dead;
    bit aligned;
    bit phase_seen [2];
    bit measured;
    string slips;
    int wrong;
    int runs;
    reset_all();

    apb_write(1'b1, 12'h018, 32'd300);
    tx_pattern(2'd2);
    phase_seen[0] = 1'b0;
    phase_seen[1] = 1'b0;

    for (int start = 0; start < 2; start++) begin
      restart_rx(1'(start));
      // the RX logic clock's level half a word clock after a TX logic clock rise
      @(posedge tx_logic_clock);
      #2.0 measured = rx_logic_clock;
      phase_seen[measured] = 1'b1;
      wrong = 0;
      runs = 0;
      // every bit at the same skew, then each bit one UI after the one before
      for (int spread = 0; spread < 2; spread++) begin
        for (int shift = 0; shift < 64; shift++) begin
          offset = 0;
          for (int lane = 0; lane < 16; lane++) skew[lane] = shift + spread * lane;
          repeat (8) @(posedge word_clock);
          rx_command(3'd2, 5000, status);
          apb_read(1'b1, 12'h028, dead);
          slips_aligned(16'hFFFF, aligned, slips);
          runs++;
          if (!status[3] || status[5] || status[8] || dead[15:0] != 16'd0 || !aligned) begin
            wrong++;
            $display("divider phase %0d, skew %0d plus %0d UI a bit: status %h, dead %h, slips%s",
                     measured, shift, spread, status, dead, slips);
          end
        end
      end
      report($sformatf("marker_every_bit_divider_phase_%0d", measured), wrong == 0,
             $sformatf("%0d of %0d slip searches without DONE, with a dead bit or not aligned", wrong, runs));
    end

    report("marker_both_divider_phases", phase_seen[0] && phase_seen[1],
           $sformatf("divider phases seen: %0d and %0d", phase_seen[0], phase_seen[1]));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
