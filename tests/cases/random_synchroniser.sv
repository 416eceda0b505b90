// Test-only synchroniser for the link model's synchroniser case, built in place of
// rtl/synchroniser.sv: each new level of each bit resolves after 1, 2 or 3 clocks at random
// (the real one takes 2), without ever going back, as a metastable pair may.
`default_nettype none

module synchroniser #(
  parameter int WIDTH = 1
) (
  input  wire logic             clock,
  input  wire logic             reset_n,
  input  wire logic [WIDTH-1:0] d,
  output logic      [WIDTH-1:0] q
);

  import "DPI-C" function int unsigned synchroniser_draw();

  logic [WIDTH-1:0] target;
  logic [WIDTH-1:0] late;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      target <= '0;
      late   <= '0;
      q      <= '0;
    end else begin
      for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
        if (d[bit_index] != target[bit_index]) begin
          target[bit_index] <= d[bit_index];
          case (synchroniser_draw() % 3)
            0:       q[bit_index]    <= d[bit_index];
            1:       late[bit_index] <= 1'b0;
            default: late[bit_index] <= 1'b1;
          endcase
        end else if (q[bit_index] != target[bit_index]) begin
          if (late[bit_index])
            late[bit_index] <= 1'b0;
          else
            q[bit_index] <= target[bit_index];
        end
      end
    end
  end

endmodule

`default_nettype wire
