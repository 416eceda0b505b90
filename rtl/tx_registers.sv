`default_nettype none

module tx_registers (
  input  wire logic        pclk,
  input  wire logic        presetn,
  input  wire logic        psel,
  input  wire logic        penable,
  input  wire logic        pwrite,
  input  wire logic [11:0] paddr,
  // only the low three bits of a write are used
  /* verilator lint_off UNUSEDSIGNAL */
  input  wire logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic      [31:0] prdata,
  output logic             pready,
  output logic             pslverr,

  input  wire logic        logic_clock,
  input  wire logic        logic_reset_n,
  output logic      [1:0]  pattern
);

  localparam logic [11:0] ADDRESS_ID      = 12'h000;
  localparam logic [11:0] ADDRESS_PATTERN = 12'h004;
  localparam logic [11:0] ADDRESS_STATUS  = 12'h008;

  localparam logic [31:0] ID_VALUE        = 32'h504C_5458;
  localparam logic [1:0]  PATTERN_PRBS7   = 2'd1;
  localparam logic [1:0]  PATTERN_NONE    = 2'd3;

  // apb side
  logic       access;
  logic       pattern_busy;
  logic       pending;
  logic       write_pattern;
  logic       resend;
  logic [1:0] written;
  logic       written_known;
  logic [2:0] request;
  logic [1:0] returns_since_idle;
  logic       return_strobe;
  logic [1:0] pattern_in_use;
  logic       core_was_reset;

  assign access        = psel && penable;
  assign pending       = pattern_busy || returns_since_idle != 2'd2 || pattern_in_use != written;
  assign write_pattern = access && pwrite && paddr == ADDRESS_PATTERN
                         && pwdata[1:0] != PATTERN_NONE && !pending;
  assign pready        = 1'b1;

  // after a core reset the core sends PRBS7 and says so, and the pattern
  // written last is sent again, without clearing the reset flag
  assign resend = !pattern_busy && returns_since_idle == 2'd2 && written_known && core_was_reset
                  && pattern_in_use != written;

  // after an apb reset the written pattern is taken from the returns, up to
  // the second one after the crossing is idle, which was sent after any take
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      written            <= PATTERN_PRBS7;
      written_known      <= 1'b0;
      request            <= {1'b0, PATTERN_NONE};
      returns_since_idle <= '0;
    end else if (write_pattern) begin
      written            <= pwdata[1:0];
      request            <= pwdata[2:0];
      returns_since_idle <= '0;
    end else if (resend) begin
      request            <= {1'b0, written};
      returns_since_idle <= '0;
    end else if (pattern_busy) begin
      returns_since_idle <= '0;
    end else if (return_strobe && returns_since_idle != 2'd2) begin
      returns_since_idle <= returns_since_idle + 2'd1;
      if (!written_known) begin
        written       <= pattern_in_use;
        written_known <= returns_since_idle == 2'd1;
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
        default: pslverr = 1'b1;
      endcase
      if (pwrite) begin
        prdata = '0;
      end
    end
  end

  // pattern crossing; its hold resets to the code that the core ignores
  logic [2:0] taken;
  logic       taken_strobe;

  bundle_crossing #(
    .WIDTH         (3),
    .ARM_CLOCKS    (4),
    .EXTERNAL_HOLD (1'b1)
  ) pattern_crossing (
    .source_clock        (pclk),
    .source_reset_n      (presetn),
    .source_data         (request),
    .source_load         (write_pattern || resend),
    .source_busy         (pattern_busy),
    .destination_clock   (logic_clock),
    .destination_reset_n (logic_reset_n),
    .destination_data    (taken),
    .destination_strobe  (taken_strobe)
  );

  // core side
  logic was_reset;

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      pattern   <= PATTERN_PRBS7;
      was_reset <= 1'b1;
    end else if (taken_strobe && taken[1:0] != PATTERN_NONE) begin
      pattern <= taken[1:0];
      if (taken[2]) begin
        was_reset <= 1'b0;
      end
    end
  end

  // the pattern in use returns, sent again whenever the last one was taken;
  // the hold resets to the core's own reset state, which a one-sided reset
  // can deliver
  bundle_crossing #(
    .WIDTH       (3),
    .RESET_VALUE ({1'b1, PATTERN_PRBS7})
  ) return_crossing (
    .source_clock        (logic_clock),
    .source_reset_n      (logic_reset_n),
    .source_data         ({was_reset, pattern}),
    .source_load         (1'b1),
    /* verilator lint_off PINCONNECTEMPTY */
    .source_busy         (),
    /* verilator lint_on PINCONNECTEMPTY */
    .destination_clock   (pclk),
    .destination_reset_n (presetn),
    .destination_data    ({core_was_reset, pattern_in_use}),
    .destination_strobe  (return_strobe)
  );

endmodule

`default_nettype wire
