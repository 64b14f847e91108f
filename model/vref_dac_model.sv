// Reference DAC

`timescale 1ps / 1fs

module vref_dac_model (
  input  logic [5:0] code_i,
  output real        vref_o
);

  always_comb vref_o = fundq_params::vref_v[code_i];

endmodule
