`default_nettype none

// 8:16 for one bit; phase is high in the word clocks where logic_clock is,
// so the first byte is kept where logic_clock rises and the pair loaded
// where it falls, half a logic period before the logic samples it
module gearbox_rx (
  input  wire logic        word_clock,
  input  wire logic        reset_n,
  input  wire logic        phase,
  input  wire logic [7:0]  byte_in,
  output logic      [15:0] word
);

  logic [7:0] first;

  always_ff @(posedge word_clock or negedge reset_n) begin
    if (!reset_n) begin
      first <= '0;
      word  <= '0;
    end else if (phase) begin
      word <= {byte_in, first};
    end else begin
      first <= byte_in;
    end
  end

endmodule

`default_nettype wire
