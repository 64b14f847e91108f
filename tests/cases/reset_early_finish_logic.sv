// fundq_logic stand-in that stops the simulation early

module fundq_logic import fundq_pkg::*; (
  input  logic                                  clk_i,
  input  logic                                  clk_fast_i,
  input  logic                                  rst_ni,
  input  logic                                  reg_we_i,
  input  logic [7:0]                            reg_addr_i,
  input  logic [31:0]                           reg_wdata_i,
  output logic [31:0]                           reg_rdata_o,
  output logic [NBITS-1:0][7:0]                 tx_byte_o,
  output logic [7:0]                            dqs_byte_o,
  output logic [1:0]                            tap_o,
  output logic [5:0]                            code_pu_o,
  output logic [5:0]                            code_pd_o,
  output logic                                  dq_drive_en_o,
  output logic                                  dq_odt_en_o,
  output logic                                  zq_phase_o,
  output logic [5:0]                            zq_code_o,
  output logic                                  zq_swap_o,
  input  logic                                  zq_cmp_i,
  output logic [5:0]                            vref_code_o,
  output logic                                  cal_o,
  output logic [NBITS-1:0][1:0][6:0]            trim_o,
  output logic [6:0]                            zq_trim_o,
  output logic [NBITS-1:0][6:0]                 delay_code_o,
  output logic [NBITS-1:0][3:0]                 dca_code_o,
  output logic [NBITS-1:0]                      div_en_o,
  output logic                                  dqs_rx_en_o,
  output logic                                  dqs_gate_o,
  input  logic [NBITS-1:0]                      ck8_i,
  input  logic [NBITS-1:0][15:0]                rx_word_i,
  output logic [NBITS-1:0]                      rx_valid_o
);

  // end the simulation before the outputs are read
  initial begin
    repeat (4) @(posedge clk_i);
    $finish;
  end

  assign tap_o         = '0;
  assign reg_rdata_o   = '0;
  assign tx_byte_o     = '0;
  assign dqs_byte_o    = '0;
  assign code_pu_o     = '0;
  assign code_pd_o     = '0;
  assign dq_drive_en_o = 1'b0;
  assign dq_odt_en_o   = 1'b0;
  assign zq_phase_o    = 1'b0;
  assign zq_code_o     = '0;
  assign zq_swap_o     = 1'b0;
  assign vref_code_o   = '0;
  assign cal_o         = 1'b0;
  assign trim_o        = '0;
  assign zq_trim_o     = '0;
  assign delay_code_o  = '0;
  assign dca_code_o    = '0;
  assign div_en_o      = '0;
  assign dqs_rx_en_o   = 1'b0;
  assign dqs_gate_o    = 1'b0;
  assign rx_valid_o    = '0;

endmodule
