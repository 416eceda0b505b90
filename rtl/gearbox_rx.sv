`default_nettype none

// 8:16 for one bit; the first byte is kept on the edge where logic_clock
// rises and the pair is loaded on the next edge, where it falls, so the
// logic clock samples a word launched half a logic period earlier
module gearbox_rx (
  input  wire logic        word_clock,
  input  wire logic        reset_n,
  input  wire logic        logic_clock,
  input  wire logic [7:0]  byte_in,
  output logic      [15:0] word
);

  logic [7:0] first;

  always_ff @(posedge word_clock or negedge reset_n) begin
    if (!reset_n) begin
      first <= '0;
      word  <= '0;
    end else if (logic_clock) begin
      word <= {byte_in, first};
    end else begin
      first <= byte_in;
    end
  end

endmodule

`default_nettype wire
