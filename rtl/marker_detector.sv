`default_nettype none

`include "alignment.svh"

// one detector for all sixteen bits, visiting them in a round of 17 slots.
// Slot 16 is idle. Because 17 is prime to the pattern's four clocks, each
// visit of a bit sees the pattern one clock later than the visit before.
module marker_detector (
  input  wire logic         clock,
  input  wire logic         reset_n,
  input  wire logic         search,
  input  wire logic [767:0] held,
  output logic      [15:0]  found,
  output logic      [95:0]  position
);

  localparam logic [4:0] LAST_SLOT = 5'd16;

  logic [4:0] slot;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      slot <= '0;
    end else begin
      slot <= (slot == LAST_SLOT) ? 5'd0 : slot + 5'd1;
    end
  end

  // window of the visited bit, registered before the match. The oldest word
  // is taken on the visit, since it leaves the slip's window a clock later,
  // and the three newer words are taken from the held words on the next clock.
  logic [15:0] oldest_selected;
  logic [46:0] newer_selected;
  logic [15:0] oldest_word;
  logic [15:0] first_word;
  logic [46:0] newer_words;
  logic [4:0]  slot_oldest;
  logic [4:0]  slot_window;

  always_comb begin
    oldest_selected = '0;
    newer_selected  = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (slot == 5'(lane)) begin
        oldest_selected = held[48*lane +: 16];
      end
      if (slot_oldest == 5'(lane)) begin
        newer_selected = held[48*lane +: 47];
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      oldest_word <= '0;
      first_word  <= '0;
      newer_words <= '0;
      slot_oldest <= LAST_SLOT;
      slot_window <= LAST_SLOT;
    end else begin
      oldest_word <= oldest_selected;
      first_word  <= oldest_word;
      newer_words <= newer_selected;
      slot_oldest <= slot;
      slot_window <= slot_oldest;
    end
  end

  // match, lowest start first
  logic [62:0] window;
  logic        match_now;
  logic [5:0]  start_now;
  logic        match;
  logic [5:0]  start;
  logic [4:0]  slot_match;

  assign window = {newer_words, first_word};

  always_comb begin
    match_now = 1'b0;
    start_now = '0;
    for (int place = 47; place >= 0; place--) begin
      if (window[place +: 16] == `ALIGNMENT_MARKER) begin
        match_now = 1'b1;
        start_now = 6'(place);
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      match      <= 1'b0;
      start      <= '0;
      slot_match <= LAST_SLOT;
    end else begin
      match      <= match_now;
      start      <= start_now;
      slot_match <= slot_window;
    end
  end

  // kept starts. A bit's start is kept as the start in the window of the
  // clock before: place within the word in position, word in word_kept, which
  // moves down one word a clock, modulo the 64 UI pattern. The match describes
  // the window of three clocks before, whose start the kept one predicts two
  // words above its own.
  logic [31:0] word_kept;
  logic [15:0] seen;
  logic [15:0] confirmed;
  logic [1:0]  visited_word;
  logic [3:0]  visited_place;
  logic        visited_seen;
  logic        agrees;
  logic        hidden;

  always_comb begin
    visited_word  = '0;
    visited_place = '0;
    visited_seen  = 1'b0;
    for (int lane = 0; lane < 16; lane++) begin
      if (slot_match == 5'(lane)) begin
        visited_word  = word_kept[2*lane +: 2];
        visited_place = position[6*lane +: 4];
        visited_seen  = seen[lane];
      end
    end
  end

  assign agrees = visited_seen && {visited_word + 2'd2, visited_place} == start;
  assign hidden = visited_seen && visited_word == 2'b01;

  logic [1:0]  start_word;
  logic [3:0]  start_place;
  logic [31:0] word_next;
  logic [63:0] place_next;
  logic [15:0] seen_next;
  logic [15:0] confirmed_next;

  assign start_word  = start[5:4] + 2'd1;
  assign start_place = start[3:0];

  always_comb begin
    for (int lane = 0; lane < 16; lane++) begin
      word_next[2*lane +: 2]  = word_kept[2*lane +: 2] - 2'd1;
      place_next[4*lane +: 4] = position[6*lane +: 4];
      seen_next[lane]         = seen[lane];
      confirmed_next[lane]    = confirmed[lane];
      if (!search) begin
        seen_next[lane]      = 1'b0;
        confirmed_next[lane] = 1'b0;
      end else if (slot_match == 5'(lane)) begin
        if (match) begin
          word_next[2*lane +: 2]  = start_word;
          place_next[4*lane +: 4] = start_place;
          seen_next[lane]         = 1'b1;
          confirmed_next[lane]    = agrees;
        end else if (!hidden) begin
          seen_next[lane]      = 1'b0;
          confirmed_next[lane] = 1'b0;
        end
      end
    end
  end

  // found and position come straight from flops, because the spread rule
  // behind them is the sequencer's longest path. A start of 48 to 63 is not
  // found and reads as 32 to 47, so no slip ever leaves the slip range.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      word_kept <= '0;
      seen      <= '0;
      confirmed <= '0;
      found     <= '0;
      position  <= '0;
    end else begin
      word_kept <= word_next;
      seen      <= seen_next;
      confirmed <= confirmed_next;
      for (int lane = 0; lane < 16; lane++) begin
        found[lane]           <= confirmed_next[lane] && word_next[2*lane +: 2] != 2'b11;
        position[6*lane +: 6] <= {word_next[2*lane + 1], word_next[2*lane] && !word_next[2*lane + 1],
                                  place_next[4*lane +: 4]};
      end
    end
  end

endmodule

`default_nettype wire
