`timescale 1ns / 1ps

module lane_repair_test;

  logic [4:0]   repair;
  logic [255:0] logical;
  logic [15:0]  spare;
  logic [271:0] physical;
  logic [271:0] received;
  logic [255:0] recovered;

  int failures = 0;
  int cases = 0;

  lane_repair_tx transmit (
    .repair   (repair),
    .logical  (logical),
    .spare    (spare),
    .physical (physical)
  );

  lane_repair_rx receive (
    .repair   (repair),
    .physical (received),
    .logical  (recovered)
  );

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) begin
      $display("case %s passed: %s", name, detail);
    end else begin
      failures++;
      $display("case %s failed: %s", name, detail);
    end
  endtask

  // the logical bit on physical line p under repair k, -1 for an idle line, 16 for the spare's word
  function automatic int carried(input int k, input int p);
    if (k == 31) return p;
    if (p < k) return p;
    if (p == k) return -1;
    return p - 1;
  endfunction

  initial begin
    int settings [18];
    int tx_wrong;
    int rx_wrong;
    int idle_wrong;
    for (int k = 0; k < 17; k++) settings[k] = k;
    settings[17] = 31;
    tx_wrong = 0;
    rx_wrong = 0;
    idle_wrong = 0;
    spare = 16'hC3A5;
    for (int lane = 0; lane < 16; lane++) logical[16*lane +: 16] = {4'(lane), 12'h9B0 + 12'(lane)};

    foreach (settings[i]) begin
      int k;
      k = settings[i];
      repair = 5'(k);
      #1;
      for (int p = 0; p < 17; p++) begin
        logic [15:0] expected;
        int source;
        source = carried(k, p);
        expected = (source < 0) ? 16'd0 : (source == 16) ? spare : logical[16*source +: 16];
        if (physical[16*p +: 16] !== expected) begin
          tx_wrong++;
          $display("repair %0d: TX line %0d carries %h, expected %h", k, p, physical[16*p +: 16], expected);
        end
        if (source < 0 && physical[16*p +: 16] !== 16'd0) idle_wrong++;
      end

      // the repaired line, or the idle spare, carries a word that must never be read
      received = physical;
      if (k == 31) received[271:256] = 16'hDEAD;
      else received[16*k +: 16] = 16'hDEAD;
      #1;
      for (int lane = 0; lane < 16; lane++) begin
        if (recovered[16*lane +: 16] !== logical[16*lane +: 16]) begin
          rx_wrong++;
          $display("repair %0d: RX logical bit %0d reads %h, expected %h", k, lane,
                   recovered[16*lane +: 16], logical[16*lane +: 16]);
        end
      end
    end

    report("lane_repair_tx_every_setting", tx_wrong == 0,
           $sformatf("%0d physical lines wrong over repairs 0 to 16 and none", tx_wrong));
    report("lane_repair_tx_repaired_line_idle", idle_wrong == 0,
           $sformatf("%0d repaired lines not idle", idle_wrong));
    report("lane_repair_round_trip", rx_wrong == 0,
           $sformatf("%0d logical bits wrong after both muxes, repaired line garbled", rx_wrong));
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
