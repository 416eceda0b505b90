`default_nettype none

`include "alignment.svh"

// marker start in the 64-bit window, positions 0 to 47 only: starts 32 to 47
// are matched on the newest two words (recent), and a match is carried down
// one word a clock, to 16 to 31 and then 0 to 15. The pattern repeats every
// 64 UI, so one carried match is enough. The result is registered, so found
// and position describe the window of the clock before. recent holds the
// gearbox word, which leaves only half a logic clock for the match, and a
// slip found on the earlier window is the same slip.
module marker_detector (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [31:0] recent,
  output logic             found,
  output logic      [5:0]  position
);

  logic       found_now;
  logic [3:0] position_now;
  logic [1:0] age;
  logic [3:0] position_kept;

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

  // age 1: the kept match starts at 16 to 31 now, age 2: at 0 to 15
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      age           <= '0;
      position_kept <= '0;
    end else if (found_now) begin
      age           <= 2'd1;
      position_kept <= position_now;
    end else begin
      age <= (age == 2'd1) ? 2'd2 : 2'd0;
    end
  end

  logic       found_window;
  logic [5:0] position_window;

  always_comb begin
    found_window    = 1'b1;
    position_window = {2'b00, position_kept};
    if (age == 2'd1) begin
      position_window = {2'b01, position_kept};
    end else if (age != 2'd2) begin
      found_window    = found_now;
      position_window = {2'b10, position_now};
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      found    <= 1'b0;
      position <= '0;
    end else begin
      found    <= found_window;
      position <= position_window;
    end
  end

endmodule

`default_nettype wire
