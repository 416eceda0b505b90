`default_nettype none

// window bit 0 is the oldest: {current, previous, before previous}
module bit_slip (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [15:0] word,
  input  wire logic [4:0]  slip,
  output logic      [31:0] recent,
  output logic      [15:0] slipped
);

  logic [15:0] previous;
  logic [15:0] before_previous;
  logic [47:0] window;

  assign window = {word, previous, before_previous};
  assign recent = window[47:16];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      previous        <= '0;
      before_previous <= '0;
      slipped         <= '0;
    end else begin
      previous        <= word;
      before_previous <= previous;
      slipped         <= window[{1'b0, slip} +: 16];
    end
  end

endmodule

`default_nettype wire
