// zq_cal testbench

`timescale 1ps/1ps

module zq_cal_tb;
  import fundq_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #666 clk = ~clk;

  logic                 start = 1'b0;
  logic                 cmp;
  logic                 phase;
  logic [CODE_BITS-1:0] code;
  logic                 swap;
  logic                 done;
  logic                 fail;
  logic                 timeout;
  logic                 sat;
  logic                 pu_valid;
  logic                 pd_valid;
  logic [CODE_BITS-1:0] result;

  zq_cal u_zq_cal (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .abort_i(1'b0),
    .step_wait_i(16'd10), .timeout_i(16'd2000), .cmp_i(cmp),
    .phase_o(phase), .code_o(code), .swap_o(swap),
    .done_o(done), .fail_o(fail), .timeout_o(timeout), .sat_o(sat),
    .pu_valid_o(pu_valid), .pd_valid_o(pd_valid), .result_o(result)
  );

  // Leg conductance rises with code. The replica node is high when the
  // pull-up is stronger than the reference (code above the flip) or the
  // pull-down weaker than the pull-up (code below the flip). The offset
  // moves the flip one way and, with swapped inputs, the other way.
  real pu_flip;
  real pd_flip;
  real offset;
  logic open_reference = 1'b0;

  always @* begin
    real flip;
    logic high;
    if (!phase) begin
      flip = pu_flip + (swap ? -offset : offset);
      high = open_reference || real'(code) > flip;
    end else begin
      flip = pd_flip + (swap ? -offset : offset);
      high = real'(code) < flip;
    end
    cmp = high ^ swap;
  end

  logic [CODE_BITS-1:0] pu;
  logic [CODE_BITS-1:0] pd;
  always @(posedge clk) begin
    if (pu_valid) pu <= result;
    if (pd_valid) pd <= result;
  end

  task automatic calibrate(string name);
    int cycles;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 10000) begin
      @(negedge clk);
      cycles++;
    end
    @(negedge clk);
    $display("%s_code_pu = %0d", name, pu);
    $display("%s_code_pd = %0d", name, pd);
    $display("%s_cycles = %0d", name, cycles);
    $display("%s_fail = %0d", name, fail);
    $display("%s_timeout = %0d", name, timeout);
    $display("%s_sat = %0d", name, sat);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // pull-up flip 21.4 and pull-down flip 43.7, offset 3.3 codes
    pu_flip = 21.4;
    pd_flip = 43.7;
    offset = 3.3;
    calibrate("positive");

    // the same legs with the offset of the other sign
    offset = -2.6;
    calibrate("negative");

    // open reference: the node sits at VDDQ in phase 0
    open_reference = 1'b1;
    pu = '1;
    pd = '1;
    calibrate("open");
    $display("done = 1");
    $finish;
  end

endmodule
