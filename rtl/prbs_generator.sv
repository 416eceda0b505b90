`default_nettype none

// PRBS7 (x^7 + x^6 + 1), sixteen bits a clock, bit 0 first in time
module prbs_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  wire logic        clock,
  input  wire logic        reset_n,
  output logic      [15:0] word
);

  logic [6:0]  state;
  logic [22:0] stream;

  // stream[6:0] holds the state, oldest bit at 6, so stream[7 + j] is word bit j
  for (genvar i = 0; i < 7; i++) begin : seed_bits
    assign stream[i] = state[6 - i];
  end

  for (genvar j = 0; j < 16; j++) begin : word_bits
    assign stream[7 + j] = stream[j + 1] ^ stream[j];
  end

  assign word = stream[22:7];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= SEED;
    end else begin
      for (int i = 0; i < 7; i++) begin
        state[i] <= stream[22 - i];
      end
    end
  end

endmodule

`default_nettype wire
