`default_nettype none

module tx_top (
  input  wire logic         word_clock,
  input  wire logic         reset_n,
  output logic              logic_clock,
  input  wire logic [255:0] traffic,
  output logic      [135:0] serializer_word,
  input  wire logic         pclk,
  input  wire logic         presetn,
  input  wire logic         psel,
  input  wire logic         penable,
  input  wire logic         pwrite,
  input  wire logic [11:0]  paddr,
  input  wire logic [31:0]  pwdata,
  output logic      [31:0]  prdata,
  output logic              pready,
  output logic              pslverr
);

  logic         word_reset_n;
  logic         logic_reset_n;
  logic [1:0]   pattern;
  logic [4:0]   repair;
  logic [271:0] word;

  // resets: asynchronous assert, synchronised release
  synchroniser word_reset_synchroniser (
    .clock   (word_clock),
    .reset_n (reset_n),
    .d       (1'b1),
    .q       (word_reset_n)
  );

  // the gearboxes read their own copy of the divider's state, so the logic
  // clock drives clock pins only
  logic divided;
  logic phase;

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      divided <= 1'b0;
      phase   <= 1'b0;
    end else begin
      divided <= ~divided;
      phase   <= ~phase;
    end
  end

  clock_root logic_clock_root (
    .clock_in  (divided),
    .clock_out (logic_clock)
  );

  synchroniser logic_reset_synchroniser (
    .clock   (logic_clock),
    .reset_n (reset_n),
    .d       (1'b1),
    .q       (logic_reset_n)
  );

  tx_registers registers (
    .pclk          (pclk),
    .presetn       (presetn),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .logic_clock   (logic_clock),
    .logic_reset_n (logic_reset_n),
    .pattern       (pattern),
    .repair        (repair)
  );

  pattern_select select (
    .clock   (logic_clock),
    .reset_n (logic_reset_n),
    .pattern (pattern),
    .repair  (repair),
    .traffic (traffic),
    .word    (word)
  );

  for (genvar lane = 0; lane < 17; lane++) begin : gearboxes
    gearbox_tx gearbox (
      .word_clock  (word_clock),
      .reset_n     (word_reset_n),
      .phase       (phase),
      .word        (word[16*lane +: 16]),
      .byte_out    (serializer_word[8*lane +: 8])
    );
  end

endmodule

`default_nettype wire
