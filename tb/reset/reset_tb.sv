// reset test of fundq_logic

`timescale 1ps/1ps

module reset_tb;
  import fundq_pkg::*;

  localparam int FAST_PS = 664;

  logic                       clk_i = 1'b0;
  logic                       clk_fast_i = 1'b0;
  logic                       rst_ni = 1'b1;
  logic                       reg_we_i = 1'b0;
  logic [7:0]                 reg_addr_i = '0;
  logic [31:0]                reg_wdata_i = '0;
  logic [31:0]                reg_rdata_o;
  logic [NBITS-1:0][7:0]      tx_byte_o;
  logic [7:0]                 dqs_byte_o;
  logic [1:0]                 tap_o;
  logic [5:0]                 code_pu_o;
  logic [5:0]                 code_pd_o;
  logic                       dq_drive_en_o;
  logic                       dq_odt_en_o;
  logic                       zq_phase_o;
  logic [5:0]                 zq_code_o;
  logic                       zq_swap_o;
  logic                       zq_cmp_i = 1'b0;
  logic [5:0]                 vref_code_o;
  logic                       cal_o;
  logic [NBITS-1:0][1:0][6:0] trim_o;
  logic [6:0]                 zq_trim_o;
  logic [NBITS-1:0][6:0]      delay_code_o;
  logic [NBITS-1:0][3:0]      dca_code_o;
  logic [NBITS-1:0]           div_en_o;
  logic                       dqs_rx_en_o;
  logic                       dqs_gate_o;
  logic [NBITS-1:0]           ck8_i = '0;
  logic [NBITS-1:0][15:0]     rx_word_i = '0;
  logic [NBITS-1:0]           rx_valid_o;

  fundq_logic dut (.*);

  // clocks from one source, each ck8 at its own phase
  always #(FAST_PS / 2) clk_fast_i = ~clk_fast_i;
  always @(posedge clk_fast_i) clk_i <= ~clk_i;

  for (genvar b = 0; b < NBITS; b++) begin : g_ck8
    initial begin
      #(97 * b + 31);
      forever #(FAST_PS) ck8_i[b] = ~ck8_i[b];
    end
  end

  int unknown = 0;

  task automatic count(input string name, input int bits);
    if (bits != 0) begin
      $display("unknown %s %0d", name, bits);
      unknown += bits;
    end
  endtask

  function automatic int unknown_bits(input logic [1023:0] value, input int width);
    int total;
    total = 0;
    for (int k = 0; k < width; k++) begin
      if ($isunknown(value[k])) total++;
    end
    return total;
  endfunction

  // every output, then the read data of every address
  task automatic check_outputs(input string when);
    $display("checking outputs %s", when);
    count({when, " tx_byte_o"}, unknown_bits(1024'(tx_byte_o), $bits(tx_byte_o)));
    count({when, " dqs_byte_o"}, unknown_bits(1024'(dqs_byte_o), $bits(dqs_byte_o)));
    count({when, " tap_o"}, unknown_bits(1024'(tap_o), $bits(tap_o)));
    count({when, " code_pu_o"}, unknown_bits(1024'(code_pu_o), $bits(code_pu_o)));
    count({when, " code_pd_o"}, unknown_bits(1024'(code_pd_o), $bits(code_pd_o)));
    count({when, " dq_drive_en_o"}, unknown_bits(1024'(dq_drive_en_o), 1));
    count({when, " dq_odt_en_o"}, unknown_bits(1024'(dq_odt_en_o), 1));
    count({when, " zq_phase_o"}, unknown_bits(1024'(zq_phase_o), 1));
    count({when, " zq_code_o"}, unknown_bits(1024'(zq_code_o), $bits(zq_code_o)));
    count({when, " zq_swap_o"}, unknown_bits(1024'(zq_swap_o), 1));
    count({when, " vref_code_o"}, unknown_bits(1024'(vref_code_o), $bits(vref_code_o)));
    count({when, " cal_o"}, unknown_bits(1024'(cal_o), 1));
    count({when, " trim_o"}, unknown_bits(1024'(trim_o), $bits(trim_o)));
    count({when, " zq_trim_o"}, unknown_bits(1024'(zq_trim_o), $bits(zq_trim_o)));
    count({when, " delay_code_o"}, unknown_bits(1024'(delay_code_o), $bits(delay_code_o)));
    count({when, " dca_code_o"}, unknown_bits(1024'(dca_code_o), $bits(dca_code_o)));
    count({when, " div_en_o"}, unknown_bits(1024'(div_en_o), $bits(div_en_o)));
    count({when, " dqs_rx_en_o"}, unknown_bits(1024'(dqs_rx_en_o), 1));
    count({when, " dqs_gate_o"}, unknown_bits(1024'(dqs_gate_o), 1));
    count({when, " rx_valid_o"}, unknown_bits(1024'(rx_valid_o), $bits(rx_valid_o)));
    for (int addr = 0; addr < 256; addr++) begin
      @(negedge clk_i);
      reg_addr_i = 8'(addr);
      // the address twice and the read data are registered
      repeat (3) @(negedge clk_i);
      count($sformatf("%s reg_rdata_o[0x%02x]", when, addr), unknown_bits(1024'(reg_rdata_o), 32));
    end
  endtask

  // reset asserted with every clock running
  initial begin
    repeat (8) @(posedge clk_i);
    $display("reset asserted");
    rst_ni = 1'b0;
    repeat (16) @(posedge clk_i);
    check_outputs("in reset");
    rst_ni = 1'b1;
    $display("reset released");
    repeat (16) @(posedge clk_i);
    check_outputs("after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
