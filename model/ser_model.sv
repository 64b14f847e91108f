// Transmit serializer, 16:8 bytes to 12 Gb/s

`timescale 1ps / 1fs

module ser_model #(
  parameter int  Lanes = 17,
  parameter real LatencyUi = 10.0
) (
  input  logic                  clk_fast_i,
  input  logic [Lanes-1:0][7:0] byte_i,
  input  longint                seed_i,
  output logic [Lanes-1:0][7:0] byte_o,
  output longint                index_o,
  output real                   launch_ps_o,
  output real                   jitter_ps_o [Lanes][8]
);

  longint count = 0;
  longint unsigned state;

  initial index_o = -8;

  // launch bit i of the byte LatencyUi + i UI after the clock edge
  always @(posedge clk_fast_i) begin
    if (count == 0) state = seed_i ^ 64'hD1B54A32D192ED03;
    for (int lane = 0; lane < Lanes; lane++) begin
      for (int i = 0; i < 8; i++) jitter_ps_o[lane][i] = fundq_params::ser_jitter_pp_ps * (uniform() - 0.5);
    end
    byte_o = byte_i;
    launch_ps_o = $realtime + LatencyUi * fundq_params::ui_ps;
    index_o = 8 * count;
    count++;
  end

  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return real'(state >> 11) / 9007199254740992.0;
  endfunction

endmodule
