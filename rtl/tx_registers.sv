`default_nettype none

module tx_registers (
  input  wire logic        pclk,
  input  wire logic        presetn,
  input  wire logic        psel,
  input  wire logic        penable,
  input  wire logic        pwrite,
  input  wire logic [11:0] paddr,
  // only the low five bits of a write are used
  /* verilator lint_off UNUSEDSIGNAL */
  input  wire logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic      [31:0] prdata,
  output logic             pready,
  output logic             pslverr,

  input  wire logic        logic_clock,
  input  wire logic        logic_reset_n,
  output logic      [1:0]  pattern,
  output logic      [4:0]  repair
);

  localparam logic [11:0] ADDRESS_ID      = 12'h000;
  localparam logic [11:0] ADDRESS_PATTERN = 12'h004;
  localparam logic [11:0] ADDRESS_STATUS  = 12'h008;
  localparam logic [11:0] ADDRESS_REPAIR  = 12'h00C;

  localparam logic [31:0] ID_VALUE        = 32'h504C_5458;
  localparam logic [1:0]  PATTERN_PRBS7   = 2'd1;
  localparam logic [1:0]  PATTERN_TRAFFIC = 2'd0;
  localparam logic [1:0]  PATTERN_NONE    = 2'd3;
  localparam logic [4:0]  REPAIR_NONE     = 5'd31;
  localparam logic [4:0]  REPAIR_KEEP     = 5'd30;

  // apb side
  logic       access;
  logic       pattern_busy;
  logic       pending;
  logic       write_pattern;
  logic       write_repair;
  logic       repair_valid;
  logic       resend;
  logic [1:0] written;
  logic [4:0] written_repair;
  logic       written_known;
  logic [7:0] request;
  logic [1:0] returns_since_idle;
  logic       return_strobe;
  logic [1:0] pattern_in_use;
  logic [4:0] repair_in_use;
  logic       core_was_reset;

  assign access        = psel && penable;
  assign pending       = pattern_busy || returns_since_idle != 2'd2 || pattern_in_use != written
                         || repair_in_use != written_repair;
  assign write_pattern = access && pwrite && paddr == ADDRESS_PATTERN
                         && pwdata[1:0] != PATTERN_NONE && !pending;
  // a repair is taken only out of traffic, so a write in traffic is refused
  assign repair_valid  = pwdata[4:0] <= 5'd16 || pwdata[4:0] == REPAIR_NONE;
  assign write_repair  = access && pwrite && paddr == ADDRESS_REPAIR && repair_valid && !pending
                         && pattern_in_use != PATTERN_TRAFFIC;
  assign pready        = 1'b1;

  // after a core reset the core sends PRBS7 with no repair and says so, and
  // the repair and pattern written last are sent again, without clearing the
  // reset flag; the core takes the repair first, while still out of traffic
  assign resend = !pattern_busy && returns_since_idle == 2'd2 && written_known && core_was_reset
                  && (pattern_in_use != written || repair_in_use != written_repair);

  // after an apb reset the written pattern and repair are taken from the
  // returns, up to the second one after the crossing is idle, which was sent
  // after any take
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      written            <= PATTERN_PRBS7;
      written_repair     <= REPAIR_NONE;
      written_known      <= 1'b0;
      request            <= {1'b0, REPAIR_KEEP, PATTERN_NONE};
      returns_since_idle <= '0;
    end else if (write_pattern) begin
      written            <= pwdata[1:0];
      request            <= {pwdata[2], REPAIR_KEEP, pwdata[1:0]};
      returns_since_idle <= '0;
    end else if (write_repair) begin
      written_repair     <= pwdata[4:0];
      request            <= {1'b0, pwdata[4:0], PATTERN_NONE};
      returns_since_idle <= '0;
    end else if (resend) begin
      request            <= {1'b0, written_repair, written};
      returns_since_idle <= '0;
    end else if (pattern_busy) begin
      returns_since_idle <= '0;
    end else if (return_strobe && returns_since_idle != 2'd2) begin
      returns_since_idle <= returns_since_idle + 2'd1;
      if (!written_known) begin
        written        <= pattern_in_use;
        written_repair <= repair_in_use;
        written_known  <= returns_since_idle == 2'd1;
      end
    end
  end

  always_comb begin
    prdata  = '0;
    pslverr = 1'b0;
    if (access) begin
      case (paddr)
        ADDRESS_ID: begin
          prdata  = ID_VALUE;
          pslverr = pwrite;
        end
        ADDRESS_PATTERN: begin
          prdata  = {30'd0, pattern_in_use};
          pslverr = pwrite && !write_pattern;
        end
        ADDRESS_STATUS: begin
          prdata  = {30'd0, core_was_reset, pending};
          pslverr = pwrite;
        end
        ADDRESS_REPAIR: begin
          prdata  = {27'd0, repair_in_use};
          pslverr = pwrite && !write_repair;
        end
        default: pslverr = 1'b1;
      endcase
      if (pwrite) begin
        prdata = '0;
      end
    end
  end

  // pattern and repair crossing; its hold resets to the codes that the core ignores
  logic [7:0] taken;
  logic       taken_strobe;

  bundle_crossing #(
    .WIDTH         (8),
    .ARM_CLOCKS    (4),
    .EXTERNAL_HOLD (1'b1)
  ) pattern_crossing (
    .source_clock        (pclk),
    .source_reset_n      (presetn),
    .source_data         (request),
    .source_load         (write_pattern || write_repair || resend),
    .source_busy         (pattern_busy),
    .destination_clock   (logic_clock),
    .destination_reset_n (logic_reset_n),
    .destination_data    (taken),
    .destination_strobe  (taken_strobe)
  );

  // core side
  logic was_reset;

  // the repair in use lives here, reset only with the core, and changes only
  // out of traffic
  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      pattern   <= PATTERN_PRBS7;
      repair    <= REPAIR_NONE;
      was_reset <= 1'b1;
    end else if (taken_strobe) begin
      if (taken[6:2] != REPAIR_KEEP && pattern != PATTERN_TRAFFIC) begin
        repair <= taken[6:2];
      end
      if (taken[1:0] != PATTERN_NONE) begin
        pattern <= taken[1:0];
        if (taken[7]) begin
          was_reset <= 1'b0;
        end
      end
    end
  end

  // the pattern in use returns, sent again whenever the last one was taken;
  // the hold resets to the core's own reset state, which a one-sided reset
  // can deliver
  bundle_crossing #(
    .WIDTH       (8),
    .RESET_VALUE ({1'b1, REPAIR_NONE, PATTERN_PRBS7})
  ) return_crossing (
    .source_clock        (logic_clock),
    .source_reset_n      (logic_reset_n),
    .source_data         ({was_reset, repair, pattern}),
    .source_load         (1'b1),
    /* verilator lint_off PINCONNECTEMPTY */
    .source_busy         (),
    /* verilator lint_on PINCONNECTEMPTY */
    .destination_clock   (pclk),
    .destination_reset_n (presetn),
    .destination_data    ({core_was_reset, repair_in_use, pattern_in_use}),
    .destination_strobe  (return_strobe)
  );

endmodule

`default_nettype wire
