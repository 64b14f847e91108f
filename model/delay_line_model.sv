// Strobe delay line

`timescale 1ps / 1fs

module delay_line_model (
  input  logic [1:0] in_i,
  input  logic [6:0] code_i,
  input  real        shift_ps_i,
  input  real        even_adjust_ps_i,
  input  real        odd_adjust_ps_i,
  output logic [1:0] out_o
);

  logic [1:0] previous = 2'b00;
  real        last_ps [2] = '{-1.0e9, -1.0e9};

  transport_delay #(.Width(2)) u_line (.q_o(out_o));

  // Rising edges take the even delay of the code, falling edges the odd one. The
  // adjuster behind the line delays each edge again, and div8 and demux8 take
  // their clocks behind it as the slicers do.
  always @(in_i) begin
    real out_ps;
    if ((in_i & ~previous) != 2'b00) begin
      out_ps = $realtime + fundq_params::strobe_even_ps[code_i] + shift_ps_i;
      u_line.schedule(in_i, out_ps + even_adjust_ps_i);
    end else begin
      out_ps = $realtime + fundq_params::strobe_odd_ps[code_i] + shift_ps_i;
      u_line.schedule(in_i, out_ps + odd_adjust_ps_i);
    end

    // no output pulse narrower than the line carries
    for (int b = 0; b < 2; b++) begin
      if (in_i[b] != previous[b]) begin
        if (out_ps - last_ps[b] < fundq_params::delay_min_pulse_ps)
          fundq_params::assertion_failed("delay_line.min_pulse",
                                         $sformatf("output %0d pulse of %.1f ps at code %0d, narrowest carried %.1f ps",
                                                   b, out_ps - last_ps[b], code_i, fundq_params::delay_min_pulse_ps));
        last_ps[b] = out_ps;
      end
    end
    previous = in_i;
  end

endmodule
