// Strobe divide-by-8

`timescale 1ps / 1fs

module div8_model (
  input  logic ck_i,
  input  logic en_i,
  output logic ck8_o
);

  int count = 0;
  int low_edges = 0;

  transport_delay #(.Width(1)) u_out (.q_o(ck8_o));

  // A restart needs a rising strobe edge while the enable is low, because the
  // transistors see the enable only on that edge.
  always @(negedge en_i) low_edges = 0;
  always @(posedge en_i) begin
    if (low_edges == 0)
      fundq_params::assertion_failed("div8.restart_seen", "the enable was low over no rising strobe edge");
  end

  // Restart from the enable as sampled on its own strobe. The first ck8 edge comes
  // div8_restart_cycles rises after the enable is seen high.
  always @(posedge ck_i) begin
    automatic int restart = int'(fundq_params::div8_restart_cycles);
    if (!en_i) begin
      count = 0;
      low_edges++;
      u_out.schedule(1'b0, $realtime + fundq_params::div8_ck8_ps);
    end else begin
      count++;
      if (count >= restart && (count - restart) % 8 == 0) begin
        u_out.schedule(1'b1, $realtime + fundq_params::div8_ck8_ps);
      end
      if (count >= restart && (count - restart) % 8 == 4) begin
        u_out.schedule(1'b0, $realtime + fundq_params::div8_ck8_ps);
      end
    end
  end

endmodule
