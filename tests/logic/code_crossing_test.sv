`timescale 1ns / 1ps

// compiled with tests/logic/synchroniser_random.sv in place of rtl/synchroniser.sv
module code_crossing_test;

  realtime word_half_period = 2.0;
  realtime pclk_half_period = 3.7;

  `include "rx_test_harness.svh"

  int step_errors = 0;
  int moves = 0;
  logic [5:0] last_code = '0;

  always @(posedge logic_clock) begin
    #0.5;
    if (delay_code !== last_code) begin
      moves++;
      if (delay_code !== last_code + 6'd1 && delay_code !== last_code - 6'd1) begin
        step_errors++;
        $display("applied code moved from %0d to %0d in one clock", last_code, delay_code);
      end
    end
    last_code = delay_code;
  end

  initial begin
    logic [31:0] status;
    logic [31:0] code;
    int wrong;
    int seed;
    int early;
    int late;
    logic [47:0] values;
    wrong = 0;
    // 31 to 32 and 0 to 63 flip every bit of the code
    values = {6'd56, 6'd7, 6'd31, 6'd32, 6'd63, 6'd0, 6'd32, 6'd31};
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    reset_both();

    for (int round = 0; round < 4; round++) begin
      for (int i = 0; i < 8; i++) begin
        logic [5:0] value;
        value = (round == 0) ? values[6*i +: 6] : 6'($random(seed));
        apb_write(1'b1, 12'h020, {26'd0, value});
        rx_command(3'd3, 2000, status);
        apb_read(1'b1, 12'h024, code);
        if (code[13:8] !== value || code[5:0] !== value || status[1]) begin
          wrong++;
          $display("code %0d written, target %0d applied %0d", value, code[5:0], code[13:8]);
        end
        // a second write while the first still moves
        if (i % 2 == 1) begin
          apb_write(1'b1, 12'h020, {26'd0, ~value});
          apb_write(1'b1, 12'h004, 32'd3);
          // the code field is refused while the command is pending
          status = 32'd1;
          while (status[0]) apb_read(1'b1, 12'h008, status);
          apb_write(1'b1, 12'h020, {26'd0, value});
          rx_command(3'd3, 2000, status);
        end
      end
    end

    report("code_crossing_steps", step_errors == 0 && moves > 100,
           $sformatf("%0d moves, %0d larger than one LSB", moves, step_errors));
    report("code_crossing_values", wrong == 0, $sformatf("%0d codes not applied as written", wrong));
    early = rx.word_reset_synchroniser.early + rx.logic_reset_synchroniser.early
            + rx.registers.command_crossing.request_synchroniser.early
            + rx.registers.command_crossing.acknowledge_synchroniser.early
            + rx.registers.status_crossing.request_synchroniser.early
            + rx.registers.status_crossing.acknowledge_synchroniser.early;
    late = rx.word_reset_synchroniser.late + rx.logic_reset_synchroniser.late
           + rx.registers.command_crossing.request_synchroniser.late
           + rx.registers.command_crossing.acknowledge_synchroniser.late
           + rx.registers.status_crossing.request_synchroniser.late
           + rx.registers.status_crossing.acknowledge_synchroniser.late;
    report("code_crossing_random_resolution", early > 10 && late > 10,
           $sformatf("%0d bits resolved early, %0d late", early, late));
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
