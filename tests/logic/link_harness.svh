// both tops over ideal lines, with each die's core and APB resets apart and
// an APB clock whose half period can change during the run

  logic         word_clock = 1'b0;
  wire          tx_word_clock = word_clock;
  wire          rx_word_clock = word_clock;
  logic         pclk = 1'b0;
  realtime      pclk_half_period = 5.0;
  logic         tx_reset_n = 1'b1;
  logic         rx_reset_n = 1'b1;
  logic         tx_presetn = 1'b1;
  logic         rx_presetn = 1'b1;
  logic [255:0] tx_traffic = '0;
  logic [135:0] serializer_word;
  logic [135:0] deserializer_word = '0;
  logic         tx_logic_clock;
  logic         rx_logic_clock;
  logic [255:0] rx_traffic;
  logic [5:0]   delay_code;
  logic         tx_psel = 0, tx_penable = 0, tx_pwrite = 0;
  logic [11:0]  tx_paddr = 0;
  logic [31:0]  tx_pwdata = 0;
  logic [31:0]  tx_prdata;
  logic         tx_pready, tx_pslverr;
  logic         rx_psel = 0, rx_penable = 0, rx_pwrite = 0;
  logic [11:0]  rx_paddr = 0;
  logic [31:0]  rx_pwdata = 0;
  logic [31:0]  rx_prdata;
  logic         rx_pready, rx_pslverr;

  int failures = 0;
  int cases = 0;

  always #2.0 word_clock = ~word_clock;
  always #(pclk_half_period) pclk = ~pclk;

  `include "two_dies.svh"

  `include "apb_tasks.svh"

  `include "ideal_lines.svh"

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) begin
      $display("case %s passed: %s", name, detail);
    end else begin
      failures++;
      $display("case %s failed: %s", name, detail);
    end
  endtask

  task automatic reset_all();
    #5;
    tx_reset_n = 1'b0;
    rx_reset_n = 1'b0;
    tx_presetn = 1'b0;
    rx_presetn = 1'b0;
    #40;
    tx_presetn = 1'b1;
    rx_presetn = 1'b1;
    #7;
    tx_reset_n = 1'b1;
    rx_reset_n = 1'b1;
    repeat (20) @(posedge pclk);
  endtask

  // one reset of one side for three word clocks
  task automatic pulse(input bit rx, input bit core);
    @(posedge word_clock);
    #0.7;
    if (rx && core) rx_reset_n = 1'b0;
    if (rx && !core) rx_presetn = 1'b0;
    if (!rx && core) tx_reset_n = 1'b0;
    if (!rx && !core) tx_presetn = 1'b0;
    repeat (3) @(posedge word_clock);
    #0.7;
    rx_reset_n = 1'b1;
    rx_presetn = 1'b1;
    tx_reset_n = 1'b1;
    tx_presetn = 1'b1;
  endtask

  // polls the RX status until no command is pending and no phase is busy
  task automatic rx_wait(input int polls, output logic [31:0] status, output int used);
    status = 32'h3;
    for (used = 0; used < polls && (status[0] || status[1]) && !status[6]; used++) begin
      apb_read(1'b1, 12'h008, status);
    end
  endtask

  // the RX command write alone, which must be taken
  task automatic rx_give(input logic [4:0] command);
    apb_write(1'b1, 12'h004, {27'd0, command});
  endtask

  // sweep at a window of 2 (every code passes on ideal lines), then the slip search
  task automatic train_link(input logic [15:0] live, output logic [31:0] status);
    apb_write(1'b1, 12'h00C, {15'd0, 1'b1, live});
    apb_write(1'b1, 12'h010, 32'd2);
    tx_pattern(2'd1);
    rx_command(3'd1, 20000, status);
    tx_pattern(2'd2);
    repeat (10) @(posedge pclk);
    rx_command(3'd2, 5000, status);
  endtask

  // the cross-bit check on PRBS7; returns the status and RX_SKEW
  task automatic cross_check(input logic [15:0] live, output logic [31:0] status,
                             output logic [31:0] skewed);
    tx_pattern(2'd1);
    apb_write(1'b1, 12'h00C, {15'd0, 1'b0, live});
    rx_command(3'd7, 5000, status);
    apb_read(1'b1, 12'h038, skewed);
  endtask
