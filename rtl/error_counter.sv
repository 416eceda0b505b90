`default_nettype none

// word clocks with an error, saturating, returned as a snapshot
module error_counter (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic        error,
  input  wire logic        clear,
  input  wire logic        snapshot,
  output logic      [15:0] count_snapshot
);

  logic [15:0] count;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count          <= '0;
      count_snapshot <= '0;
    end else begin
      if (clear) begin
        count <= '0;
      end else if (error && count != 16'hFFFF) begin
        count <= count + 16'd1;
      end
      if (snapshot) begin
        count_snapshot <= count;
      end
    end
  end

endmodule

`default_nettype wire
