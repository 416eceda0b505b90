`default_nettype none

// word clocks with an error, saturating. The count is its own snapshot: it
// stops while hold is set, and keeps the name that the SDC's static reads match.
module error_counter (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic        error,
  input  wire logic        clear,
  input  wire logic        hold,
  output logic      [15:0] count_snapshot
);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count_snapshot <= '0;
    end else if (clear) begin
      count_snapshot <= '0;
    end else if (error && !hold && count_snapshot != 16'hFFFF) begin
      count_snapshot <= count_snapshot + 16'd1;
    end
  end

endmodule

`default_nettype wire
