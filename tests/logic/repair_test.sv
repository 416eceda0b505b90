`timescale 1ns / 1ps

// lane repair over ideal lines with an open line, resets of one die after a
// repair, and the RX register map for seventeen bits
module repair_test;

  `include "link_harness.svh"

  task automatic tx_wait();
    logic [31:0] status;
    status = 32'd1;
    for (int poll = 0; poll < 1000 && status[0]; poll++) apb_read(1'b0, 12'h008, status);
  endtask

  // training with physical bit k repaired on both dies (31 for none)
  task automatic train_repaired(input int k, output logic [31:0] status);
    logic [31:0] value;
    repair_in_use = k;
    tx_pattern(2'd1);
    apb_write(1'b0, 12'h00C, 32'(k));
    tx_wait();
    apb_write(1'b1, 12'h03C, 32'(k));
    apb_write(1'b1, 12'h00C, 32'h0FFFF);
    apb_write(1'b1, 12'h010, 32'd2);
    rx_command(5'd1, 20000, status);
    tx_pattern(2'd2);
    repeat (10) @(posedge pclk);
    rx_command(5'd2, 5000, status);
    apb_write(1'b1, 12'h03C, 32'd30);
    tx_pattern(2'd0);
  endtask

  // the TX line's bytes over some words of traffic
  task automatic line_edges(input int line, output int ones);
    logic [7:0] sent;
    ones = 0;
    repeat (64) begin
      @(negedge word_clock);
      sent = serializer_word[8*line +: 8];
      for (int b = 0; b < 8; b++) ones += sent[b];
    end
  endtask

  int open_lines [3] = '{0, 8, 15};
  logic [11:0] unmapped [10] = '{12'h04C, 12'h07C, 12'h0C0, 12'h0FC, 12'h144, 12'h17C, 12'h1AC, 12'h1FC,
                                 12'h200, 12'hE00};

  task automatic read_error(input logic [11:0] address, output logic error);
    logic [31:0] data;
    apb_access(1'b1, 1'b0, address, 32'd0, data, error);
  endtask

  initial begin
    logic [31:0] status;
    logic [31:0] value;
    logic [31:0] tx_value;
    logic error;
    int bad_words;
    int ones;
    int wrong;
    bit aligned;
    string slips;

    for (int lane = 0; lane < 17; lane++) skew[lane] = (lane * 7) % 16;
    offset = 3;
    reset_all();

    // no repair: the spare is idle in traffic
    train_repaired(31, status);
    check_traffic(16'hFFFF, bad_words);
    line_edges(16, ones);
    report("repair_none_spare_idle", status[3] && bad_words == 0 && ones == 0,
           $sformatf("status %h, %0d misaligned words, %0d ones on the spare", status, bad_words, ones));

    // an open line at 0, 8 or 15 repaired on both dies: traffic clean, the repaired line idle
    foreach (open_lines[i]) begin
      int k;
      k = open_lines[i];
      open_line = 17'd1 << k;
      train_repaired(k, status);
      check_traffic(16'hFFFF, bad_words);
      slips_aligned(16'hFFFF, aligned, slips);
      line_edges(k, ones);
      apb_read(1'b0, 12'h00C, tx_value);
      apb_read(1'b1, 12'h03C, value);
      report($sformatf("repair_open_line_%0d", k), status[3] && bad_words == 0 && aligned && ones == 0
             && tx_value[4:0] == 5'(k) && value[4:0] == 5'(k),
             $sformatf("status %h, %0d misaligned words, slips%s, %0d ones on line %0d, repairs %0d and %0d",
                       status, bad_words, slips, ones, k, tx_value[4:0], value[4:0]));
    end

    // an APB reset of either die alone in traffic leaves the repair in use
    open_line = 17'd1 << 8;
    train_repaired(8, status);
    pulse(1'b0, 1'b0);
    repeat (40) @(posedge pclk);
    tx_pattern(2'd0);
    apb_read(1'b0, 12'h00C, tx_value);
    check_traffic(16'hFFFF, bad_words);
    report("repair_tx_apb_reset_in_traffic", bad_words == 0 && tx_value[4:0] == 5'd8
           && tx.registers.repair == 5'd8,
           $sformatf("%0d misaligned words, TX repair read %0d, in use %0d", bad_words, tx_value[4:0],
                     tx.registers.repair));
    pulse(1'b1, 1'b0);
    rx_wait(2000, status, ones);
    apb_read(1'b1, 12'h03C, value);
    check_traffic(16'hFFFF, bad_words);
    report("repair_rx_apb_reset_in_traffic", bad_words == 0 && value[4:0] == 5'd8 && rx.repair == 5'd8
           && !status[10],
           $sformatf("%0d misaligned words, RX repair read %0d, in use %0d, status %h", bad_words, value[4:0],
                     rx.repair, status));

    // a core reset takes that die's repair to none and sets RESET; the TX then sends the
    // repair and pattern written last again
    pulse(1'b1, 1'b1);
    rx_wait(2000, status, ones);
    apb_read(1'b1, 12'h03C, value);
    report("repair_rx_core_reset", value[4:0] == 5'd31 && rx.repair == 5'd31 && status[10],
           $sformatf("RX repair read %0d, in use %0d, status %h", value[4:0], rx.repair, status));
    fork
      pulse(1'b0, 1'b1);
      begin
        @(negedge tx_reset_n);
        #1;
        wrong = (tx.registers.repair == 5'd31) ? 0 : 1;
      end
    join
    repeat (40) @(posedge pclk);
    tx_value = 32'd1;
    for (int poll = 0; poll < 1000 && tx_value[0]; poll++) apb_read(1'b0, 12'h008, tx_value);
    apb_read(1'b0, 12'h00C, value);
    report("repair_tx_core_reset", wrong == 0 && tx_value[1] && value[4:0] == 5'd8 && tx.registers.repair == 5'd8
           && tx.registers.pattern == 2'd0,
           $sformatf("repair at the reset %s, TX status %h, repair read %0d after the resend",
                     wrong == 0 ? "none" : "kept", tx_value, value[4:0]));
    open_line = '0;

    // the sweep's record with an open line and no repair: bit 5 at every code, and dead
    open_line = 17'd1 << 5;
    repair_in_use = 31;
    tx_pattern(2'd1);
    apb_write(1'b0, 12'h00C, 32'd31);
    tx_wait();
    apb_write(1'b1, 12'h03C, 32'd31);
    apb_write(1'b1, 12'h00C, 32'h1FFFF);
    rx_command(5'd1, 20000, status);
    wrong = 0;
    for (int word = 0; word < 11; word++) begin
      apb_read(1'b1, 12'h180 + 12'(4 * word), value);
      if (value != ((word == 10) ? {12'd0, {4{5'd5}}} : {2'd0, {6{5'd5}}})) wrong++;
    end
    apb_read(1'b1, 12'h028, value);
    report("repair_record_open_line", status[4] && wrong == 0 && value == 32'h20,
           $sformatf("status %h, %0d record words wrong, dead %h", status, wrong, value));
    open_line = '0;

    // the spare's errors land in ERRORS(16), and SLIP(16) is no alias of ERRORS(0)
    rx_command(5'd1, 20000, status);
    rx_command(5'd5, 100, status);
    for (int k = 0; k < 5; k++) begin
      @(negedge word_clock);
      flip_next = 17'h10000;
      repeat (40) @(negedge word_clock);
    end
    repeat (20) @(posedge rx_logic_clock);
    rx_command(5'd4, 100, status);
    apb_read(1'b1, 12'h140, value);
    apb_read(1'b1, 12'h100, tx_value);
    read_error(12'h0C0, error);
    wrong = error ? 0 : 1;
    read_error(12'h144, error);
    wrong += error ? 0 : 1;
    report("repair_spare_error_count", value >= 5 && value <= 10 && tx_value == 0 && wrong == 0,
           $sformatf("ERRORS(16) %0d, ERRORS(0) %0d, %0d unmapped reads taken", value, tx_value, wrong));

    // every new register reads back, and the unmapped addresses give pslverr
    wrong = 0;
    apb_write(1'b1, 12'h00C, 32'h1ABCD);
    apb_read(1'b1, 12'h00C, value);
    if (value != 32'h1ABCD) wrong++;
    apb_write(1'b1, 12'h040, 32'd17);
    apb_read(1'b1, 12'h040, value);
    if (value != 32'd17) wrong++;
    apb_write(1'b1, 12'h044, 32'h1234);
    apb_read(1'b1, 12'h044, value);
    if (value != 32'h1234) wrong++;
    apb_write(1'b1, 12'h03C, 32'd5);
    apb_read(1'b1, 12'h03C, value);
    if (value != 32'd31) wrong++;
    apb_write(1'b1, 12'h03C, 32'd30);
    apb_read(1'b1, 12'h048, value);
    apb_read(1'b1, 12'h0BC, value);
    apb_read(1'b1, 12'h1A8, value);
    foreach (unmapped[i]) begin
      logic [11:0] address;
      address = unmapped[i];
      read_error(address, error);
      if (!error) begin
        wrong++;
        $display("read at %h taken", address);
      end
    end
    for (int i = 0; i < 2; i++) begin
      apb_access(1'b1, 1'b1, 12'h03C, (i == 0) ? 32'd17 : 32'd29, value, error);
      if (!error) wrong++;
      apb_access(1'b0, 1'b1, 12'h00C, (i == 0) ? 32'd17 : 32'd30, value, error);
      if (!error) wrong++;
    end
    apb_access(1'b1, 1'b1, 12'h048, 32'd0, value, error);
    if (!error) wrong++;
    apb_access(1'b0, 1'b0, 12'h010, 32'd0, value, error);
    if (!error) wrong++;
    apb_write(1'b1, 12'h00C, 32'h1FFFF);
    apb_write(1'b1, 12'h040, 32'd24);
    apb_write(1'b1, 12'h044, 32'd8000);
    report("repair_register_map", wrong == 0, $sformatf("%0d registers wrong", wrong));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
