`default_nettype none

module rx_top (
  input  wire logic         word_clock,
  input  wire logic         reset_n,
  input  wire logic [135:0] deserializer_word,
  output logic      [5:0]   delay_code,
  output logic              logic_clock,
  output logic      [255:0] traffic,
  input  wire logic         pclk,
  input  wire logic         presetn,
  input  wire logic         psel,
  input  wire logic         penable,
  input  wire logic         pwrite,
  input  wire logic [11:0]  paddr,
  input  wire logic [31:0]  pwdata,
  output logic      [31:0]  prdata,
  output logic              pready,
  output logic              pslverr
);

  logic word_reset_n;
  logic logic_reset_n;

  // resets: asynchronous assert, synchronised release
  synchroniser word_reset_synchroniser (
    .clock   (word_clock),
    .reset_n (reset_n),
    .d       (1'b1),
    .q       (word_reset_n)
  );

  // the gearboxes read their own copy of the divider's state, so the logic
  // clock drives clock pins only
  logic divided;
  logic phase;

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      divided <= 1'b0;
      phase   <= 1'b0;
    end else begin
      divided <= ~divided;
      phase   <= ~phase;
    end
  end

  clock_root logic_clock_root (
    .clock_in  (divided),
    .clock_out (logic_clock)
  );

  synchroniser logic_reset_synchroniser (
    .clock   (logic_clock),
    .reset_n (reset_n),
    .d       (1'b1),
    .q       (logic_reset_n)
  );

  // physical bits, then the shift repair onto the sixteen logical bits
  logic [271:0] physical;
  logic [255:0] word;
  logic [4:0]   repair;
  logic [767:0] held;
  logic [95:0]  slips;
  logic [16:0]  lane_error;
  logic [111:0] checker_states;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]   spare_history;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [271:0] error_counts;
  logic         hold_errors;
  logic         clear_errors;

  for (genvar lane = 0; lane < 17; lane++) begin : gearboxes
    gearbox_rx gearbox (
      .word_clock  (word_clock),
      .reset_n     (word_reset_n),
      .phase       (phase),
      .byte_in     (deserializer_word[8*lane +: 8]),
      .word        (physical[16*lane +: 16])
    );

    error_counter counter (
      .clock          (logic_clock),
      .reset_n        (logic_reset_n),
      .error          (lane_error[lane]),
      .clear          (clear_errors),
      .hold           (hold_errors),
      .count_snapshot (error_counts[16*lane +: 16])
    );
  end

  lane_repair_rx shift (
    .repair   (repair),
    .physical (physical),
    .logical  (word)
  );

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    bit_slip selector (
      .clock   (logic_clock),
      .reset_n (logic_reset_n),
      .word    (word[16*lane +: 16]),
      .slip    (slips[6*lane +: 6]),
      .held    (held[48*lane +: 48]),
      .slipped (traffic[16*lane +: 16])
    );

    prbs_checker prbs_check (
      .clock   (logic_clock),
      .reset_n (logic_reset_n),
      .word    (traffic[16*lane +: 16]),
      .error   (lane_error[lane]),
      .history (checker_states[7*lane +: 7])
    );
  end

  // the spare's own line is checked without a slip, for the sweep over seventeen bits
  prbs_checker spare_check (
    .clock   (logic_clock),
    .reset_n (logic_reset_n),
    .word    (physical[271:256]),
    .error   (lane_error[16]),
    .history (spare_history)
  );

  // marker search
  logic        marker_search;
  logic [15:0] marker_found;
  logic [95:0] marker_position;

  marker_detector detector (
    .clock    (logic_clock),
    .reset_n  (logic_reset_n),
    .search   (marker_search),
    .held     (held),
    .found    (marker_found),
    .position (marker_position)
  );

  // training
  logic        command_strobe;
  logic [3:0]  command;
  logic        command_continue;
  logic [16:0] command_live;
  logic [9:0]  command_window;
  logic [15:0] command_sweep_timeout;
  logic [15:0] command_slip_timeout;
  logic [5:0]  command_code;
  logic [4:0]  command_repair;
  logic [5:0]  command_span;
  logic [15:0] command_recentre_timeout;
  logic [5:0]  target;
  logic [319:0] record;
  logic [63:0] pass_map;
  logic [16:0] dead;
  logic [15:0] skewed;
  logic [11:0] walls;
  logic        busy;
  logic        sweep_done;
  logic        done;
  logic        failure;
  logic        timeout;
  logic        estimated;
  logic        spread;
  logic        skew;
  logic        errors;
  logic        centred;
  logic        was_reset;
  logic        progress;
  logic [16:0] training_clocks;

  training_sequencer sequencer (
    .clock                 (logic_clock),
    .reset_n               (logic_reset_n),
    .command_strobe        (command_strobe),
    .command               (command),
    .command_continue      (command_continue),
    .command_live          (command_live),
    .command_window        (command_window),
    .command_sweep_timeout (command_sweep_timeout),
    .command_slip_timeout  (command_slip_timeout),
    .command_code          (command_code),
    .command_repair        (command_repair),
    .command_span          (command_span),
    .command_recentre_timeout (command_recentre_timeout),
    .lane_error            (lane_error),
    .marker_found          (marker_found),
    .marker_position       (marker_position),
    .checker_states        (checker_states),
    .delay_code            (delay_code),
    .target                (target),
    .slips                 (slips),
    .repair                (repair),
    .record                (record),
    .pass_map              (pass_map),
    .dead                  (dead),
    .skewed                (skewed),
    .walls                 (walls),
    .busy                  (busy),
    .sweep_done            (sweep_done),
    .done                  (done),
    .failure               (failure),
    .timeout               (timeout),
    .estimated             (estimated),
    .spread                (spread),
    .skew                  (skew),
    .errors                (errors),
    .centred               (centred),
    .was_reset             (was_reset),
    .progress              (progress),
    .marker_search         (marker_search),
    .hold_errors           (hold_errors),
    .clear_errors          (clear_errors),
    .training_clocks       (training_clocks)
  );

  rx_registers registers (
    .pclk                  (pclk),
    .presetn               (presetn),
    .psel                  (psel),
    .penable               (penable),
    .pwrite                (pwrite),
    .paddr                 (paddr),
    .pwdata                (pwdata),
    .prdata                (prdata),
    .pready                (pready),
    .pslverr               (pslverr),
    .logic_clock           (logic_clock),
    .logic_reset_n         (logic_reset_n),
    .command_strobe        (command_strobe),
    .command               (command),
    .command_continue      (command_continue),
    .command_live          (command_live),
    .command_window        (command_window),
    .command_sweep_timeout (command_sweep_timeout),
    .command_slip_timeout  (command_slip_timeout),
    .command_code          (command_code),
    .command_repair        (command_repair),
    .command_span          (command_span),
    .command_recentre_timeout (command_recentre_timeout),
    .busy                  (busy),
    .sweep_done            (sweep_done),
    .done                  (done),
    .failure               (failure),
    .timeout               (timeout),
    .estimated             (estimated),
    .spread                (spread),
    .skew                  (skew),
    .errors                (errors),
    .centred               (centred),
    .was_reset             (was_reset),
    .repair                (repair),
    .target                (target),
    .delay_code            (delay_code),
    .dead                  (dead),
    .progress              (progress),
    .record                (record),
    .pass_map              (pass_map),
    .slips                 (slips),
    .skewed                (skewed),
    .walls                 (walls),
    .training_clocks       (training_clocks),
    .error_counts          (error_counts)
  );

endmodule

`default_nettype wire
