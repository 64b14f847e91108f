// logic loopback testbench

`timescale 1ps/1ps

module loopback_tb;
  import fundq_pkg::*;

  localparam int UI     = 83;
  localparam int FAST   = 8 * UI;
  localparam int DEPTH  = 8192;
  localparam int LAT_PS = 2100;

  logic clk_i = 1'b0;
  logic clk_fast_i = 1'b0;
  logic rst_ni = 1'b1;
  initial #100 rst_ni = 1'b0;
  logic reg_we_i = 1'b0;
  logic [7:0] reg_addr_i = '0;
  logic [31:0] reg_wdata_i = '0;
  logic [31:0] reg_rdata_o;
  logic [NBITS-1:0][7:0] tx_byte_o;
  logic [7:0] dqs_byte_o;
  logic [1:0] tap_o;
  logic [5:0] code_pu_o, code_pd_o, zq_code_o, vref_code_o;
  logic dq_drive_en_o, dq_odt_en_o, zq_phase_o, zq_swap_o, cal_o, dqs_rx_en_o, dqs_gate_o;
  logic zq_cmp_i;
  logic [NBITS-1:0][1:0][6:0] trim_o;
  logic [6:0] zq_trim_o;
  logic [NBITS-1:0][6:0] delay_code_o;
  logic [NBITS-1:0] div_en_o;
  logic [NBITS-1:0] ck8_i = '0;
  logic [NBITS-1:0][15:0] rx_word_i = '0;
  logic [NBITS-1:0] rx_valid_o;

  fundq_logic dut (.*);

  // clocks from one source
  always #(FAST / 2) clk_fast_i = ~clk_fast_i;
  always @(posedge clk_fast_i) clk_i <= ~clk_i;

  // serialized streams, one bit every UI from each fast edge
  logic [7:0] stream [NBITS][DEPTH/8];
  logic [7:0] strobe [DEPTH/8];
  int fast_edges = 0;

  logic [NBITS*8-1:0] bytes_flat;
  assign bytes_flat = tx_byte_o;

  always @(posedge clk_fast_i) begin
    #1;
    for (int b = 0; b < NBITS; b++) begin
      stream[b][fast_edges % (DEPTH/8)] = bytes_flat[8 * b +: 8];
    end
    strobe[fast_edges % (DEPTH/8)] = dqs_byte_o;
    fast_edges++;
  end

  // receiver: eye of each bit between codes eye_lo and eye_hi
  int strobe_ps [NBITS];
  int extra_edge_at = -1;
  real zq_pu_target = 40.3;
  real zq_pd_target = 29.6;
  real zq_offset = 2.4;
  int trip [NBITS][2];
  logic open_reference = 1'b0;

  function automatic int code_delay(int code);
    return 2 * code;
  endfunction

  function automatic logic sample_bit(int b, int j, int code);
    int index;
    logic [7:0] byte_value;
    index = (j + (strobe_ps[b] + code_delay(code)) / UI) % DEPTH;
    byte_value = stream[b][index / 8];
    return byte_value[index % 8];
  endfunction

  function automatic logic sample_bad(int b, int code);
    int frac;
    frac = (strobe_ps[b] + code_delay(code)) % UI;
    return frac < 20 || frac > 63;
  endfunction

  function automatic logic strobe_rising(int j);
    logic [7:0] current;
    logic [7:0] previous;
    current = strobe[(j % DEPTH) / 8];
    previous = strobe[((j + DEPTH - 1) % DEPTH) / 8];
    return current[j % 8] && !previous[(j + DEPTH - 1) % 8];
  endfunction

  function automatic int trim_value(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  for (genvar b = 0; b < NBITS; b++) begin : g_rx
    initial begin : receive
      int   count;
      int   j;
      int   edge_time;
      logic running;
      logic [15:0] word;
      logic [13:0] pair;
      count = 0;
      j = 0;
      running = 1'b0;
      forever begin
        // next rising strobe edge j (even) at the slicer
        edge_time = j * UI + LAT_PS + strobe_ps[b] + code_delay(delay_code_o[b]);
        if (edge_time > $time) begin
          #(edge_time - $time);
          if (!div_en_o[b]) begin
            count = -2;
          end else if (dqs_gate_o && dqs_rx_en_o
                       && (strobe_rising(j)
                           || j == extra_edge_at)) begin
            count++;
            if (count > 0 && count % 8 == 0) begin
              pair = trim_o[b];
              for (int k = 0; k < 8; k++) begin
                for (int half = 0; half < 2; half++) begin
                  if (cal_o) begin
                    word[2 * k + half] = trip[b][half] + trim_value(pair[7 * half +: 7]) < 0;
                  end else begin
                    word[2 * k + half] = sample_bit(b, j - 14 + 2 * k + half, delay_code_o[b]);
                    if (sample_bad(b, delay_code_o[b]) && ($random & 1)) begin
                      word[2 * k + half] = ~word[2 * k + half];
                    end
                  end
                end
              end
              rx_word_i[b] = word;
              ck8_i[b] = 1'b1;
              ck8_i[b] <= #(FAST) 1'b0;
            end
          end
        end
        j += 2;
      end
    end
  end

  // ZQ replica and comparator
  real node;
  real threshold;
  always @* begin
    if (zq_phase_o == 1'b0) begin
      node = open_reference ? 1.0 : 0.5 + 0.01 * (real'(zq_code_o) - zq_pu_target);
    end else begin
      node = 0.5 - 0.01 * (real'(zq_code_o) - zq_pd_target);
    end
    // swapped inputs invert the output and move the offset to the other side
    threshold = zq_swap_o ? 0.5 - 0.01 * zq_offset : 0.5 + 0.01 * zq_offset;
    zq_cmp_i = (node > threshold) ^ zq_swap_o;
  end

  // bus
  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk_i);
    reg_we_i = 1'b1;
    reg_addr_i = addr;
    reg_wdata_i = data;
    @(negedge clk_i);
    reg_we_i = 1'b0;
  endtask

  task automatic read_reg(input logic [7:0] addr, output logic [31:0] data);
    @(negedge clk_i);
    reg_addr_i = addr;
    // the address twice and the read data are registered
    repeat (3) @(negedge clk_i);
    data = reg_rdata_o;
  endtask

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", name); $fflush();
    end else begin
      $display("pass %s", name); $fflush();
    end
  endtask

  task automatic train(output int cycles);
    logic [31:0] status;
    write_reg(ADDR_CTRL, 32'h1);
    cycles = 0;
    do begin
      repeat (100) @(posedge clk_i);
      read_reg(ADDR_STATUS, status);
      cycles += 100;
    end while (status[STATUS_BUSY] && cycles < 80000);
  endtask

  initial begin : main
    logic [31:0] value;
    logic [31:0] status;
    int cycles;
    int eye_centre;
    for (int b = 0; b < NBITS; b++) begin
      strobe_ps[b] = 40 + 5 * b;
      trip[b][0] = (b * 7) % 23 - 11;
      trip[b][1] = 9 - (b * 5) % 19;
    end
    repeat (5) @(posedge clk_i);
    rst_ni = 1'b1;
    repeat (5) @(posedge clk_i);

    // short steps keep the run quick
    write_reg(ADDR_OFFSET_WORDS, 16);
    write_reg(ADDR_DESKEW_WORDS, 8);

    // cold training
    train(cycles);
    read_reg(ADDR_STATUS, status);
    $display("status = %h", status); $fflush();
    check("train_done", status[STATUS_TRAIN_DONE] && !status[STATUS_CAL_FAIL] && !status[STATUS_TIMEOUT]);
    check("deskew_ok", !status[STATUS_DESKEW_FAIL]);
    read_reg(ADDR_ZQ_CODES, value);
    $display("code_pu = %0d", value[5:0]); $fflush();
    $display("code_pd = %0d", value[13:8]); $fflush();
    check("code_pu", value[5:0] == 6'd40);
    check("code_pd", value[13:8] == 6'd30);
    read_reg(ADDR_TRAIN_CYCLES, value);
    $display("train_cycles = %0d", value); $fflush();
    for (int b = 0; b < NBITS; b++) begin
      read_reg(ADDR_BIT_BASE + 8'(b), value);
      // centre of the eye window nearest the middle of the sweep
      $display("bit %0d code %0d slip %0d width %0d found %0d latency %0d", b, value[6:0], value[12:8],
               value[21:16], value[22], value[31:24]);
      read_reg(ADDR_TRIM_BASE + 8'(b), value);
      $display("bit %0d trim even %0d%0d odd %0d%0d (trip %0d %0d)", b, value[6], value[5:0],
               value[14], value[13:8], trip[b][0], trip[b][1]);
    end

    // traffic
    write_reg(ADDR_CTRL, 32'h8);
    repeat (500) @(posedge clk_i);
    read_reg(ADDR_ERR_COUNT, value);
    $display("err_count = %0d", value); $fflush();
    check("traffic_errors", value == 0);

    // idle and wake
    write_reg(ADDR_CTRL, 32'h8 | 32'h2);
    repeat (100) @(posedge clk_i);
    read_reg(ADDR_STATUS, status);
    check("idle", status[STATUS_IDLE]);
    repeat (300) @(posedge clk_i);
    write_reg(ADDR_CTRL, 32'h8 | 32'h4);
    repeat (200) @(posedge clk_i);
    read_reg(ADDR_STATUS, status);
    read_reg(ADDR_WAKE_CYCLES, value);
    $display("wake_cycles = %0d", value); $fflush();
    check("wake_done", status[STATUS_WAKE_DONE] && !status[STATUS_TIMEOUT] && !status[STATUS_EXTRA_EDGE]);
    repeat (300) @(posedge clk_i);
    read_reg(ADDR_ERR_COUNT, value);
    $display("err_count = %0d", value); $fflush();
    check("traffic_after_wake", value == 0);

    $display("failures = %0d", failures); $fflush();
    $display("checks = %0d", checks); $fflush();
    $finish;
  end

  // progress
  always @(dut.train_q) begin
    $display("%0t train state %0d", $time, dut.train_q);
    $fflush();
  end
  always @(dut.u_deskew.code_q) begin
    if (dut.u_deskew.code_q % 16 == 0) begin
      $display("%0t deskew code %0d", $time, dut.u_deskew.code_q);
      $fflush();
    end
  end

  initial begin
    #(200_000_000);
    $display("FAIL bench time limit"); $fflush();
    $display("failures = %0d", failures + 1); $fflush();
    $finish;
  end

endmodule
