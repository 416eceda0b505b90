`default_nettype none

// hold-and-toggle crossing: the source holds a bundle and toggles a request,
// the destination loads every bit on one edge once the toggle has crossed
module bundle_crossing #(
  parameter int              WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0,
  // destination clocks to ignore a request after its reset, longer than the
  // synchroniser, so that a bundle loaded before a one-sided reset is not taken twice
  parameter int              ARM_CLOCKS  = 0,
  // with an external hold the source keeps source_data still from the load
  // until the crossing is idle again, and the destination takes
  // destination_data in the clock of the strobe; neither side keeps a copy
  parameter bit              EXTERNAL_HOLD = 1'b0
) (
  input  wire logic             source_clock,
  input  wire logic             source_reset_n,
  input  wire logic [WIDTH-1:0] source_data,
  input  wire logic             source_load,
  output logic                  source_busy,

  input  wire logic             destination_clock,
  input  wire logic             destination_reset_n,
  output logic      [WIDTH-1:0] destination_data,
  output logic                  destination_strobe
);

  logic request;
  logic request_synchronised;
  logic seen;
  logic seen_synchronised;

  // source side
  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      request <= 1'b0;
    end else if (source_load && !source_busy) begin
      request <= ~request;
    end
  end

  assign source_busy = request != seen_synchronised;

  synchroniser acknowledge_synchroniser (
    .clock   (source_clock),
    .reset_n (source_reset_n),
    .d       (seen),
    .q       (seen_synchronised)
  );

  // destination side
  synchroniser request_synchroniser (
    .clock   (destination_clock),
    .reset_n (destination_reset_n),
    .d       (request),
    .q       (request_synchronised)
  );

  localparam int ARM_WIDTH = $clog2(ARM_CLOCKS + 2);

  logic [ARM_WIDTH-1:0] arm_count;
  logic                 armed;
  logic                 arrived;

  assign armed   = arm_count == ARM_WIDTH'(ARM_CLOCKS);
  assign arrived = armed && request_synchronised != seen;

  always_ff @(posedge destination_clock or negedge destination_reset_n) begin
    if (!destination_reset_n) begin
      arm_count <= '0;
      seen      <= 1'b0;
    end else if (!armed) begin
      arm_count <= arm_count + 1'b1;
      seen      <= request_synchronised;
    end else if (arrived) begin
      seen <= request_synchronised;
    end
  end

  if (EXTERNAL_HOLD) begin : external
    assign destination_data   = source_data;
    assign destination_strobe = arrived;
  end else begin : held
    logic [WIDTH-1:0] hold;

    always_ff @(posedge source_clock or negedge source_reset_n) begin
      if (!source_reset_n) begin
        hold <= RESET_VALUE;
      end else if (source_load && !source_busy) begin
        hold <= source_data;
      end
    end

    always_ff @(posedge destination_clock or negedge destination_reset_n) begin
      if (!destination_reset_n) begin
        destination_data   <= RESET_VALUE;
        destination_strobe <= 1'b0;
      end else begin
        destination_strobe <= arrived;
        if (arrived) begin
          destination_data <= hold;
        end
      end
    end
  end

endmodule

`default_nettype wire
