`default_nettype none

// shift repair on the RX die: logical bit b takes physical bit b + 1 when the
// repaired bit is b or below, else its own line; no repair is 31
module lane_repair_rx (
  input  wire logic [4:0]   repair,
  input  wire logic [271:0] physical,
  output logic      [255:0] logical
);

  for (genvar lane = 0; lane < 16; lane++) begin : shifts
    assign logical[16*lane +: 16] = (repair <= 5'(lane)) ? physical[16*(lane+1) +: 16]
                                                          : physical[16*lane +: 16];
  end

endmodule

`default_nettype wire
