// Strobe divide-by-8

`timescale 1ps / 1fs

module div8_model (
  input  logic ck_i,
  input  logic en_i,
  output logic ck8_o,
  output logic ck8e_o
);

  int count = 0;
  int low_edges = 0;

  transport_delay #(.Width(1)) u_out (.q_o(ck8_o));
  transport_delay #(.Width(1)) u_early (.q_o(ck8e_o));

  // A restart needs a rising strobe edge while the enable is low, because the
  // transistors see the enable only on that edge.
  always @(negedge en_i) low_edges = 0;
  always @(posedge en_i) begin
    if (low_edges == 0)
      fundq_params::assertion_failed("div8.restart_seen", "the enable was low over no rising strobe edge");
  end

  // Restart from the enable as sampled on its own strobe. The first ck8 edge comes
  // div8_restart_cycles rises after the enable is seen high. The early copy for
  // demux8 leads ck8 by one rise and stays high while the counter is cleared. It
  // takes ck8's delay. In the transistors it comes up to 26 ps later than ck8, which
  // leaves it in the same strobe cycle, over 80 ps before the next sampling edge.
  always @(posedge ck_i) begin
    automatic int restart = int'(fundq_params::div8_restart_cycles);
    if (!en_i) begin
      count = 0;
      low_edges++;
      u_out.schedule(1'b0, $realtime + fundq_params::div8_ck8_ps);
      u_early.schedule(1'b1, $realtime + fundq_params::div8_ck8_ps);
    end else begin
      count++;
      if (count >= restart && (count - restart) % 8 == 0)
        u_out.schedule(1'b1, $realtime + fundq_params::div8_ck8_ps);
      if (count >= restart && (count - restart) % 8 == 4)
        u_out.schedule(1'b0, $realtime + fundq_params::div8_ck8_ps);
      if (count >= restart - 1 && (count - restart + 1) % 8 == 0)
        u_early.schedule(1'b1, $realtime + fundq_params::div8_ck8_ps);
      if (count >= restart - 1 && (count - restart + 1) % 8 == 4)
        u_early.schedule(1'b0, $realtime + fundq_params::div8_ck8_ps);
    end
  end

endmodule
