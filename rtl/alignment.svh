`ifndef ALIGNMENT_SVH
`define ALIGNMENT_SVH

// the alignment pattern is a marker word and three fill words, 64 UI; the
// marker's run of eight ones never occurs in PRBS7, and every other 16-bit
// window of the cyclic pattern differs from the marker in at least six bits
`define ALIGNMENT_FILL   16'h3324
`define ALIGNMENT_MARKER 16'hFF35

`endif
