`default_nettype none

// applied code moves one LSB a clock toward its target; the settle count
// runs only while the applied code equals the target
module delay_stepper #(
  parameter int SETTLE_CLOCKS = 16
) (
  input  wire logic       clock,
  input  wire logic       reset_n,
  input  wire logic [5:0] target,
  input  wire logic       restart,
  output logic      [5:0] applied,
  output logic            settling_last
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CLOCKS + 1);

  logic [COUNT_WIDTH-1:0] settle_count;
  logic                   arrived;

  assign arrived       = applied == target;
  // true on the last clock of the settle count
  assign settling_last = arrived && !restart && settle_count == COUNT_WIDTH'(SETTLE_CLOCKS - 1);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      applied      <= '0;
      settle_count <= '0;
    end else if (!arrived) begin
      applied      <= (target > applied) ? applied + 6'd1 : applied - 6'd1;
      settle_count <= '0;
    end else if (restart) begin
      settle_count <= '0;
    end else if (settle_count != COUNT_WIDTH'(SETTLE_CLOCKS)) begin
      settle_count <= settle_count + 1'b1;
    end
  end

endmodule

`default_nettype wire
