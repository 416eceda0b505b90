`default_nettype none

// test model of rtl/synchroniser.sv: a bit that changes resolves a cycle
// early or a cycle late at random, as a metastable first flop can; a late bit
// draws again at the next clock, so it can be late by several clocks, more
// than a real flop, which only widens the delays the handshakes must take.
// The seed is +seed mixed with the instance path
module synchroniser #(
  parameter int WIDTH = 1
) (
  input  wire logic             clock,
  input  wire logic             reset_n,
  input  wire logic [WIDTH-1:0] d,
  output logic      [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;
  int seed;
  int early;
  int late;
  logic next;

  initial begin
    string path;
    early = 0;
    late = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    path = $sformatf("%m");
    for (int i = 0; i < path.len(); i++) seed = seed * 31 + path[i];
  end

  always @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      for (int i = 0; i < WIDTH; i++) begin
        next = d[i];
        if (d[i] != meta[i] && $random(seed) % 2 != 0) begin
          next = meta[i];
          late = late + 1;
        end
        if (next != meta[i] && $random(seed) % 2 != 0) begin
          q[i] <= next;
          early = early + 1;
        end else begin
          q[i] <= meta[i];
        end
        meta[i] <= next;
      end
    end
  end

endmodule

`default_nettype wire
