`default_nettype none

// code choice on the AND pass map, taken one code a clock from code 0 to 63:
// the centre of the longest passing run with a failing code on both sides,
// else a point in the longer end run placed from both end runs
module code_choice (
  input  wire logic       clock,
  input  wire logic       reset_n,
  input  wire logic       start,
  input  wire logic       valid,
  input  wire logic       pass,
  output logic            done,
  output logic      [5:0] code,
  output logic            estimated,
  output logic            failure
);

  logic [6:0] count;
  logic [6:0] run_length;
  logic [5:0] run_start;
  logic [6:0] left_length;
  logic [6:0] best_length;
  logic [5:0] best_start;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count       <= '0;
      run_length  <= '0;
      run_start   <= '0;
      left_length <= '0;
      best_length <= '0;
      best_start  <= '0;
    end else if (start) begin
      count       <= '0;
      run_length  <= '0;
      run_start   <= '0;
      left_length <= '0;
      best_length <= '0;
      best_start  <= '0;
    end else if (valid && count != 7'd64) begin
      count <= count + 7'd1;
      if (pass) begin
        if (run_length == 7'd0) begin
          run_start <= count[5:0];
        end
        run_length <= run_length + 7'd1;
      end else if (run_length != 7'd0) begin
        run_length <= '0;
        if (run_start == 6'd0) begin
          left_length <= run_length;
        end else if (run_length > best_length) begin
          best_length <= run_length;
          best_start  <= run_start;
        end
      end
    end
  end

  // end runs, once all 64 codes are in
  logic       all_pass;
  logic [6:0] right_length;
  logic [6:0] longer;
  logic [6:0] shorter;
  logic [6:0] distance;
  logic [5:0] bounded_centre;

  assign done           = count == 7'd64;
  assign all_pass       = run_length == 7'd64;
  assign right_length   = (run_start != 6'd0) ? run_length : 7'd0;
  assign longer         = (left_length >= right_length) ? left_length : right_length;
  assign shorter        = (left_length >= right_length) ? right_length : left_length;
  // mean of longer/2 and (longer + shorter)/2, rounded to the nearest code
  assign distance       = 7'((9'(longer) * 9'd2 + 9'(shorter) + 9'd2) >> 2);
  assign bounded_centre = best_start + 6'((best_length - 7'd1) >> 1);

  always_comb begin
    code      = '0;
    estimated = 1'b0;
    failure   = 1'b0;
    if (best_length != 7'd0) begin
      code = bounded_centre;
    end else if (all_pass) begin
      code      = 6'd31;
      estimated = 1'b1;
    end else if (longer != 7'd0) begin
      estimated = 1'b1;
      if (left_length >= right_length) begin
        code = 6'(left_length - distance);
      end else begin
        code = 6'(7'd63 - right_length + distance);
      end
    end else begin
      failure = 1'b1;
    end
  end

endmodule

`default_nettype wire
