`default_nettype none

`include "alignment.svh"

module pattern_select (
  input  wire logic         clock,
  input  wire logic         reset_n,
  input  wire logic [1:0]   pattern,
  input  wire logic [4:0]   repair,
  input  wire logic [255:0] traffic,
  output logic      [271:0] word
);

  localparam logic [1:0] PATTERN_PRBS7     = 2'd1;
  localparam logic [1:0] PATTERN_ALIGNMENT = 2'd2;

  // one seed per bit (bit 0 in the low bits), each eight steps on from the previous;
  // the spare's is 128 steps on from bit 0's
  localparam logic [118:0] SEEDS = {
    7'h7E, 7'h2A, 7'h73, 7'h17, 7'h46, 7'h5E, 7'h5A, 7'h24, 7'h0E,
    7'h7D, 7'h6A, 7'h2C, 7'h72, 7'h28, 7'h0C, 7'h02, 7'h7F
  };

  logic [271:0] prbs;
  logic [1:0]   period;
  logic [15:0]  alignment;
  logic [255:0] logical;
  logic [15:0]  spare;
  logic [271:0] physical;

  for (genvar lane = 0; lane < 17; lane++) begin : generators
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

  // the idle spare sends no edges in traffic
  always_comb begin
    case (pattern)
      PATTERN_PRBS7: begin
        logical = prbs[255:0];
        spare   = prbs[271:256];
      end
      PATTERN_ALIGNMENT: begin
        logical = {16{alignment}};
        spare   = alignment;
      end
      default: begin
        logical = traffic;
        spare   = 16'd0;
      end
    endcase
  end

  lane_repair_tx shift (
    .repair   (repair),
    .logical  (logical),
    .spare    (spare),
    .physical (physical)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      word <= '0;
    end else begin
      word <= physical;
    end
  end

endmodule

`default_nettype wire
