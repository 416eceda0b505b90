`default_nettype none

`include "alignment.svh"

// marker start in the 48-bit window, positions 0 to 31 only: starts 16 to 31
// are matched on the newer two words (recent, window bits 16 to 47), and
// starts 0 to 15 are the previous clock's matches, moved down one word since
module marker_detector (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [31:0] recent,
  output logic             found,
  output logic      [4:0]  position
);

  logic        found_now;
  logic [3:0]  position_now;
  logic        found_before;
  logic [3:0]  position_before;

  always_comb begin
    found_now    = 1'b0;
    position_now = '0;
    for (int start = 15; start >= 0; start--) begin
      if (recent[start +: 16] == `ALIGNMENT_MARKER) begin
        found_now    = 1'b1;
        position_now = 4'(start);
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      found_before    <= 1'b0;
      position_before <= '0;
    end else begin
      found_before    <= found_now;
      position_before <= position_now;
    end
  end

  assign found    = found_before || found_now;
  assign position = found_before ? {1'b0, position_before} : {1'b1, position_now};

endmodule

`default_nettype wire
