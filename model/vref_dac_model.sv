// Reference DAC

`timescale 1ps / 1fs

module vref_dac_model #(
  parameter int Clocks = 1
) (
  input  logic [5:0]        code_i,
  input  logic [Clocks-1:0] ck_i,
  input  logic              cal_i,
  output real               vref_o
);

  // The ladder behind its 2 pF follows a code step as one pole, and a step of n codes
  // settles to half an LSB in Tau ln(2n). Transients of the vref_dac circuit alone at
  // ss gave 215, 636, 1035 and 1364 ns from codes 1, 4, 16 and 63 down to 0, and at
  // most 782 ns for steps up or in mid-range. Tau is the slowest fit, the last code at
  // the bottom of the ladder (215 ns / ln 2). It holds at every corner, because the
  // parameter file has no settle of the DAC and tt and ff settle faster.
  localparam real TauPs = 310.0e3;

  real level = 0.0;
  real level_ps = 0.0;
  real settled_ps = -1.0e12;
  int  code_held = 0;

  always_comb vref_o = fundq_params::vref_v[code_i];

  // Follow the ladder's output in codes, from where it had come to when the code
  // changed. The inputs take their first values at time 0, which is no step of the
  // ladder. Wait on the code in a loop of its own, because Verilator runs an always
  // block that only stores values as logic of its inputs and misses the change.
  initial forever begin
    real distance;
    @(code_i);
    if ($realtime > 0.0) begin
      level = code_held + (level - code_held) * $exp(-($realtime - level_ps) / TauPs);
      distance = level > code_i ? level - code_i : code_i - level;
      settled_ps = distance > 0.5 ? $realtime + TauPs * $ln(2.0 * distance) : $realtime;
    end else begin
      level = code_i;
    end
    level_ps = $realtime;
    code_held = code_i;
  end

  // Every edge of a slicer clock is a decision of the even or the odd slicer against
  // vref, unless cal ties both inputs to it.
  always @(ck_i) begin
    if ($realtime > 0.0 && !cal_i && $realtime < settled_ps)
      fundq_params::assertion_failed("vref_dac.settled_before_use",
                                     $sformatf("slicer decision %.1f ns before vref settles at code %0d",
                                               1.0e-3 * (settled_ps - $realtime), code_i));
  end

endmodule
