// 1:8 demultiplexer

`timescale 1ps / 1fs

module demux8_model (
  input  logic         ck_i,
  input  logic         cks_i,
  input  logic         d_i,
  input  longint       tag_i,
  input  logic         ck8_i,
  output logic [7:0]   q_o,
  output longint       tag_o
);

  // p0 takes ck8 through its own clock buffer. At ff with cks made late at the pins,
  // p0 still took the old ck8 when ck8 moved 0.9 ps after cks.
  localparam real Ck8ClearPs = 10.0;
  // Inside half the 2 ps step of the characterisation's search, the model cannot
  // tell on which clock the transistors retime p0.
  localparam real RetimeClearPs = 1.0;

  logic [7:0] shift = '0;
  real        sample_ps = -1.0e9;
  real        ck8_ps = -1.0e9;
  real        p0_ps = -1.0e9;
  real        p0_last_ps = -1.0e9;
  logic       p0_seen;
  logic [1:0] seen = '0;
  longint     tags [8];

  transport_delay #(.Width(1)) u_p0 (.q_o(p0_seen));

  initial q_o = '0;

  // ck8 here is div8's early copy. The retimed copy of p0 reaches p1 at the strobe
  // high time below which the even word loads one clock late.
  function automatic real retime_ps();
    return fundq_params::ui_ps - fundq_params::demux8_margin_ps;
  endfunction

  // p0's retimed copy clear of the falling clock
  function automatic void retime_clear(real at_ps);
    real apart_ps = at_ps - $realtime;
    if (apart_ps > -RetimeClearPs && apart_ps < RetimeClearPs)
      fundq_params::assertion_failed("demux8.retime_clear",
                                     $sformatf("p0 reached p1 %.1f ps from the falling clock", apart_ps));
  endfunction

  // ck8 clear of p0's sampling edge
  always @(ck8_i) begin
    ck8_ps = $realtime;
    if (ck8_ps - sample_ps < Ck8ClearPs)
      fundq_params::assertion_failed("demux8.ck8_clear",
                                     $sformatf("ck8 moved %.1f ps after p0's sampling edge", ck8_ps - sample_ps));
  end

  // sample ck8 on the falling cks
  always @(negedge cks_i) begin
    sample_ps = $realtime;
    if (sample_ps - ck8_ps < Ck8ClearPs)
      fundq_params::assertion_failed("demux8.ck8_clear",
                                     $sformatf("ck8 moved %.1f ps before p0's sampling edge", sample_ps - ck8_ps));
    p0_last_ps = p0_ps;
    p0_ps = sample_ps + retime_ps();
    u_p0.schedule(ck8_i, p0_ps);
  end

  // shift on the falling clock, q0 the earliest bit
  always @(negedge ck_i) begin
    retime_clear(p0_last_ps);
    retime_clear(p0_ps);
    shift = {d_i, shift[7:1]};
    for (int i = 0; i < 7; i++) tags[i] = tags[i + 1];
    tags[7] = tag_i;
    seen = {seen[0], p0_seen};
  end

  // load on the next rising clock once p1 has seen ck8 fall
  always @(posedge ck_i) begin
    if (seen == 2'b10) begin
      q_o = shift;
      tag_o = tags[7];
      seen = 2'b00;
    end
  end

endmodule
