`timescale 1ns / 1ps

module reset_test;

  logic         tx_word_clock = 1'b0;
  logic         rx_word_clock = 1'b0;
  logic         pclk = 1'b0;
  logic         reset_n = 1'b1;
  logic         presetn = 1'b1;
  logic [255:0] tx_traffic;
  logic [135:0] deserializer_word;
  logic         tx_psel = 0, tx_penable = 0, tx_pwrite = 0;
  logic [11:0]  tx_paddr = 0;
  logic [31:0]  tx_pwdata = 0;
  logic         rx_psel = 0, rx_penable = 0, rx_pwrite = 0;
  logic [11:0]  rx_paddr = 0;
  logic [31:0]  rx_pwdata = 0;

  logic         tx_logic_clock;
  logic [135:0] serializer_word;
  logic [31:0]  tx_prdata;
  logic         tx_pready, tx_pslverr;
  logic [5:0]   delay_code;
  logic         rx_logic_clock;
  logic [255:0] rx_traffic;
  logic [31:0]  rx_prdata;
  logic         rx_pready, rx_pslverr;

  int failures = 0;
  int unknowns = 0;

  always #2.0 tx_word_clock = ~tx_word_clock;
  initial begin
    #0.7;
    forever #2.0 rx_word_clock = ~rx_word_clock;
  end
  always #5.3 pclk = ~pclk;

  initial begin
    tx_traffic = {8{32'hA5C3_0F96}};
    deserializer_word = {8'h5A, {4{32'h1234_5678}}};
  end

  always @(posedge rx_word_clock) begin
    deserializer_word <= #0.3 {deserializer_word[134:0], deserializer_word[135] ^ deserializer_word[100]};
  end

  wire tx_reset_n = reset_n;
  wire rx_reset_n = reset_n;
  wire tx_presetn = presetn;
  wire rx_presetn = presetn;

  `include "two_dies.svh"

  `include "apb_tasks.svh"

  localparam int OUTPUT_BITS = 1 + 136 + 32 + 2 + 6 + 1 + 256 + 32 + 2;

  task automatic check(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {tx_logic_clock, serializer_word, tx_prdata, tx_pready, tx_pslverr,
               delay_code, rx_logic_clock, rx_traffic, rx_prdata, rx_pready, rx_pslverr};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    end
    if (count != 0) begin
      $display("%0d unknown output bits %s", count, when);
    end
    unknowns += count;
  endtask

  task automatic reset_case(input int length, input bit core, input bit apb, input string name);
    logic [31:0] data;
    #3.3;
    if (core) reset_n = 1'b0;
    if (apb) presetn = 1'b0;
    #0.5;
    check({"while ", name, " is asserted"});
    repeat (length) @(posedge tx_word_clock);
    #1.1;
    check({"at the end of ", name});
    reset_n = 1'b1;
    presetn = 1'b1;
    #0.4;
    check({"at the release of ", name});
    repeat (50) @(posedge tx_word_clock);
    check({"50 word clocks after ", name});
    apb_read(1'b0, 12'h008, data);
    apb_read(1'b1, 12'h008, data);
    repeat (200) @(posedge tx_word_clock);
    check({"200 word clocks later, after ", name});
  endtask

  initial begin
    reset_case(1, 1'b1, 1'b1, "a one-clock reset of both");
    reset_case(3, 1'b1, 1'b1, "a three-clock reset of both");
    reset_case(100, 1'b1, 1'b1, "a 100-clock reset of both");
    reset_case(3, 1'b1, 1'b0, "a three-clock core reset");
    reset_case(3, 1'b0, 1'b1, "a three-clock APB reset");
    reset_case(1, 1'b1, 1'b1, "a one-clock reset of both again");
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns == 0 && failures == 0) begin
      $display("case reset_outputs passed: both tops, six resets");
    end else begin
      $display("case reset_outputs failed: %0d unknown output bits, %0d refused accesses", unknowns,
               failures);
    end
    $finish;
  end

endmodule
