// rx_top with its clocks and APB signals; the including module sets word_half_period

  logic         word_clock = 1'b0;
  logic         pclk = 1'b0;
  logic         reset_n = 1'b1;
  logic         presetn = 1'b1;
  logic         word_clock_running = 1'b1;
  logic [135:0] deserializer_word = '0;
  logic         tx_psel = 0, tx_penable = 0, tx_pwrite = 0;
  logic [11:0]  tx_paddr = 0;
  logic [31:0]  tx_pwdata = 0;
  logic [31:0]  tx_prdata = 0;
  logic         tx_pslverr = 0;
  logic         rx_psel = 0, rx_penable = 0, rx_pwrite = 0;
  logic [11:0]  rx_paddr = 0;
  logic [31:0]  rx_pwdata = 0;
  logic [31:0]  rx_prdata;
  logic         rx_pready, rx_pslverr;
  logic [5:0]   delay_code;
  logic         logic_clock;
  logic [255:0] traffic;

  int failures = 0;
  int cases = 0;
  logic [31:0] status_after_reset;

  always begin
    #(word_half_period);
    if (word_clock_running) word_clock = ~word_clock;
  end
  always #(pclk_half_period) pclk = ~pclk;

  rx_top rx (
    .word_clock        (word_clock),
    .reset_n           (reset_n),
    .deserializer_word (deserializer_word),
    .delay_code        (delay_code),
    .logic_clock       (logic_clock),
    .traffic           (traffic),
    .pclk              (pclk),
    .presetn           (presetn),
    .psel              (rx_psel),
    .penable           (rx_penable),
    .pwrite            (rx_pwrite),
    .paddr             (rx_paddr),
    .pwdata            (rx_pwdata),
    .prdata            (rx_prdata),
    .pready            (rx_pready),
    .pslverr           (rx_pslverr)
  );

  `include "apb_tasks.svh"

  // both resets asserted with edges, since an initial low value triggers no reset
  task automatic reset_both();
    #5;
    reset_n = 1'b0;
    presetn = 1'b0;
    #25 presetn = 1'b1;
    #7 reset_n = 1'b1;
    repeat (20) @(posedge pclk);
    // the command fields are refused until two status bundles have arrived after the
    // reset, so the training code, and this harness, wait for PENDING to clear first
    status_after_reset = 32'd1;
    for (int poll = 0; poll < 1000 && status_after_reset[0]; poll++) begin
      apb_read(1'b1, 12'h008, status_after_reset);
    end
    if (status_after_reset[0]) begin
      failures++;
      $display("PENDING still set 1000 polls after the reset");
    end
  endtask

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) begin
      $display("case %s passed: %s", name, detail);
    end else begin
      failures++;
      $display("case %s failed: %s", name, detail);
    end
  endtask
