`default_nettype none

// shift repair on the TX die: with physical bit k repaired, logical bits
// below k keep their own line, logical bits k to 15 move up by one, and the
// repaired line is held low. Physical bit 16 is the spare and sends its own
// word while no bit is repaired.
module lane_repair_tx (
  input  wire logic [4:0]   repair,
  input  wire logic [255:0] logical,
  input  wire logic [15:0]  spare,
  output logic      [271:0] physical
);

  logic [271:0] extended;

  assign extended = {spare, logical};

  assign physical[15:0] = (repair == 5'd0) ? 16'd0 : extended[15:0];

  for (genvar lane = 1; lane < 17; lane++) begin : shifts
    assign physical[16*lane +: 16] = (repair < 5'(lane))  ? logical[16*(lane-1) +: 16]
                                   : (repair == 5'(lane)) ? 16'd0
                                   : extended[16*lane +: 16];
  end

endmodule

`default_nettype wire
