// APB master tasks; the including module declares pclk and the apb_* signals
// of one port per die (tx_ and rx_)

task automatic apb_access(input bit rx, input bit write, input logic [11:0] address,
                          input logic [31:0] value, output logic [31:0] data,
                          output logic error);
  @(posedge pclk);
  #1;
  if (rx) begin
    rx_psel = 1; rx_penable = 0; rx_pwrite = write; rx_paddr = address; rx_pwdata = value;
  end else begin
    tx_psel = 1; tx_penable = 0; tx_pwrite = write; tx_paddr = address; tx_pwdata = value;
  end
  @(posedge pclk);
  #1;
  if (rx) rx_penable = 1; else tx_penable = 1;
  #1;
  if (rx) begin
    data = rx_prdata; error = rx_pslverr;
  end else begin
    data = tx_prdata; error = tx_pslverr;
  end
  @(posedge pclk);
  #1;
  if (rx) begin
    rx_psel = 0; rx_penable = 0; rx_pwrite = 0;
  end else begin
    tx_psel = 0; tx_penable = 0; tx_pwrite = 0;
  end
endtask

task automatic apb_write(input bit rx, input logic [11:0] address, input logic [31:0] value);
  logic [31:0] data;
  logic error;
  apb_access(rx, 1'b1, address, value, data, error);
  if (error) begin
    $display("apb write refused at %h on %s", address, rx ? "rx" : "tx");
    failures++;
  end
endtask

task automatic apb_read(input bit rx, input logic [11:0] address, output logic [31:0] data);
  logic error;
  apb_access(rx, 1'b0, address, 32'd0, data, error);
  if (error) begin
    $display("apb read refused at %h on %s", address, rx ? "rx" : "tx");
    failures++;
  end
endtask

// runs an rx command and polls until it is taken and no longer busy
task automatic rx_command(input logic [4:0] command, input int polls, output logic [31:0] status);
  int poll;
  status = 32'd1;
  for (poll = 0; poll < polls && status[0]; poll++) begin
    apb_read(1'b1, 12'h008, status);
  end
  apb_write(1'b1, 12'h004, {27'd0, command});
  status = 32'h3;
  for (poll = 0; poll < polls && (status[0] || status[1]) && !status[6]; poll++) begin
    apb_read(1'b1, 12'h008, status);
  end
  if (poll == polls) begin
    $display("rx command %0d did not end in %0d polls", command, polls);
  end
endtask

task automatic tx_pattern(input logic [1:0] pattern);
  logic [31:0] status;
  int poll;
  apb_write(1'b0, 12'h004, {30'd0, pattern});
  status = 32'd1;
  for (poll = 0; poll < 1000 && status[0]; poll++) begin
    apb_read(1'b0, 12'h008, status);
  end
endtask
