`default_nettype none

// 16:8 for one bit; phase is high in the word clocks where logic_clock is,
// so the pair loads where logic_clock falls and never on the edge that
// launches the logic word
module gearbox_tx (
  input  wire logic        word_clock,
  input  wire logic        reset_n,
  input  wire logic        phase,
  input  wire logic [15:0] word,
  output logic      [7:0]  byte_out
);

  logic [7:0] high;

  always_ff @(posedge word_clock or negedge reset_n) begin
    if (!reset_n) begin
      high     <= '0;
      byte_out <= '0;
    end else if (phase) begin
      byte_out <= word[7:0];
      high     <= word[15:8];
    end else begin
      byte_out <= high;
    end
  end

endmodule

`default_nettype wire
