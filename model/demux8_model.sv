// 1:8 demultiplexer

`timescale 1ps / 1fs

module demux8_model (
  input  logic         ck_i,
  input  logic         d_i,
  input  longint       tag_i,
  input  logic         ck8_i,
  output logic [7:0]   q_o,
  output longint       tag_o
);

  // Inside half the step of the characterisation's margin search, the model cannot
  // tell on which clock the transistors load.
  localparam real ClearPs = 6.0;

  logic [7:0] shift = '0;
  real        falling_ps = -1.0e9;
  real        ck8_ps = -1.0e9;
  logic [1:0] seen = '0;
  longint     tags [8];

  initial q_o = '0;

  // shift on the falling clock, q0 the earliest bit
  // ck8 clear of the sampling edge
  always @(ck8_i) begin
    ck8_ps = $realtime;
    if (ck8_ps - falling_ps < ClearPs)
      fundq_params::assertion_failed("demux8.ck8_clear",
                                     $sformatf("ck8 moved %.1f ps after the falling clock", ck8_ps - falling_ps));
  end

  always @(negedge ck_i) begin
    falling_ps = $realtime;
    if (falling_ps - ck8_ps < ClearPs)
      fundq_params::assertion_failed("demux8.ck8_clear",
                                     $sformatf("ck8 moved %.1f ps before the falling clock", falling_ps - ck8_ps));
    shift = {d_i, shift[7:1]};
    for (int i = 0; i < 7; i++) tags[i] = tags[i + 1];
    tags[7] = tag_i;
    seen = {seen[0], ck8_i};
  end

  // load on the next rising clock once ck8 has been seen to fall
  always @(posedge ck_i) begin
    if (seen == 2'b10) begin
      q_o = shift;
      tag_o = tags[7];
      seen = 2'b00;
    end
  end

endmodule
