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

  logic [7:0] shift = '0;
  logic [1:0] seen = '0;
  longint     tags [8];

  initial q_o = '0;

  // shift on the falling clock, q0 the earliest bit
  always @(negedge ck_i) begin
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
