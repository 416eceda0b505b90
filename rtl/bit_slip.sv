`default_nettype none

// window bit 0 is the oldest: {current, three previous words}; the slip
// register only ever holds a marker start of 0 to 47
module bit_slip (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [15:0] word,
  input  wire logic [5:0]  slip,
  output logic      [31:0] recent,
  output logic      [15:0] slipped
);

  logic [15:0] previous;
  logic [15:0] before_previous;
  logic [15:0] oldest;
  logic [63:0] window;

  assign window = {word, previous, before_previous, oldest};
  assign recent = window[63:32];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      previous        <= '0;
      before_previous <= '0;
      oldest          <= '0;
      slipped         <= '0;
    end else begin
      previous        <= word;
      before_previous <= previous;
      oldest          <= before_previous;
      slipped         <= window[slip +: 16];
    end
  end

endmodule

`default_nettype wire
