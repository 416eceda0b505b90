`default_nettype none

`include "alignment.svh"

module pattern_select (
  input  wire logic         clock,
  input  wire logic         reset_n,
  input  wire logic [1:0]   pattern,
  input  wire logic [255:0] traffic,
  output logic      [255:0] word
);

  localparam logic [1:0] PATTERN_TRAFFIC   = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7     = 2'd1;
  localparam logic [1:0] PATTERN_ALIGNMENT = 2'd2;

  // one seed per bit (bit 0 in the low bits), each eight steps on from the previous
  localparam logic [111:0] SEEDS = {
    7'h2A, 7'h73, 7'h17, 7'h46, 7'h5E, 7'h5A, 7'h24, 7'h0E,
    7'h7D, 7'h6A, 7'h2C, 7'h72, 7'h28, 7'h0C, 7'h02, 7'h7F
  };

  logic [255:0] prbs;
  logic [1:0]   period;
  logic [15:0]  alignment;

  for (genvar lane = 0; lane < 16; lane++) begin : generators
    prbs_generator #(
      .SEED (SEEDS[7*lane +: 7])
    ) generator (
      .clock   (clock),
      .reset_n (reset_n),
      .word    (prbs[16*lane +: 16])
    );
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      period <= 2'd0;
    end else begin
      period <= period + 2'd1;
    end
  end

  assign alignment = (period == 2'd0) ? `ALIGNMENT_MARKER : `ALIGNMENT_FILL;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      word <= '0;
    end else begin
      case (pattern)
        PATTERN_PRBS7:     word <= prbs;
        PATTERN_ALIGNMENT: word <= {16{alignment}};
        PATTERN_TRAFFIC:   word <= traffic;
        default:           word <= traffic;
      endcase
    end
  end

endmodule

`default_nettype wire
