`default_nettype none

// root of a divided clock tree; the flow puts a kit buffer here, so that the
// generated clock sits on a gate output and never on the divider register
module clock_root (
  input  wire logic clock_in,
  output logic      clock_out
);

  assign clock_out = clock_in;

endmodule

`default_nettype wire
