// the including module declares each die's resets: tx_reset_n, tx_presetn,
// rx_reset_n and rx_presetn
  tx_top tx (
    .word_clock      (tx_word_clock),
    .reset_n         (tx_reset_n),
    .logic_clock     (tx_logic_clock),
    .traffic         (tx_traffic),
    .serializer_word (serializer_word),
    .pclk            (pclk),
    .presetn         (tx_presetn),
    .psel            (tx_psel),
    .penable         (tx_penable),
    .pwrite          (tx_pwrite),
    .paddr           (tx_paddr),
    .pwdata          (tx_pwdata),
    .prdata          (tx_prdata),
    .pready          (tx_pready),
    .pslverr         (tx_pslverr)
  );

  rx_top rx (
    .word_clock        (rx_word_clock),
    .reset_n           (rx_reset_n),
    .deserializer_word (deserializer_word),
    .delay_code        (delay_code),
    .logic_clock       (rx_logic_clock),
    .traffic           (rx_traffic),
    .pclk              (pclk),
    .presetn           (rx_presetn),
    .psel              (rx_psel),
    .penable           (rx_penable),
    .pwrite            (rx_pwrite),
    .paddr             (rx_paddr),
    .pwdata            (rx_pwdata),
    .prdata            (rx_prdata),
    .pready            (rx_pready),
    .pslverr           (rx_pslverr)
  );
