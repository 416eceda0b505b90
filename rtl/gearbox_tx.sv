`default_nettype none

// 16:8 for one bit; the byte register loads only on the word_clock edges
// where logic_clock falls, so it never samples the logic word on the edge
// that launches it
module gearbox_tx (
  input  wire logic        word_clock,
  input  wire logic        reset_n,
  input  wire logic        logic_clock,
  input  wire logic [15:0] word,
  output logic      [7:0]  byte_out
);

  logic [7:0] high;

  always_ff @(posedge word_clock or negedge reset_n) begin
    if (!reset_n) begin
      high     <= '0;
      byte_out <= '0;
    end else if (logic_clock) begin
      byte_out <= word[7:0];
      high     <= word[15:8];
    end else begin
      byte_out <= high;
    end
  end

endmodule

`default_nettype wire
