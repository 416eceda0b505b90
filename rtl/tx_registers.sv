`default_nettype none

module tx_registers (
  input  wire logic        pclk,
  input  wire logic        presetn,
  input  wire logic        psel,
  input  wire logic        penable,
  input  wire logic        pwrite,
  input  wire logic [11:0] paddr,
  // only the low bits of a write are used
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
  localparam logic [1:0]  PATTERN_RESET   = 2'd1;

  logic [1:0] pattern_register;
  logic       pattern_busy;
  logic       access;
  logic       write_pattern;

  assign access        = psel && penable;
  assign write_pattern = access && pwrite && paddr == ADDRESS_PATTERN
                         && pwdata[1:0] != 2'd3 && !pattern_busy;
  assign pready        = 1'b1;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      pattern_register <= PATTERN_RESET;
    end else if (write_pattern) begin
      pattern_register <= pwdata[1:0];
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
          prdata  = {30'd0, pattern_register};
          pslverr = pwrite && !write_pattern;
        end
        ADDRESS_STATUS: begin
          prdata  = {31'd0, pattern_busy};
          pslverr = pwrite;
        end
        default: pslverr = 1'b1;
      endcase
      if (pwrite) begin
        prdata = '0;
      end
    end
  end

  bundle_crossing #(
    .WIDTH       (2),
    .RESET_VALUE (PATTERN_RESET),
    .ARM_CLOCKS  (4)
  ) pattern_crossing (
    .source_clock        (pclk),
    .source_reset_n      (presetn),
    .source_data         (pwdata[1:0]),
    .source_load         (write_pattern),
    .source_busy         (pattern_busy),
    .destination_clock   (logic_clock),
    .destination_reset_n (logic_reset_n),
    .destination_data    (pattern),
    // the pattern takes effect when it arrives
    /* verilator lint_off PINCONNECTEMPTY */
    .destination_strobe  ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule

`default_nettype wire
