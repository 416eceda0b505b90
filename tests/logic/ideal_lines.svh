// ideal lines between the two dies: each of the seventeen physical bits
// delayed by a common offset (the RX divider's start phase against the TX
// framing) plus its own skew, both in UI, at most 100 together; the
// including module declares word_clock, serializer_word, deserializer_word,
// tx_logic_clock, tx_traffic, rx_logic_clock and rx_traffic. An open line
// receives no edge, and source[p] is the TX line that reaches RX line p.

int           offset = 0;
int           skew [17];
int           source [17];
logic [16:0]  replaced = '0;
logic [16:0]  open_line = '0;
logic [16:0]  flip_next = '0;
logic [127:0] history [17];
int           repair_in_use = 31;

initial begin
  for (int lane = 0; lane < 17; lane++) begin
    skew[lane] = 0;
    source[lane] = lane;
    history[lane] = '0;
  end
end

always @(negedge word_clock) begin
  for (int lane = 0; lane < 17; lane++) begin
    logic [7:0] sent;
    sent = serializer_word[8*lane +: 8];
    if (replaced[lane]) sent = 8'hA5;
    if (open_line[lane]) sent = 8'h00;
    if (flip_next[lane]) sent[3] = ~sent[3];
    history[lane] = {sent, history[lane][127:8]};
  end
  flip_next = '0;
end

always @(posedge word_clock) begin
  for (int lane = 0; lane < 17; lane++) begin
    deserializer_word[8*lane +: 8] <= #0.3 history[source[lane]][120 - offset - skew[lane] +: 8];
  end
end

// the physical line of a logical bit under the repair in use
function automatic int physical_of(input int lane);
  return (repair_in_use <= lane) ? lane + 1 : lane;
endfunction

// traffic: bit l of the lane number in the top four bits, a count below
logic [11:0] traffic_count = '0;

always @(posedge tx_logic_clock) begin
  traffic_count <= traffic_count + 12'd1;
  for (int lane = 0; lane < 16; lane++) begin
    tx_traffic[16*lane +: 16] <= #0.5 {4'(lane), traffic_count + 12'd1};
  end
end

// every live bit carries the same traffic word, in bit order
task automatic check_traffic(input logic [15:0] live, output int bad_words);
  logic [11:0] first;
  bad_words = 0;
  repeat (4) @(posedge rx_logic_clock);
  for (int k = 0; k < 24; k++) begin
    @(posedge rx_logic_clock);
    #1;
    first = 'x;
    for (int lane = 0; lane < 16; lane++) begin
      if (live[lane]) begin
        if (first === 'x) first = rx_traffic[16*lane +: 12];
        if (rx_traffic[16*lane +: 16] !== {4'(lane), first}) begin
          bad_words++;
        end
      end
    end
  end
endtask

// every live bit's slip less its delay is one value, so all take the same word
task automatic slips_aligned(input logic [15:0] live, output bit aligned, output string slips);
  logic [31:0] value;
  int difference;
  aligned = 1'b1;
  difference = -1000;
  slips = "";
  for (int lane = 0; lane < 16; lane++) begin
    apb_read(1'b1, 12'h080 + 12'(4 * lane), value);
    slips = {slips, $sformatf(" %0d", value)};
    if (live[lane]) begin
      if (difference == -1000) difference = int'(value) - skew[physical_of(lane)];
      if (int'(value) - skew[physical_of(lane)] != difference) aligned = 1'b0;
    end
  end
endtask
