// Transmit serializer, 16:8 bytes to 12 Gb/s

`timescale 1ps / 1fs

module ser_model #(
  parameter int  Lanes = 17,
  parameter real LatencyUi = 10.0
) (
  input  logic                  clk_fast_i,
  input  logic [Lanes-1:0][7:0] byte_i,
  input  longint                seed_i,
  input  real                   odd_extra_ps_i,
  output logic [Lanes-1:0][7:0] byte_o,
  output longint                index_o,
  output real                   launch_ps_o,
  output real                   jitter_ps_o [Lanes][8]
);

  // The bench places its clock edges to the femtosecond, so this only absorbs rounding.
  localparam real GridPs = 1.0;

  longint count = 0;
  longint unsigned state;

  initial index_o = -8;

  // launch bit i of the byte LatencyUi + i UI after the clock edge
  always @(posedge clk_fast_i) begin
    real launch_ps;
    launch_ps = $realtime + LatencyUi * fundq_params::ui_ps;
    if (count == 0) state = seed_i ^ 64'hD1B54A32D192ED03;

    // Each byte must follow the one before by exactly eight UIs. The 2:1 and 4:1 stages
    // take their phases from this clock, so a short or a late edge sends the slots out
    // of order, and the channel counts UIs on an unbroken grid from the first launch.
    if (count > 0 && (launch_ps - launch_ps_o > 8.0 * fundq_params::ui_ps + GridPs ||
                      launch_ps - launch_ps_o < 8.0 * fundq_params::ui_ps - GridPs))
      fundq_params::assertion_failed("ser.phase_order",
                                     $sformatf("byte %0d launched %.1f ps after the one before, a byte is %.1f ps",
                                               count, launch_ps - launch_ps_o, 8.0 * fundq_params::ui_ps));

    // odd UIs of the byte leave late by the serializer's own shift, the last lane by the DQS one
    for (int lane = 0; lane < Lanes; lane++) begin
      for (int i = 0; i < 8; i++) begin
        jitter_ps_o[lane][i] = fundq_params::ser_jitter_pp_ps * (uniform() - 0.5) + odd_shift_ps(lane, i);
      end
    end
    byte_o = byte_i;
    launch_ps_o = launch_ps;
    index_o = 8 * count;
    count++;
  end

  // a bench's added shift moves the strobe's odd UIs only
  function automatic real odd_shift_ps(int lane, int i);
    if (i % 2 == 0) return 0.0;
    return lane == Lanes - 1 ? fundq_params::ser_odd_ps[1] + odd_extra_ps_i : fundq_params::ser_odd_ps[0];
  endfunction

  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return real'(state >> 11) / 9007199254740992.0;
  endfunction

endmodule
