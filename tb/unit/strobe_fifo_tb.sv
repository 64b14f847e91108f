// strobe_fifo testbench

`timescale 1ps/1ps

module strobe_fifo_tb;
  import fundq_pkg::*;

  // word clock and an unrelated ck8: another phase, a period 2 ps shorter
  logic rclk = 1'b0;
  logic wclk = 1'b0;
  logic rst_n = 1'b1;
  initial #1 rst_n = 1'b0;
  logic restart = 1'b1;
  logic skip = 1'b0;
  logic running = 1'b0;

  always #666 rclk = ~rclk;

  initial begin
    #517;
    forever begin
      #665 wclk = running;
      #665 wclk = 1'b0;
    end
  end

  logic [15:0] wdata = '0;
  logic        rvalid;
  logic [15:0] rdata;

  always @(posedge wclk) wdata <= wdata + 1'b1;

  strobe_fifo u_fifo (
    .wclk_i(wclk), .wrst_ni(rst_n), .wdata_i(wdata),
    .rclk_i(rclk), .rrst_ni(rst_n), .restart_i(restart), .skip_i(skip),
    .rvalid_o(rvalid), .rdata_o(rdata)
  );

  // every word read must follow the one before it
  int          words = 0;
  int          order_errors = 0;
  int          gaps = 0;
  logic [15:0] last = '0;
  logic        started = 1'b0;
  logic        skip_seen = 1'b0;
  int          skipped = 0;

  // the read data lags the skip by a cycle
  always @(posedge rclk) begin
    skip_seen <= skip;
    if (skip_seen) skipped++;
  end

  always @(posedge rclk) begin
    if (rvalid) begin
      if (started && rdata != last + 1'b1) order_errors++;
      last = rdata;
      started = 1'b1;
      words++;
    end else if (started && !restart && !skip_seen) begin
      gaps++;
    end
  end

  initial begin
    repeat (3) @(posedge rclk);
    rst_n = 1'b1;
    running = 1'b1;
    repeat (4) @(posedge rclk);
    restart = 1'b0;
    repeat (400) @(posedge rclk);
    $display("words = %0d", words);
    $display("order_errors = %0d", order_errors);
    $display("gaps = %0d", gaps);

    // stop ck8, then restart the read side on fresh words
    running = 1'b0;
    restart = 1'b1;
    repeat (10) @(posedge rclk);
    started = 1'b0;
    order_errors = 0;
    gaps = 0;
    running = 1'b1;
    restart = 1'b0;
    words = 0;
    repeat (200) @(posedge rclk);
    $display("restart_words = %0d", words);
    $display("restart_order_errors = %0d", order_errors);
    $display("restart_gaps = %0d", gaps);

    // park ck8 for 12 cycles and skip 12 reads, three cycles later, without a restart
    order_errors = 0;
    gaps = 0;
    words = 0;
    running = 1'b0;
    repeat (3) @(posedge rclk);
    skip = 1'b1;
    repeat (9) @(posedge rclk);
    running = 1'b1;
    repeat (3) @(posedge rclk);
    skip = 1'b0;
    repeat (100) @(posedge rclk);
    $display("park_words = %0d", words);
    $display("park_order_errors = %0d", order_errors);
    $display("park_gaps = %0d", gaps);
    $display("park_skipped = %0d", skipped);
    $display("done = 1");
    $finish;
  end

endmodule
