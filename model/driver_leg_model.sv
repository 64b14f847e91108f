// Driver leg conductance

`timescale 1ps / 1fs

module driver_leg_model #(
  parameter bit PullUp = 1'b0
) (
  input  int   code_i,
  input  real  scale_i,
  input  logic pull_up_i,
  input  logic pull_down_i,
  output real  g_s_o
);

  // g = G(code), one 240 ohm leg at 0.5 VDDQ
  always_comb begin
    if (code_i >= 0 && code_i < fundq_params::LegCodes)
      g_s_o = scale_i * (PullUp ? fundq_params::leg_pu_g_s[code_i] : fundq_params::leg_pd_g_s[code_i]);
    else
      g_s_o = 0.0;
  end

  // code inside the finger trim
  always @(code_i) begin
    if (code_i < 0 || code_i >= fundq_params::LegCodes)
      fundq_params::assertion_failed("driver_leg.code_range",
                                     $sformatf("%s code %0d, the trim has %0d codes", kind(), code_i,
                                               fundq_params::LegCodes));
  end

  // Both switches of one leg on at once short VDDQ to ground through two 240 ohm
  // halves, which no table was measured for.
  always @(pull_up_i or pull_down_i) begin
    if (pull_up_i && pull_down_i)
      fundq_params::assertion_failed("driver_leg.pu_pd_overlap",
                                     $sformatf("pull-up and pull-down on at once, %s code %0d", kind(), code_i));
  end

  function automatic string kind();
    return PullUp ? "pull-up" : "pull-down";
  endfunction

endmodule
