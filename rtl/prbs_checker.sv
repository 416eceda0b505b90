`default_nettype none

// self-synchronising PRBS7 check of one bit's slipped words; a run of eight
// equal bits is an error too, because an all-zero stream obeys the recurrence
module prbs_checker (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [15:0] word,
  output logic             error,
  output logic      [6:0]  history
);

  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [21:0] same;
  logic [19:0] same_two;
  logic [15:0] same_four;
  logic [15:0] run;

  assign stream = {word, history};

  // runs of eight equal bits from shared pairs and fours of equal neighbours
  for (genvar k = 0; k < 22; k++) begin : pairs
    assign same[k] = stream[k] ~^ stream[k + 1];
  end

  for (genvar k = 0; k < 20; k++) begin : twos
    assign same_two[k] = same[k] & same[k + 1];
  end

  for (genvar k = 0; k < 16; k++) begin : fours
    assign same_four[k] = same_two[k] & same_two[k + 2];
  end

  for (genvar j = 0; j < 16; j++) begin : bits
    assign mismatch[j] = stream[7 + j] ^ stream[1 + j] ^ stream[j];
    assign run[j]      = same_four[j] & same_two[j + 4] & same[j + 6];
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history <= '0;
      error   <= 1'b0;
    end else begin
      history <= word[15:9];
      error   <= |mismatch || |run;
    end
  end

endmodule

`default_nettype wire
