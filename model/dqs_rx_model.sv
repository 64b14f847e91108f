// DQS receiver and strobe gate

`timescale 1ps / 1fs

module dqs_rx_model #(
  parameter real ExtraRisePs = 100.0,
  parameter real ExtraFallPs = 183.3
) (
  input  logic dqs_i,
  input  logic en_i,
  input  logic gate_i,
  input  logic extra_edge_i,
  input  logic used_i,
  output logic strobe_o,
  output logic gated_o
);

  real        enabled_ps = 0.0;
  bit         extra_armed = 0;
  logic [1:0] out;

  // bit 1 is the gated strobe to div8 and demux8, bit 0 the slicer strobe
  transport_delay #(.Width(2)) u_out (.q_o(out));
  assign strobe_o = out[0];
  assign gated_o = out[1];

  always @(posedge en_i) enabled_ps = $realtime;

  // settled before div8 and demux8 take the gated strobe
  logic in_use;
  assign in_use = gate_i && used_i;

  always @(posedge in_use) begin
    if (!en_i || $realtime - enabled_ps < 1.0e3 * fundq_params::dqs_settle_ns)
      fundq_params::assertion_failed("dqs_rx.settled_before_use",
                                     $sformatf("strobe in use %.1f ps after the enable, settle %.1f ps",
                                               $realtime - enabled_ps, 1.0e3 * fundq_params::dqs_settle_ns));
  end

  always @(posedge extra_edge_i) extra_armed = 1;

  // park low while disabled or settling
  always @(dqs_i or en_i) begin
    if (!en_i) begin
      u_out.schedule(2'b00, $realtime);
    end else if ($realtime - enabled_ps >= 1.0e3 * fundq_params::dqs_settle_ns) begin
      u_out.schedule({dqs_i & gate_i, dqs_i}, $realtime);
    end
  end

  // One extra strobe cycle on the parked strobe once the gate opens, when armed. It
  // is a whole UI wide, because a glitch inside a strobe half is narrower than the
  // delay line carries.
  always @(posedge gate_i) begin
    if (en_i && extra_armed) begin
      extra_armed = 0;
      u_out.schedule(2'b11, $realtime + ExtraRisePs);
      u_out.schedule(2'b00, $realtime + ExtraFallPs);
    end
  end

endmodule
