`default_nettype none

// one checker for all sixteen bits, visited one a clock. Bit b's PRBS7 runs
// 8b steps ahead of bit 0's, so once aligned, each visited checker state
// equals the lowest live bit's state advanced 24 steps a visit.
module cross_bit_checker (
  input  wire logic         clock,
  input  wire logic         reset_n,
  input  wire logic         start,
  input  wire logic         stop,
  input  wire logic [15:0]  live,
  input  wire logic [111:0] states,
  output logic              finished,
  output logic      [15:0]  skewed
);

  localparam int SETTLE_CLOCKS = 4;
  localparam int ROUNDS        = 4;
  localparam int LAST_STEP     = SETTLE_CLOCKS + 16 * ROUNDS - 1;

  function automatic logic [6:0] advance(input logic [6:0] state, input int steps);
    for (int step = 0; step < steps; step++) begin
      state = {state[1] ^ state[0], state[6:1]};
    end
    return state;
  endfunction

  logic       running;
  logic [6:0] step;
  logic [3:0] visit;
  logic [3:0] lowest;
  logic [6:0] visited_state;
  logic [6:0] reference;
  logic [6:0] expected;
  logic       above_lowest;

  assign visit    = 4'(step - 7'(SETTLE_CLOCKS));
  assign expected = advance(reference, 24);
  assign finished = running && step == 7'(LAST_STEP);

  always_comb begin
    lowest = '0;
    for (int lane = 15; lane >= 0; lane--) begin
      if (live[lane]) begin
        lowest = 4'(lane);
      end
    end
  end

  always_comb begin
    visited_state = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (visit == 4'(lane)) begin
        visited_state = states[7*lane +: 7];
      end
    end
  end

  assign above_lowest = live[visit] && visit > lowest;

  // a bit stays in skewed until it matches in one round; an all-zero state
  // never matches, since PRBS7 never holds it
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      running   <= 1'b0;
      step      <= '0;
      reference <= '0;
      skewed    <= '0;
    end else if (start) begin
      running <= 1'b1;
      step    <= '0;
      skewed  <= live & (live - 16'd1);
    end else if (stop) begin
      running <= 1'b0;
    end else if (running) begin
      step <= step + 7'd1;
      if (finished) begin
        running <= 1'b0;
      end
      if (step >= 7'(SETTLE_CLOCKS)) begin
        if (visit == lowest) begin
          reference <= visited_state;
        end else begin
          reference <= expected;
          if (above_lowest && visited_state == expected && visited_state != 7'd0) begin
            skewed[visit] <= 1'b0;
          end
        end
      end
    end
  end

endmodule

`default_nettype wire
