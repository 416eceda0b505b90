`default_nettype none

// self-synchronising PRBS7 check of one bit's slipped words; a run of eight
// equal bits is an error too, because an all-zero stream obeys the recurrence
module prbs_checker (
  input  wire logic        clock,
  input  wire logic        reset_n,
  input  wire logic [15:0] word,
  output logic             error
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [15:0] run;

  assign stream = {word, history};

  always_comb begin
    for (int j = 0; j < 16; j++) begin
      mismatch[j] = stream[7 + j] ^ stream[1 + j] ^ stream[j];
      run[j]      = stream[j +: 8] == 8'h00 || stream[j +: 8] == 8'hFF;
    end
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
