`default_nettype none

// both tops side by side for the training-code bench; the bench itself
// carries the bits between them and watches the RX commands arrive
module firmware_link (
  input  wire logic         tx_word_clock,
  input  wire logic         rx_word_clock,
  input  wire logic         tx_reset_n,
  input  wire logic         rx_reset_n,
  input  wire logic         pclk,
  input  wire logic         tx_presetn,
  input  wire logic         rx_presetn,
  input  wire logic [255:0] tx_traffic,
  output logic      [135:0] serializer_word,
  input  wire logic [135:0] deserializer_word,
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
  output logic              rx_pslverr,
  output logic              rx_command_strobe,
  output logic      [3:0]   rx_command,
  output logic      [16:0]  rx_command_live,
  output logic      [4:0]   rx_command_repair,
  output logic      [9:0]   rx_command_window,
  output logic      [15:0]  rx_command_sweep_timeout,
  output logic      [15:0]  rx_command_slip_timeout
);

  `include "two_dies.svh"

  // each RX command as the logic takes it, with the fields it carries
  assign rx_command_strobe        = rx.command_strobe;
  assign rx_command               = rx.command;
  assign rx_command_live          = rx.command_live;
  assign rx_command_repair        = rx.command_repair;
  assign rx_command_window        = rx.command_window;
  assign rx_command_sweep_timeout = rx.command_sweep_timeout;
  assign rx_command_slip_timeout  = rx.command_slip_timeout;

endmodule

`default_nettype wire
