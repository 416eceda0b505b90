`timescale 1ns / 1ps

module watchdog_test;

  realtime word_half_period = 2.0;
  realtime pclk_half_period = 5.0;

  `include "rx_test_harness.svh"

  // PRBS7 on every bit so that the sweep finds a code; the 127-bit period
  // fills 127 bytes, sent from a table with each bit 8 bytes on
  logic [7:0] prbs_bytes [127];
  int byte_index = 0;

  always @(posedge word_clock) begin
    for (int lane = 0; lane < 17; lane++) begin
      deserializer_word[8*lane +: 8] <= #0.3 prbs_bytes[(byte_index + 8 * lane) % 127];
    end
    byte_index <= (byte_index + 1) % 127;
  end

  initial begin
    logic [31:0] status;
    int poll;
    int stopped_at;
    int fired_at;
    int pclk_count;
    begin
      logic [6:0] state;
      logic next;
      state = 7'h7F;
      for (int b = 0; b < 127 * 8; b++) begin
        next = state[6] ^ state[5];
        state = {state[5:0], next};
        prbs_bytes[b / 8][b % 8] = next;
      end
    end

    reset_both();
    // a limit of about two code steps (81 word clocks each at this window)
    apb_write(1'b1, 12'h01C, 32'd150);
    apb_write(1'b1, 12'h010, 32'd64);

    // a healthy sweep keeps the watchdog quiet
    rx_command(3'd1, 100000, status);
    report("watchdog_quiet_on_healthy_sweep", !status[6] && status[2] && !status[4],
           $sformatf("status %h", status));

    // the word clock stops during a sweep
    apb_write(1'b1, 12'h01C, 32'd600);
    apb_write(1'b1, 12'h010, 32'd16);
    apb_write(1'b1, 12'h004, 32'd1);
    repeat (300) @(posedge logic_clock);
    word_clock_running = 1'b0;
    stopped_at = $time;
    status = 0;
    for (poll = 0; poll < 1000 && !status[6]; poll++) begin
      apb_read(1'b1, 12'h008, status);
    end
    fired_at = $time;
    pclk_count = (fired_at - stopped_at) / 10;
    report("watchdog_dead_clock", status[6] && status[1] && !status[5] && pclk_count >= 600
           && pclk_count < 700,
           $sformatf("status %h, watchdog after %0d APB clocks", status, pclk_count));
    word_clock_running = 1'b1;

    // a command given to a dead clock never becomes taken
    reset_both();
    apb_write(1'b1, 12'h01C, 32'd300);
    word_clock_running = 1'b0;
    repeat (10) @(posedge pclk);
    apb_write(1'b1, 12'h004, 32'd1);
    status = 0;
    for (poll = 0; poll < 1000 && !status[6]; poll++) begin
      apb_read(1'b1, 12'h008, status);
    end
    report("watchdog_command_never_taken", status[6] && status[0],
           $sformatf("status %h after %0d polls", status, poll));
    word_clock_running = 1'b1;

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
