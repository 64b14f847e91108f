// Strobe delay line

`timescale 1ps / 1fs

module delay_line_model (
  input  logic [1:0] in_i,
  input  logic [6:0] code_i,
  input  real        shift_ps_i,
  output logic [1:0] out_o
);

  logic [1:0] previous = 2'b00;

  transport_delay #(.Width(2)) u_line (.q_o(out_o));

  // rising edges take the even delay of the code, falling edges the odd one
  always @(in_i) begin
    real delay_ps;
    if ((in_i & ~previous) != 2'b00) delay_ps = fundq_params::strobe_even_ps[code_i] + shift_ps_i;
    else delay_ps = fundq_params::strobe_odd_ps[code_i] + shift_ps_i;
    previous = in_i;
    u_line.schedule(in_i, $realtime + delay_ps);
  end

endmodule
