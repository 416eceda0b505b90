// kit version of rtl/clock_root.sv, read in its place at synthesis
module clock_root (
  input  clock_in,
  output clock_out
);

  sg13g2_buf_4 buffer (
    .A (clock_in),
    .X (clock_out)
  );

endmodule
