`default_nettype none

// window bit 0 is the oldest: {current, three previous words}; the slip
// register only ever holds a marker start of 0 to 47
module bit_slip (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [15:0] word,
  input  wire logic [5:0]  slip,
  output logic      [47:0] held,
  output logic      [15:0] slipped
);

  logic [15:0] previous;
  logic [15:0] before_previous;
  logic [15:0] oldest;
  logic [63:0] window;

  assign window = {word, previous, before_previous, oldest};
  assign held   = window[47:0];

  // shifts of 32, 16, 8, 4, 2 and 1, each stage as wide as the shifts after
  // it still need; a slip of 32 or more never has bit 4 set
  logic [46:0] by_32;
  logic [30:0] by_16;
  logic [22:0] by_8;
  logic [18:0] by_4;
  logic [16:0] by_2;
  logic [15:0] by_1;

  assign by_32 = slip[5] ? {window[46:32], window[63:32]} : window[46:0];
  assign by_16 = slip[4] ? by_32[46:16] : by_32[30:0];
  assign by_8  = slip[3] ? by_16[30:8]  : by_16[22:0];
  assign by_4  = slip[2] ? by_8[22:4]   : by_8[18:0];
  assign by_2  = slip[1] ? by_4[18:2]   : by_4[16:0];
  assign by_1  = slip[0] ? by_2[16:1]   : by_2[15:0];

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
      slipped         <= by_1;
    end
  end

endmodule

`default_nettype wire
