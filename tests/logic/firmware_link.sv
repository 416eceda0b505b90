`default_nettype none

// both tops side by side for the training-code bench; the bench itself
// carries the bits between them
module firmware_link (
  input  wire logic         tx_word_clock,
  input  wire logic         rx_word_clock,
  input  wire logic         reset_n,
  input  wire logic         pclk,
  input  wire logic         presetn,
  input  wire logic [255:0] tx_traffic,
  output logic      [127:0] serializer_word,
  input  wire logic [127:0] deserializer_word,
  output logic      [5:0]   delay_code,
  output logic              tx_logic_clock,
  output logic              rx_logic_clock,
  output logic      [255:0] rx_traffic,
  input  wire logic         tx_psel,
  input  wire logic         tx_penable,
  input  wire logic         tx_pwrite,
  input  wire logic [11:0]  tx_paddr,
  input  wire logic [31:0]  tx_pwdata,
  output logic      [31:0]  tx_prdata,
  output logic              tx_pready,
  output logic              tx_pslverr,
  input  wire logic         rx_psel,
  input  wire logic         rx_penable,
  input  wire logic         rx_pwrite,
  input  wire logic [11:0]  rx_paddr,
  input  wire logic [31:0]  rx_pwdata,
  output logic      [31:0]  rx_prdata,
  output logic              rx_pready,
  output logic              rx_pslverr
);

  tx_top tx (
    .word_clock      (tx_word_clock),
    .reset_n         (reset_n),
    .logic_clock     (tx_logic_clock),
    .traffic         (tx_traffic),
    .serializer_word (serializer_word),
    .pclk            (pclk),
    .presetn         (presetn),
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
    .reset_n           (reset_n),
    .deserializer_word (deserializer_word),
    .delay_code        (delay_code),
    .logic_clock       (rx_logic_clock),
    .traffic           (rx_traffic),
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

endmodule

`default_nettype wire
