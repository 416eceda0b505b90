`timescale 1ns / 1ps

// slip search over ideal lines with two groups of bits 0 to 48 UI apart,
// either group leading, at all sixteen start phases. +first=N +last=M runs
// the aligned spreads N to M alone and +edges the spreads of 32 UI and more,
// so that the bench can run in parts side by side.
module spread_test;

  `include "link_harness.svh"

  // even bits at the common offset and odd bits the spread later, or the
  // reverse; bits 2 and 3 lie in between
  task automatic place(input int phase, input int spread, input bit odd_leading, input int seed);
    offset = phase;
    for (int lane = 0; lane < 16; lane++) begin
      skew[lane] = ((lane % 2 == 1) ^ odd_leading) ? spread : 0;
    end
    skew[2] = (spread * seed / 7) % (spread + 1);
    skew[3] = spread - skew[2];
    repeat (8) @(posedge word_clock);
  endtask

  initial begin
    logic [31:0] status;
    logic [31:0] dead;
    logic [31:0] check_status;
    logic [31:0] skewed;
    bit aligned;
    string slips;
    int wrong;
    int runs;
    int first;
    int last;
    bit edges;

    first = 0;
    last = 31;
    edges = 1'b1;
    if ($value$plusargs("first=%d", first)) begin
      edges = 1'b0;
    end
    if ($value$plusargs("last=%d", last)) begin
      edges = 1'b0;
    end
    if ($test$plusargs("edges")) begin
      first = 32;
      edges = 1'b1;
    end
    reset_all();

    apb_write(1'b1, 12'h018, 32'd300);
    tx_pattern(2'd2);

    // spreads of 0 to 31 UI: every bit aligned to the same word
    for (int spread = first; spread <= last; spread++) begin
      wrong = 0;
      runs = 0;
      for (int odd_leading = 0; odd_leading < 2; odd_leading++) begin
        for (int phase = 0; phase < 16; phase++) begin
          place(phase, spread, odd_leading, phase + spread);
          rx_command(3'd2, 5000, status);
          slips_aligned(16'hFFFF, aligned, slips);
          runs++;
          if (!status[3] || status[5] || status[8] || !aligned) begin
            wrong++;
            $display("spread %0d, %s leading, phase %0d: status %h, slips%s", spread,
                     odd_leading ? "odd" : "even", phase, status, slips);
          end
        end
      end
      report($sformatf("spread_%0d_all_phases", spread), wrong == 0,
             $sformatf("%0d of %0d runs not aligned to one word", wrong, runs));
    end

    // 32 UI never qualifies: the time-out sets SPREAD and flags no bit
    wrong = 0;
    runs = 0;
    for (int odd_leading = 0; odd_leading < 2 && edges; odd_leading++) begin
      for (int phase = 0; phase < 16; phase++) begin
        place(phase, 32, odd_leading, phase);
        rx_command(3'd2, 5000, status);
        apb_read(1'b1, 12'h028, dead);
        runs++;
        if (status[3] || !status[5] || !status[8] || dead[15:0] != 16'd0) begin
          wrong++;
          $display("spread 32, %s leading, phase %0d: status %h, dead %h", odd_leading ? "odd" : "even",
                   phase, status, dead);
        end
      end
    end
    if (edges) begin
      report("spread_32_sets_spread", wrong == 0,
             $sformatf("%0d of %0d runs without SPREAD or with DONE or a dead flag", wrong, runs));
    end

    // two groups 33 or 48 UI apart fit 31 UI modulo the pattern, with the lagging group a
    // pattern period off, so the search ends DONE and only the check on PRBS7 finds them
    for (int spread = 33; spread <= 48 && edges; spread += 15) begin
      wrong = 0;
      runs = 0;
      for (int odd_leading = 0; odd_leading < 2; odd_leading++) begin
        for (int phase = 0; phase < 16; phase++) begin
          tx_pattern(2'd2);
          offset = phase;
          for (int lane = 0; lane < 16; lane++) skew[lane] = ((lane % 2 == 1) ^ odd_leading) ? spread : 0;
          repeat (8) @(posedge word_clock);
          rx_command(3'd2, 5000, status);
          cross_check(16'hFFFF, check_status, skewed);
          runs++;
          if (!status[3] || status[5] || status[8] || !check_status[9] || skewed[15:0] == 16'd0) begin
            wrong++;
            $display("spread %0d, %s leading, phase %0d: status %h, after the check %h, skewed %h", spread,
                     odd_leading ? "odd" : "even", phase, status, check_status, skewed);
          end
        end
      end
      report($sformatf("spread_%0d_skew_error", spread), wrong == 0,
             $sformatf("%0d of %0d runs without DONE or without a skew error", wrong, runs));
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
