`default_nettype none

module rx_registers (
  input  wire logic         pclk,
  input  wire logic         presetn,
  input  wire logic         psel,
  input  wire logic         penable,
  input  wire logic         pwrite,
  input  wire logic [11:0]  paddr,
  // the widest writable field is 20 bits
  /* verilator lint_off UNUSEDSIGNAL */
  input  wire logic [31:0]  pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic      [31:0]  prdata,
  output logic              pready,
  output logic              pslverr,

  input  wire logic         logic_clock,
  input  wire logic         logic_reset_n,

  // commands, logic clock
  output logic              command_strobe,
  output logic      [3:0]   command,
  output logic              command_continue,
  output logic      [16:0]  command_live,
  output logic      [9:0]   command_window,
  output logic      [15:0]  command_sweep_timeout,
  output logic      [15:0]  command_slip_timeout,
  output logic      [5:0]   command_code,
  output logic      [4:0]   command_repair,
  output logic      [5:0]   command_span,
  output logic      [15:0]  command_recentre_timeout,

  // status, logic clock
  input  wire logic         busy,
  input  wire logic         sweep_done,
  input  wire logic         done,
  input  wire logic         failure,
  input  wire logic         timeout,
  input  wire logic         estimated,
  input  wire logic         spread,
  input  wire logic         skew,
  input  wire logic         errors,
  input  wire logic         centred,
  input  wire logic         was_reset,
  input  wire logic [4:0]   repair,
  input  wire logic [5:0]   target,
  input  wire logic [5:0]   delay_code,
  input  wire logic [16:0]  dead,
  input  wire logic         progress,

  // held in the logic clock domain, read only once the status says they are still
  input  wire logic [319:0] record,
  input  wire logic [63:0]  pass_map,
  input  wire logic [95:0]  slips,
  input  wire logic [15:0]  skewed,
  input  wire logic [11:0]  walls,
  input  wire logic [16:0]  training_clocks,
  input  wire logic [271:0] error_counts
);

  localparam logic [6:0]  ADDRESS_ID               = 7'h00;
  localparam logic [6:0]  ADDRESS_CONTROL          = 7'h01;
  localparam logic [6:0]  ADDRESS_STATUS           = 7'h02;
  localparam logic [6:0]  ADDRESS_LIVE             = 7'h03;
  localparam logic [6:0]  ADDRESS_WINDOW           = 7'h04;
  localparam logic [6:0]  ADDRESS_SWEEP_TIMEOUT    = 7'h05;
  localparam logic [6:0]  ADDRESS_SLIP_TIMEOUT     = 7'h06;
  localparam logic [6:0]  ADDRESS_WATCHDOG_LIMIT   = 7'h07;
  localparam logic [6:0]  ADDRESS_MANUAL_CODE      = 7'h08;
  localparam logic [6:0]  ADDRESS_CODE             = 7'h09;
  localparam logic [6:0]  ADDRESS_DEAD             = 7'h0A;
  localparam logic [6:0]  ADDRESS_PASS_MAP_LOW     = 7'h0B;
  localparam logic [6:0]  ADDRESS_PASS_MAP_HIGH    = 7'h0C;
  localparam logic [6:0]  ADDRESS_TRAINING_CLOCKS  = 7'h0D;
  localparam logic [6:0]  ADDRESS_SKEW             = 7'h0E;
  localparam logic [6:0]  ADDRESS_REPAIR           = 7'h0F;
  localparam logic [6:0]  ADDRESS_RECENTRE_SPAN    = 7'h10;
  localparam logic [6:0]  ADDRESS_RECENTRE_TIMEOUT = 7'h11;
  localparam logic [6:0]  ADDRESS_RECENTRE_WALLS   = 7'h12;

  localparam logic [31:0] ID_VALUE                 = 32'h504C_5258;
  localparam logic [4:0]  REPAIR_NONE              = 5'd31;
  localparam logic [4:0]  REPAIR_KEEP              = 5'd30;
  localparam int          COMMAND_WIDTH            = 97;
  localparam int          STATUS_WIDTH             = 46;

  // apb side
  logic [16:0] live;
  logic [9:0]  window;
  logic [15:0] sweep_timeout;
  logic [15:0] slip_timeout;
  logic [19:0] watchdog_limit;
  logic [5:0]  manual_code;
  logic [4:0]  repair_field;
  logic [5:0]  recentre_span;
  logic [15:0] recentre_timeout;
  logic [3:0]  command_register;
  logic        continue_register;
  logic        watchdog;
  logic [19:0] watchdog_count;
  logic        last_heartbeat;

  logic        access;
  logic        write;
  logic [6:0]  word_address;
  logic        aligned;
  logic        command_busy;
  logic        pending;
  logic        command_valid;
  logic        write_command;
  logic        write_field;
  logic        field_address;
  logic        field_valid;
  logic [9:0]  window_written;
  logic [1:0]  bundles_since_idle;
  logic        status_strobe;

  logic [STATUS_WIDTH-1:0] status;
  logic        status_heartbeat;
  logic        status_busy;
  logic        status_sweep_done;
  logic        status_done;
  logic        status_failure;
  logic        status_timeout;
  logic        status_estimated;
  logic        status_spread;
  logic        status_skew;
  logic        status_errors;
  logic        status_centred;
  logic        status_reset;
  logic [4:0]  status_repair;
  logic [5:0]  status_target;
  logic [5:0]  status_delay_code;
  logic [16:0] status_dead;

  assign {status_heartbeat, status_busy, status_sweep_done, status_done, status_failure,
          status_timeout, status_estimated, status_spread, status_skew, status_errors,
          status_centred, status_reset, status_repair, status_target, status_delay_code,
          status_dead} = status;

  assign access        = psel && penable;
  assign write         = access && pwrite;
  assign word_address  = paddr[8:2];
  assign aligned       = paddr[1:0] == 2'b00 && paddr[11:9] == 3'h0;
  assign pending       = command_busy || bundles_since_idle != 2'd2;
  assign command_valid = pwdata[3:0] != 4'd0 && pwdata[3:0] <= 4'd8;
  assign write_command = write && aligned && word_address == ADDRESS_CONTROL
                         && command_valid && !pending;
  assign field_address = word_address == ADDRESS_LIVE || word_address == ADDRESS_WINDOW
                         || word_address == ADDRESS_SWEEP_TIMEOUT
                         || word_address == ADDRESS_SLIP_TIMEOUT
                         || word_address == ADDRESS_MANUAL_CODE
                         || word_address == ADDRESS_REPAIR
                         || word_address == ADDRESS_RECENTRE_SPAN
                         || word_address == ADDRESS_RECENTRE_TIMEOUT;
  // a repair is 0 to 16, 31 for none, or 30 to keep the one in use
  assign field_valid   = word_address != ADDRESS_REPAIR || pwdata[4:0] <= 5'd16
                         || pwdata[4:0] >= REPAIR_KEEP;
  assign write_field   = write && aligned && field_address && field_valid && !pending;
  assign pready        = 1'b1;

  // count window of 1 to 512 word clocks
  logic [15:0] written_low;

  assign written_low    = pwdata[15:0];
  assign window_written = (written_low == 16'd0)   ? 10'd1
                        : (written_low > 16'd512)  ? 10'd512
                        : written_low[9:0];

  // the command fields are the command crossing's hold, so they are written
  // only while no command is pending
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      live              <= 17'h1FFFF;
      window            <= 10'd256;
      sweep_timeout     <= 16'd40000;
      slip_timeout      <= 16'd512;
      manual_code       <= '0;
      repair_field      <= REPAIR_KEEP;
      recentre_span     <= 6'd24;
      recentre_timeout  <= 16'd8000;
      command_register  <= '0;
      continue_register <= 1'b0;
    end else if (write_field) begin
      case (word_address)
        ADDRESS_LIVE:             live             <= pwdata[16:0];
        ADDRESS_WINDOW:           window           <= window_written;
        ADDRESS_SWEEP_TIMEOUT:    sweep_timeout    <= pwdata[15:0];
        ADDRESS_SLIP_TIMEOUT:     slip_timeout     <= pwdata[15:0];
        ADDRESS_REPAIR:           repair_field     <= pwdata[4:0];
        ADDRESS_RECENTRE_SPAN:    recentre_span    <= pwdata[5:0];
        ADDRESS_RECENTRE_TIMEOUT: recentre_timeout <= pwdata[15:0];
        default:                  manual_code      <= pwdata[5:0];
      endcase
    end else if (write_command) begin
      command_register  <= pwdata[3:0];
      continue_register <= pwdata[4];
    end
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      watchdog_limit <= 20'd4096;
    end else if (write && aligned && word_address == ADDRESS_WATCHDOG_LIMIT) begin
      watchdog_limit <= pwdata[19:0];
    end
  end

  // a command stays pending until its crossing is idle and two status
  // bundles have arrived since; the core sends a bundle only once the one
  // before was taken, so the second was sent after the command's take
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      bundles_since_idle <= '0;
    end else if (write_command || command_busy) begin
      bundles_since_idle <= '0;
    end else if (status_strobe && bundles_since_idle != 2'd2) begin
      bundles_since_idle <= bundles_since_idle + 2'd1;
    end
  end

  // watchdog: a running command whose heartbeat stops for watchdog_limit APB clocks
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      watchdog       <= 1'b0;
      watchdog_count <= '0;
      last_heartbeat <= 1'b0;
    end else if (write_command) begin
      watchdog       <= 1'b0;
      watchdog_count <= '0;
    end else if (status_heartbeat != last_heartbeat) begin
      last_heartbeat <= status_heartbeat;
      watchdog_count <= '0;
    end else if (!(pending || status_busy)) begin
      watchdog_count <= '0;
    end else if (!watchdog) begin
      watchdog_count <= watchdog_count + 20'd1;
      if (watchdog_count + 20'd1 >= watchdog_limit) begin
        watchdog <= 1'b1;
      end
    end
  end

  // read; the regions above the registers hold the slips, the error counts and
  // the sweep's record, six codes a word
  logic [4:0]  index;
  logic [1:0]  region;

  assign index  = paddr[6:2];
  assign region = paddr[8:7];

  logic [5:0]  selected_slip;
  logic [15:0] selected_errors;
  logic [29:0] selected_record;
  logic        index_mapped;

  always_comb begin
    selected_slip = '0;
    for (int lane = 0; lane < 16; lane++) begin
      if (index == 5'(lane)) begin
        selected_slip = slips[6*lane +: 6];
      end
    end
  end

  always_comb begin
    selected_errors = '0;
    for (int lane = 0; lane < 17; lane++) begin
      if (index == 5'(lane)) begin
        selected_errors = error_counts[16*lane +: 16];
      end
    end
  end

  // the last word holds codes 60 to 63
  logic [329:0] record_words;

  assign record_words = {10'd0, record};

  always_comb begin
    selected_record = '0;
    for (int entry = 0; entry < 11; entry++) begin
      if (index == 5'(entry)) begin
        selected_record = record_words[30*entry +: 30];
      end
    end
  end

  always_comb begin
    case (region)
      2'b01:   index_mapped = index < 5'd16;
      2'b10:   index_mapped = index < 5'd17;
      default: index_mapped = index < 5'd11;
    endcase
  end

  logic [31:0] read_value;
  logic        read_only;
  logic        mapped;

  always_comb begin
    read_value = '0;
    read_only  = 1'b1;
    mapped     = aligned;
    if (region == 2'b01) begin
      read_value = {26'd0, selected_slip};
      mapped     = aligned && index_mapped;
    end else if (region == 2'b10) begin
      read_value = {16'd0, selected_errors};
      mapped     = aligned && index_mapped;
    end else if (region == 2'b11) begin
      read_value = {2'd0, selected_record};
      mapped     = aligned && index_mapped;
    end else begin
      case (word_address)
        ADDRESS_ID:              read_value = ID_VALUE;
        ADDRESS_CONTROL:         read_only  = 1'b0;
        ADDRESS_STATUS:          read_value = {19'd0, status_centred, status_errors, status_reset,
                                               status_skew, status_spread, status_estimated, watchdog,
                                               status_timeout, status_failure, status_done,
                                               status_sweep_done, status_busy, pending};
        ADDRESS_LIVE: begin
          read_value = {15'd0, live};
          read_only  = 1'b0;
        end
        ADDRESS_WINDOW: begin
          read_value = {22'd0, window};
          read_only  = 1'b0;
        end
        ADDRESS_SWEEP_TIMEOUT: begin
          read_value = {16'd0, sweep_timeout};
          read_only  = 1'b0;
        end
        ADDRESS_SLIP_TIMEOUT: begin
          read_value = {16'd0, slip_timeout};
          read_only  = 1'b0;
        end
        ADDRESS_WATCHDOG_LIMIT: begin
          read_value = {12'd0, watchdog_limit};
          read_only  = 1'b0;
        end
        ADDRESS_MANUAL_CODE: begin
          read_value = {26'd0, manual_code};
          read_only  = 1'b0;
        end
        // the repair in use, from the core
        ADDRESS_REPAIR: begin
          read_value = {27'd0, status_repair};
          read_only  = 1'b0;
        end
        ADDRESS_RECENTRE_SPAN: begin
          read_value = {26'd0, recentre_span};
          read_only  = 1'b0;
        end
        ADDRESS_RECENTRE_TIMEOUT: begin
          read_value = {16'd0, recentre_timeout};
          read_only  = 1'b0;
        end
        ADDRESS_CODE:            read_value = {18'd0, status_delay_code, 2'd0, status_target};
        ADDRESS_DEAD:            read_value = {15'd0, status_dead};
        ADDRESS_PASS_MAP_LOW:    read_value = pass_map[31:0];
        ADDRESS_PASS_MAP_HIGH:   read_value = pass_map[63:32];
        ADDRESS_TRAINING_CLOCKS: read_value = {15'd0, training_clocks};
        ADDRESS_SKEW:            read_value = {16'd0, skewed};
        ADDRESS_RECENTRE_WALLS:  read_value = {18'd0, walls[11:6], 2'd0, walls[5:0]};
        default:                 mapped     = 1'b0;
      endcase
    end
  end

  always_comb begin
    prdata  = '0;
    pslverr = 1'b0;
    if (access) begin
      if (!mapped) begin
        pslverr = 1'b1;
      end else if (pwrite) begin
        pslverr = read_only
                  || (word_address == ADDRESS_CONTROL && !write_command)
                  || (field_address && !write_field);
      end else begin
        prdata = read_value;
      end
    end
  end

  // command crossing
  bundle_crossing #(
    .WIDTH         (COMMAND_WIDTH),
    .ARM_CLOCKS    (4),
    .EXTERNAL_HOLD (1'b1)
  ) command_crossing (
    .source_clock        (pclk),
    .source_reset_n      (presetn),
    .source_data         ({continue_register, command_register, live, window, sweep_timeout,
                           slip_timeout, manual_code, repair_field, recentre_span, recentre_timeout}),
    .source_load         (write_command),
    .source_busy         (command_busy),
    .destination_clock   (logic_clock),
    .destination_reset_n (logic_reset_n),
    .destination_data    ({command_continue, command, command_live, command_window,
                           command_sweep_timeout, command_slip_timeout, command_code,
                           command_repair, command_span, command_recentre_timeout}),
    .destination_strobe  (command_strobe)
  );

  // status crossing, sent again whenever the channel is free; progress
  // between two sends toggles the heartbeat once
  logic heartbeat;
  logic progress_pending;
  logic status_channel_busy;
  logic heartbeat_next;

  assign heartbeat_next = heartbeat ^ (progress_pending || progress);

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      heartbeat        <= 1'b0;
      progress_pending <= 1'b0;
    end else if (!status_channel_busy) begin
      heartbeat        <= heartbeat_next;
      progress_pending <= 1'b0;
    end else if (progress) begin
      progress_pending <= 1'b1;
    end
  end

  // the hold resets to the core's own reset state, which a one-sided reset
  // can deliver: idle, with RESET
  localparam logic [STATUS_WIDTH-1:0] STATUS_RESET =
    (STATUS_WIDTH'(1) << 34) | (STATUS_WIDTH'(REPAIR_NONE) << 29);

  bundle_crossing #(
    .WIDTH       (STATUS_WIDTH),
    .RESET_VALUE (STATUS_RESET)
  ) status_crossing (
    .source_clock        (logic_clock),
    .source_reset_n      (logic_reset_n),
    .source_data         ({heartbeat_next, busy, sweep_done, done, failure, timeout, estimated,
                           spread, skew, errors, centred, was_reset, repair, target, delay_code,
                           dead}),
    .source_load         (1'b1),
    .source_busy         (status_channel_busy),
    .destination_clock   (pclk),
    .destination_reset_n (presetn),
    .destination_data    (status),
    .destination_strobe  (status_strobe)
  );

endmodule

`default_nettype wire
