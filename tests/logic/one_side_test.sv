`timescale 1ns / 1ps

// resets of one side alone, each during a sweep, a slip search, traffic or
// between two training steps, and the command or pattern write after it
module one_side_test;

  `include "link_harness.svh"

  // after the crossings' latency, TX_STATUS is polled until nothing is
  // pending, and TX_PATTERN must then read the pattern in use at the core
  task automatic tx_settle(input int polls, output logic [31:0] tx_status, output int mismatches);
    logic [31:0] value;
    mismatches = 0;
    tx_status = 32'd1;
    repeat (20) @(posedge pclk);
    for (int poll = 0; poll < polls && tx_status[0]; poll++) begin
      apb_read(1'b0, 12'h008, tx_status);
    end
    for (int poll = 0; poll < 20; poll++) begin
      apb_read(1'b0, 12'h004, value);
      if (value[1:0] !== tx.registers.pattern) mismatches++;
    end
  endtask

  int pattern_changes = 0;
  bit watch_pattern = 0;

  always @(tx.registers.pattern) begin
    if (watch_pattern) pattern_changes++;
  end

  initial begin
    logic [31:0] status;
    logic [31:0] after;
    logic [31:0] value;
    logic [31:0] tx_status;
    int used;
    int bad_words;
    int mismatches;
    bit aligned;
    string slips;

    for (int lane = 0; lane < 16; lane++) skew[lane] = (lane * 5) % 16;
    offset = 6;
    reset_all();
    apb_write(1'b1, 12'h014, 32'd40000);

    // RX core reset during a sweep given after an odd number of commands
    apb_write(1'b1, 12'h010, 32'd16);
    tx_pattern(2'd1);
    rx_command(3'd4, 100, status);
    rx_give(4'd1);
    repeat (300) @(posedge rx_logic_clock);
    pulse(1'b1, 1'b1);
    repeat (20) @(posedge pclk);
    rx_wait(2000, status, used);
    rx_command(3'd1, 20000, after);
    report("rx_core_reset_during_sweep", !status[0] && !status[1] && status[10] && !status[6]
           && after[2] && !after[10] && !after[6],
           $sformatf("status %h after %0d polls, then a sweep: %h", status, used, after));

    // RX core reset during a slip search that sees no marker
    apb_write(1'b1, 12'h018, 32'd2000);
    rx_give(4'd2);
    repeat (100) @(posedge rx_logic_clock);
    pulse(1'b1, 1'b1);
    rx_wait(2000, status, used);
    tx_pattern(2'd2);
    rx_command(3'd2, 5000, after);
    slips_aligned(16'hFFFF, aligned, slips);
    report("rx_core_reset_during_slip_search", !status[0] && !status[1] && status[10]
           && after[3] && aligned,
           $sformatf("status %h after %0d polls, then a slip search: %h, slips%s", status, used, after,
                     slips));

    // RX core reset during traffic: the slips and the code are gone, and RESET stays
    tx_pattern(2'd0);
    check_traffic(16'hFFFF, bad_words);
    pulse(1'b1, 1'b1);
    rx_wait(2000, status, used);
    apb_read(1'b1, 12'h084, value);
    tx_pattern(2'd1);
    rx_command(3'd1, 20000, after);
    report("rx_core_reset_during_traffic", bad_words == 0 && !status[0] && status[10] && !status[3]
           && value == 0 && after[2] && !after[10],
           $sformatf("%0d misaligned words before, status %h, slip of bit 1 %0d, then a sweep: %h",
                     bad_words, status, value, after));

    // RX APB reset during a sweep: the core keeps its live mask without bit 0
    replaced = 16'h0001;
    apb_write(1'b1, 12'h00C, 32'hFFFE);
    rx_give(4'd1);
    repeat (300) @(posedge rx_logic_clock);
    pulse(1'b1, 1'b0);
    rx_wait(20000, status, used);
    apb_read(1'b1, 12'h028, value);
    apb_write(1'b1, 12'h020, 32'd9);
    rx_command(3'd3, 2000, after);
    apb_read(1'b1, 12'h024, tx_status);
    report("rx_apb_reset_during_sweep", status[2] && !status[4] && !status[10] && value[15:0] == 16'd0
           && !after[0] && !after[1] && tx_status[13:8] == 6'd9,
           $sformatf("status %h, dead %h, then an applied code: status %h code %h", status, value, after,
                     tx_status));
    replaced = '0;

    // RX APB reset during a slip search that sees no marker
    apb_write(1'b1, 12'h018, 32'd2000);
    rx_give(4'd2);
    repeat (100) @(posedge rx_logic_clock);
    pulse(1'b1, 1'b0);
    rx_wait(20000, status, used);
    tx_pattern(2'd2);
    rx_command(3'd2, 5000, after);
    slips_aligned(16'hFFFF, aligned, slips);
    report("rx_apb_reset_during_slip_search", !status[0] && !status[1] && status[5] && !status[10]
           && after[3] && aligned,
           $sformatf("status %h after %0d polls, then a slip search: %h, slips%s", status, used, after,
                     slips));

    // RX APB reset during traffic: training stands, and a command is taken
    tx_pattern(2'd0);
    pulse(1'b1, 1'b0);
    rx_wait(2000, status, used);
    check_traffic(16'hFFFF, bad_words);
    slips_aligned(16'hFFFF, aligned, slips);
    rx_command(3'd4, 100, after);
    report("rx_apb_reset_during_traffic", status[3] && !status[10] && bad_words == 0 && aligned
           && !after[0],
           $sformatf("status %h, %0d misaligned words, then a snapshot: %h", status, bad_words, after));

    // RX core reset between the slip search and the check: the check passes on
    // zero slips, but RESET stays until a sweep without CONTINUE
    train_link(16'hFFFF, status);
    pulse(1'b1, 1'b1);
    rx_wait(2000, status, used);
    cross_check(16'hFFFF, status, value);
    rx_command(5'h11, 20000, after);
    rx_command(4'd1, 20000, tx_status);
    report("rx_core_reset_between_steps", status[10] && after[10] && !tx_status[10],
           $sformatf("after the check %h, after a sweep with CONTINUE %h, without %h", status, after,
                     tx_status));

    // TX core reset during traffic: the written pattern is sent again, TX_PATTERN
    // reads the pattern in use, and RESET stays until a write clears it
    train_link(16'hFFFF, status);
    tx_pattern(2'd0);
    pulse(1'b0, 1'b1);
    tx_settle(1000, tx_status, mismatches);
    apb_read(1'b0, 12'h004, value);
    apb_write(1'b0, 12'h004, 32'h5);
    tx_settle(1000, after, used);
    report("tx_core_reset_during_traffic", !tx_status[0] && tx_status[1] && value[1:0] == 2'd0
           && tx.registers.pattern == 2'd1 && mismatches == 0 && !after[0] && !after[1],
           $sformatf("TX status %h, pattern read %0d, %0d reads off the pattern in use, then %h",
                     tx_status, value, mismatches, after));

    // TX APB reset during traffic: the line keeps traffic, and a write is taken after
    tx_pattern(2'd0);
    watch_pattern = 1;
    pulse(1'b0, 1'b0);
    tx_settle(1000, tx_status, mismatches);
    apb_read(1'b0, 12'h004, value);
    repeat (50) @(posedge tx_logic_clock);
    watch_pattern = 0;
    apb_read(1'b1, 12'h008, status);
    tx_pattern(2'd1);
    apb_read(1'b0, 12'h004, after);
    report("tx_apb_reset_during_traffic", !tx_status[0] && !tx_status[1] && value[1:0] == 2'd0
           && pattern_changes == 0 && mismatches == 0 && !status[10] && after[1:0] == 2'd1,
           $sformatf("TX status %h, pattern read %0d, %0d changes of the pattern in use, then PRBS7 read %0d",
                     tx_status, value, pattern_changes, after));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
