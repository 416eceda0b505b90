`timescale 1ns / 1ps

module tx_pattern_test;

  logic         word_clock = 1'b0;
  logic         pclk = 1'b0;
  logic         reset_n = 1'b1;
  logic         presetn = 1'b1;
  logic [255:0] traffic = '0;
  logic         logic_clock;
  logic [135:0] serializer_word;
  logic         tx_psel = 0, tx_penable = 0, tx_pwrite = 0;
  logic [11:0]  tx_paddr = 0;
  logic [31:0]  tx_pwdata = 0;
  logic [31:0]  tx_prdata;
  logic         tx_pready, tx_pslverr;
  logic         rx_psel = 0, rx_penable = 0, rx_pwrite = 0;
  logic [11:0]  rx_paddr = 0;
  logic [31:0]  rx_pwdata = 0;
  logic [31:0]  rx_prdata = 0;
  logic         rx_pslverr = 0;

  int failures = 0;
  int cases = 0;
  bit counting = 0;

  always @(posedge logic_clock) begin
    if (counting) begin
      for (int lane = 0; lane < 16; lane++) begin
        traffic[16*lane +: 16] <= #0.5 traffic[16*lane +: 16] + step_of(lane);
      end
    end
  end

  // each logical bit counts in its own step, so a word names the bit that sent it
  function automatic logic [15:0] step_of(input int lane);
    return 16'h00F1 + 16'(2 * lane);
  endfunction

  always #2.0 word_clock = ~word_clock;
  always #5.0 pclk = ~pclk;

  tx_top tx (
    .word_clock      (word_clock),
    .reset_n         (reset_n),
    .logic_clock     (logic_clock),
    .traffic         (traffic),
    .serializer_word (serializer_word),
    .pclk            (pclk),
    .presetn         (presetn),
    .psel            (tx_psel),
    .penable         (tx_penable),
    .pwrite          (tx_pwrite),
    .paddr           (tx_paddr),
    .pwdata          (tx_pwdata),
    .prdata          (tx_prdata),
    .pready          (tx_pready),
    .pslverr         (tx_pslverr)
  );

  `include "apb_tasks.svh"
  `include "prbs_stream.svh"

  // the serializer takes each byte on the falling word clock
  localparam int BYTES = 96;
  logic [8*BYTES-1:0] stream [17];
  int captured = 0;
  bit capturing = 0;

  always @(negedge word_clock) begin
    if (capturing && captured < BYTES) begin
      for (int lane = 0; lane < 17; lane++) stream[lane][8*captured +: 8] = serializer_word[8*lane +: 8];
      captured++;
    end
  end

  task automatic capture();
    captured = 0;
    capturing = 1;
    wait (captured == BYTES);
    capturing = 0;
  endtask

  function automatic logic [6:0] seed_of(input int lane);
    logic [118:0] seeds;
    seeds = {7'h7E, 7'h2A, 7'h73, 7'h17, 7'h46, 7'h5E, 7'h5A, 7'h24, 7'h0E,
             7'h7D, 7'h6A, 7'h2C, 7'h72, 7'h28, 7'h0C, 7'h02, 7'h7F};
    return seeds[7*lane +: 7];
  endfunction

  // the first reference word of a lane's seed is found at a byte boundary,
  // and the 40 words that follow must match the reference
  function automatic bit prbs_matches(input int lane);
    logic [6:0] state;
    logic [22:0] step;
    logic [16*40-1:0] reference;
    state = seed_of(lane);
    for (int k = 0; k < 40; k++) begin
      step = prbs_step(state);
      state = step[22:16];
      reference[16*k +: 16] = step[15:0];
    end
    for (int start = 0; start + 16*40 <= 8*BYTES; start += 8) begin
      if (stream[lane][start +: 16*40] == reference) return 1'b1;
    end
    return 1'b0;
  endfunction

  // the PRBS7 steps from line b's bits to line a's, or -1 when a is no shift of b
  int base_shift [17];

  function automatic int shift_between(input int a, input int b);
    for (int shift = 0; shift < 127; shift++) begin
      if (stream[a][0 +: 600] == stream[b][shift +: 600]) return shift;
    end
    return -1;
  endfunction

  task automatic wait_pending();
    logic [31:0] status;
    status = 32'd1;
    for (int poll = 0; poll < 1000 && status[0]; poll++) apb_read(1'b0, 12'h008, status);
  endtask

  initial begin
    int bad;
    int refused;
    logic [31:0] data;
    logic error;
    logic [4:0] previous;
    previous = 5'd31;
    #5 reset_n = 1'b0;
    presetn = 1'b0;
    #40 presetn = 1'b1;
    reset_n = 1'b1;
    // from the release of reset, PRBS7 from each bit's own seed
    capture();
    bad = 0;
    for (int lane = 0; lane < 17; lane++) if (!prbs_matches(lane)) bad++;
    report("tx_prbs7_seeds", bad == 0, $sformatf("%0d bits differ from PRBS7 from their seeds", bad));

    // alignment: a marker and three fill words, bit 0 first, every bit in step
    tx_pattern(2'd2);
    capture();
    bad = 0;
    begin
      int start;
      start = -1;
      for (int s = 0; s + 16 <= 8*BYTES && start < 0; s += 8) begin
        if (stream[0][s +: 16] == 16'hFF35) start = s;
      end
      for (int lane = 0; lane < 16; lane++) begin
        if (start < 0 || stream[lane] != stream[0]) begin
          bad++;
        end else begin
          for (int s = start - 64; s + 64 <= 8*BYTES; s += 64) begin
            if (s >= 0 && stream[lane][s +: 64] != {16'h3324, 16'h3324, 16'h3324, 16'hFF35}) bad++;
          end
        end
      end
    end
    report("tx_alignment_pattern", bad == 0, $sformatf("%0d wrong periods or bits", bad));

    // traffic: a count that crosses byte boundaries, low byte of each word first
    counting = 1;
    tx_pattern(2'd0);
    capture();
    bad = 0;
    for (int lane = 0; lane < 16; lane++) begin
      int best;
      best = 1000;
      for (int phase = 0; phase < 16; phase += 8) begin
        int wrong;
        wrong = 0;
        for (int k = 1; 16*k + phase + 16 <= 8*BYTES; k++) begin
          if (stream[lane][16*k + phase +: 16] != stream[lane][16*(k - 1) + phase +: 16] + step_of(lane))
            wrong++;
        end
        if (wrong < best) best = wrong;
      end
      bad += best;
    end
    report("tx_traffic_order", bad == 0, $sformatf("%0d words out of order", bad));

    // the idle spare sends no edges in traffic
    report("tx_spare_idle_in_traffic", stream[16] == '0,
           $sformatf("%0d ones on the spare", $countones(stream[16])));

    // repairs 0 to 16 and none on PRBS7: each physical line carries its logical bit's seed,
    // the repaired line is idle, and a write in traffic is refused
    tx_pattern(2'd1);
    capture();
    for (int lane = 0; lane < 17; lane++) base_shift[lane] = shift_between(lane, 0);
    tx_pattern(2'd0);
    bad = 0;
    refused = 0;
    for (int k = 0; k <= 17; k++) begin
      int repair;
      repair = (k == 17) ? 31 : k;
      apb_access(1'b0, 1'b1, 12'h00C, 32'(repair), data, error);
      if (!error) refused++;
      apb_read(1'b0, 12'h00C, data);
      if (data[4:0] != previous) refused++;
      tx_pattern(2'd1);
      apb_write(1'b0, 12'h00C, 32'(repair));
      wait_pending();
      apb_read(1'b0, 12'h00C, data);
      if (data[4:0] != 5'(repair)) refused++;
      capture();
      for (int p = 0; p < 17; p++) begin
        if (p == repair) begin
          if (stream[p] != '0) bad++;
        end else if (shift_between(p, (repair == 0) ? 1 : 0) != base_shift[(repair == 31 || p < repair) ? p : p - 1]
                     || base_shift[(repair == 31 || p < repair) ? p : p - 1] < 0) begin
          bad++;
          $display("repair %0d: line %0d does not carry its bit's PRBS7", repair, p);
        end
      end

      // traffic under the repair: each line counts in its logical bit's step
      tx_pattern(2'd0);
      capture();
      for (int p = 0; p < 17; p++) begin
        int source;
        source = (repair == 31) ? (p == 16 ? -1 : p) : (p < repair) ? p : (p == repair) ? -1 : p - 1;
        if (source < 0) begin
          if (stream[p] != '0) begin
            bad++;
            $display("repair %0d: idle line %0d has edges in traffic", repair, p);
          end
        end else begin
          int best;
          best = 1000;
          for (int phase = 0; phase < 16; phase += 8) begin
            int wrong;
            wrong = 0;
            for (int w = 1; 16 * w + phase + 16 <= 8 * BYTES; w++) begin
              if (stream[p][16*w + phase +: 16] != stream[p][16*(w - 1) + phase +: 16] + step_of(source))
                wrong++;
            end
            if (wrong < best) best = wrong;
          end
          if (best != 0) begin
            bad++;
            $display("repair %0d: line %0d does not carry logical bit %0d", repair, p, source);
          end
        end
      end
      previous = 5'(repair);
    end
    report("tx_repair_lines", bad == 0, $sformatf("%0d lines wrong over 18 repairs", bad));
    report("tx_repair_refused_in_traffic", refused == 0,
           $sformatf("%0d repair writes taken in traffic or not taken on PRBS7", refused));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (ok) begin
      $display("case %s passed: %s", name, detail);
    end else begin
      failures++;
      $display("case %s failed: %s", name, detail);
    end
  endtask

endmodule
