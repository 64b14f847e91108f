// Driver leg conductance

`timescale 1ps / 1fs

module driver_leg_model #(
  parameter bit PullUp = 1'b0
) (
  input  logic [5:0] code_i,
  input  real        scale_i,
  output real        g_s_o
);

  // g = G(code), one 240 ohm leg at 0.5 VDDQ
  always_comb begin
    g_s_o = scale_i * (PullUp ? fundq_params::leg_pu_g_s[code_i] : fundq_params::leg_pd_g_s[code_i]);
  end

endmodule
