// DQ slice model, 16 bits and the strobe path

`timescale 1ps / 1fs

module fundq_slice_model #(
  parameter int Bits = 16
) (
  input  logic                      clk_fast_i,
  input  logic [Bits-1:0][7:0]      tx_byte_i,
  input  logic [7:0]                dqs_byte_i,
  input  logic [1:0]                tap_i,
  input  logic [5:0]                code_pu_i,
  input  logic [5:0]                code_pd_i,
  input  logic                      dq_drive_en_i,
  input  logic                      dq_odt_en_i,
  input  logic                      zq_phase_i,
  input  logic [5:0]                zq_code_i,
  input  logic                      zq_swap_i,
  output logic                      zq_cmp_o,
  input  logic [5:0]                vref_code_i,
  input  logic                      cal_i,
  input  logic [Bits-1:0][1:0][6:0] trim_i,
  input  logic [6:0]                zq_trim_i,
  input  logic [Bits-1:0][6:0]      delay_code_i,
  input  logic [Bits-1:0][3:0]      dca_code_i,
  input  logic [Bits-1:0]           div_en_i,
  input  logic                      dqs_rx_en_i,
  input  logic                      dqs_gate_i,
  output logic [Bits-1:0]           ck8_o,
  output logic [Bits-1:0][15:0]     rx_word_o,

  // bench controls and observations
  input  longint                    seed_i,
  input  logic                      open_reference_i,
  input  real                       pull_up_scale_i,
  input  real                       strobe_shift_ps_i,
  input  real                       ser_odd_extra_ps_i,
  input  logic                      extra_edge_i,
  output longint                    delivered_ui_o [Bits]
);

  logic [Bits:0][7:0] lanes;
  logic [Bits:0][7:0] launched;
  longint             launch_index;
  real                launch_ps;
  real                jitter_ps [Bits+1][8];
  real                g_pd_s;
  real                g_pu_s;
  real                g_zq_pd_s;
  real                g_zq_pu_s;
  real                zq_node_v;
  real                vref_v;
  real                trip_v [Bits][2];
  logic               dqs_pad;
  logic               strobe;
  logic               strobe_gated;

  // Check every code against its table and the tap against the driver's settings.
  // With the present port widths only the tap can leave its range, and the other
  // checks catch a port that no longer matches its table.
  always @(tap_i or code_pu_i or code_pd_i or zq_code_i or vref_code_i or trim_i or zq_trim_i or delay_code_i or
           dca_code_i) begin
    automatic int trim_last = fundq_params::TrimCodes / 2;
    code_in_range("tap", -1, int'(tap_i), 0, 2);
    code_in_range("code_pu", -1, int'(code_pu_i), 0, fundq_params::LegCodes - 1);
    code_in_range("code_pd", -1, int'(code_pd_i), 0, fundq_params::LegCodes - 1);
    code_in_range("zq_code", -1, int'(zq_code_i), 0, fundq_params::LegCodes - 1);
    code_in_range("vref_code", -1, int'(vref_code_i), 0, fundq_params::VrefCodes - 1);
    code_in_range("zq_trim", -1, signed_trim(zq_trim_i), -trim_last, trim_last);
    for (int b = 0; b < Bits; b++) begin
      code_in_range("delay_code", b, int'(delay_code_i[b]), 0, fundq_params::DelayCodes - 1);
      code_in_range("dca_code", b, int'(dca_code_i[b]), 0, fundq_params::DcaCodes - 1);
      code_in_range("even trim", b, signed_trim(trim_i[b][0]), -trim_last, trim_last);
      code_in_range("odd trim", b, signed_trim(trim_i[b][1]), -trim_last, trim_last);
    end
  end

  function automatic void code_in_range(string name, int b, int code, int low, int high);
    if (code < low || code > high)
      fundq_params::assertion_failed("slice.code_range", $sformatf("%s%s at %0d, outside %0d to %0d", name,
                                                                   b < 0 ? "" : $sformatf(" of bit %0d", b), code, low, high));
  endfunction

  function automatic int signed_trim(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  // transmit
  assign lanes = {dqs_byte_i, tx_byte_i};

  ser_model #(.Lanes(Bits + 1)) u_ser (
    .clk_fast_i,
    .byte_i      (lanes),
    .seed_i,
    .odd_extra_ps_i (ser_odd_extra_ps_i),
    .byte_o      (launched),
    .index_o     (launch_index),
    .launch_ps_o (launch_ps),
    .jitter_ps_o (jitter_ps)
  );

  // The model's transmitter pulls down only and takes its high level from the far
  // end's termination, whose legs pull up only.
  driver_leg_model #(.PullUp(1'b0)) u_leg_pd (
    .code_i      (int'(code_pd_i)),
    .scale_i     (1.0),
    .pull_up_i   (1'b0),
    .pull_down_i (dq_drive_en_i),
    .g_s_o       (g_pd_s)
  );

  driver_leg_model #(.PullUp(1'b1)) u_leg_pu (
    .code_i      (int'(code_pu_i)),
    .scale_i     (pull_up_scale_i),
    .pull_up_i   (dq_odt_en_i),
    .pull_down_i (1'b0),
    .g_s_o       (g_pu_s)
  );

  channel_model #(.Bits(Bits)) u_channel (
    .index_i     (launch_index),
    .launch_ps_i (launch_ps),
    .byte_i      (launched),
    .jitter_ps_i (jitter_ps),
    .drive_en_i  (dq_drive_en_i),
    .odt_en_i    (dq_odt_en_i),
    .tap_i,
    .g_pd_s_i    (g_pd_s),
    .g_pu_s_i    (g_pu_s),
    .dqs_o       (dqs_pad)
  );

  // ZQ replica leg, its pull-up against the reference in phase 0 and its pull-down
  // against the calibrated pull-up in phase 1
  driver_leg_model #(.PullUp(1'b0)) u_zq_leg_pd (
    .code_i      (int'(zq_code_i)),
    .scale_i     (1.0),
    .pull_up_i   (!zq_phase_i),
    .pull_down_i (zq_phase_i),
    .g_s_o       (g_zq_pd_s)
  );

  driver_leg_model #(.PullUp(1'b1)) u_zq_leg_pu (
    .code_i      (int'(zq_code_i)),
    .scale_i     (pull_up_scale_i),
    .pull_up_i   (!zq_phase_i),
    .pull_down_i (zq_phase_i),
    .g_s_o       (g_zq_pu_s)
  );

  zq_model u_zq (
    .phase_i           (zq_phase_i),
    .code_i            (int'(zq_code_i)),
    .swap_i            (zq_swap_i),
    .trim_i            (zq_trim_i),
    .cal_i,
    .g_replica_s_i     (zq_phase_i ? g_zq_pd_s : g_zq_pu_s),
    .g_pull_up_cal_s_i (g_pu_s),
    .open_reference_i,
    .node_v_o          (zq_node_v),
    .cmp_o             (zq_cmp_o)
  );

  // strobe receiver
  dqs_rx_model u_dqs_rx (
    .dqs_i        (dqs_pad),
    .en_i         (dqs_rx_en_i),
    .gate_i       (dqs_gate_i),
    .extra_edge_i,
    .used_i       (|div_en_i),
    .strobe_o     (strobe),
    .gated_o      (strobe_gated)
  );

  logic [Bits-1:0]    slicer_clock;
  logic [Bits-1:0]    slicer_seen = '0;
  logic [Bits-1:0]    slicer_even = '0;
  logic [Bits-1:0]    slicer_odd = '1;
  real                inp_v [Bits][2];
  longint             tag [Bits][2];
  longint             word_tag [Bits];
  logic [Bits-1:0]    ck8_seen = '0;

  // reference of every slicer
  vref_dac_model #(.Clocks(Bits)) u_vref (.code_i(vref_code_i), .ck_i(slicer_clock), .cal_i, .vref_o(vref_v));

  // Sample the pad of every bit whose delayed strobe moved. One process serves all
  // bits, so that the pulse sum is compiled once. A slicer decides on the pad
  // voltage its clock-to-sample delay after the edge at its clock pin. The
  // channel's delay is far longer, so no bit launched after the edge reaches the
  // pad by then.
  always @(slicer_clock) begin
    for (int b = 0; b < Bits; b++) begin
      if (slicer_clock[b] != slicer_seen[b]) begin
        automatic int side = slicer_clock[b] ? 0 : 1;
        automatic real instant_ps = $realtime + fundq_params::slicer_sample_ps[side];
        inp_v[b][side] = cal_i ? vref_v : u_channel.pad_v(b, instant_ps);
        tag[b][side] = u_channel.ui_sampled(instant_ps);
      end
    end
    slicer_even = slicer_clock;
    slicer_odd = ~slicer_clock;
    slicer_seen = slicer_clock;
  end

  // receive path of each bit
  for (genvar b = 0; b < Bits; b++) begin : gen_bit
    logic [1:0] out;
    logic       ck_even;
    logic       ck_odd;
    real        inp_even;
    real        inp_odd;
    longint     tag_even;
    longint     tag_odd;
    logic       q_even;
    logic       q_odd;
    logic [7:0] word_even;
    logic [7:0] word_odd;
    longint     word_tag_even;
    longint     word_tag_odd;

    delay_line_model u_delay (
      .in_i             ({strobe_gated, strobe}),
      .code_i           (delay_code_i[b]),
      .shift_ps_i       (strobe_shift_ps_i),
      .even_adjust_ps_i (adjuster_ps(b, 0)),
      .odd_adjust_ps_i  (adjuster_ps(b, 1)),
      .out_o            (out)
    );

    assign slicer_clock[b] = out[0];
    assign ck_even = slicer_even[b];
    assign ck_odd = slicer_odd[b];
    assign inp_even = inp_v[b][0];
    assign inp_odd = inp_v[b][1];
    assign tag_even = tag[b][0];
    assign tag_odd = tag[b][1];

    slicer_model #(.Side(0)) u_slicer_even (
      .ck_i     (ck_even),
      .inp_i    (inp_even),
      .inm_i    (vref_v),
      .trim_i   (trim_i[b][0]),
      .cal_i,
      .seed_i   (seed_i + 2 * b),
      .q_o      (q_even),
      .trip_v_o (trip_v[b][0])
    );

    slicer_model #(.Side(1)) u_slicer_odd (
      .ck_i     (ck_odd),
      .inp_i    (inp_odd),
      .inm_i    (vref_v),
      .trim_i   (trim_i[b][1]),
      .cal_i,
      .seed_i   (seed_i + 2 * b + 1),
      .q_o      (q_odd),
      .trip_v_o (trip_v[b][1])
    );

    logic ck8e;

    div8_model u_div8 (.ck_i(out[1]), .en_i(div_en_i[b]), .ck8_o(ck8_o[b]), .ck8e_o(ck8e));

    demux8_model u_demux_even (
      .ck_i  (out[1]),
      .cks_i (~out[1]),
      .d_i   (q_even),
      .tag_i (tag_even),
      .ck8_i (ck8e),
      .q_o   (word_even),
      .tag_o (word_tag_even)
    );

    demux8_model u_demux_odd (
      .ck_i  (~out[1]),
      .cks_i (~out[1]),
      .d_i   (q_odd),
      .tag_i (tag_odd),
      .ck8_i (ck8e),
      .q_o   (word_odd),
      .tag_o (word_tag_odd)
    );

    // Bit 2k is even q[k] and bit 2k + 1 odd q[k]. When the strobe's high time is
    // shorter than demux8's retiming of ck8, the even word loads one clock late,
    // which is the ck8 race of the bit-order table.
    always_comb begin
      for (int k = 0; k < 8; k++) begin
        rx_word_o[b][2 * k] = word_even[k];
        rx_word_o[b][2 * k + 1] = word_odd[k];
      end
    end

    assign word_tag[b] = word_tag_odd > word_tag_even ? word_tag_odd : word_tag_even;
  end

  // latest UI handed over on each bit's ck8
  always @(ck8_o) begin
    for (int b = 0; b < Bits; b++) if (ck8_o[b] && !ck8_seen[b]) delivered_ui_o[b] = word_tag[b];
    ck8_seen = ck8_o;
  end

  // Read a corner's parameters before the first clock
  function automatic void load(string path);
    fundq_params::load(path);
    u_channel.prepare();
  endfunction

  // line output to the slicer's clock pin through the adjuster
  function automatic real adjuster_ps(int b, int side);
    return side == 0 ? fundq_params::dca_even_ps : fundq_params::dca_odd_ps[dca_code_i[b]];
  endfunction

  // Signed distance of a slicer's sampling instant from its eye centre, folded into one
  // UI. Call eye_profile(b) first for the bit's traffic at the present codes. The
  // profile folds every bit on one grid. An odd DQ UI that leaves late lengthens the
  // even UI before it and shortens itself, which moves both eye centres by half the
  // shift, while the strobe's late odd UI moves the odd slicer's edge alone.
  function automatic real sample_offset_ps(int b, int side, output real width_ps);
    real centre_ps;
    real instant_ps;
    real offset_ps;
    real ui_ps = fundq_params::ui_ps;
    centre_ps = u_channel.eye_centre_ps(b, vref_v + trip_v[b][side], width_ps);
    if (centre_ps < 0.0) return 1.0e9;
    centre_ps += 0.5 * fundq_params::ser_odd_ps[0];
    instant_ps = u_channel.dqs_delay_ps + strobe_shift_ps_i + fundq_params::slicer_sample_ps[side] +
                 adjuster_ps(b, side) + (side == 1 ? fundq_params::ser_odd_ps[1] + ser_odd_extra_ps_i : 0.0) +
                 (side == 0 ? fundq_params::strobe_even_ps[delay_code_i[b]] : fundq_params::strobe_odd_ps[delay_code_i[b]]);
    offset_ps = instant_ps - centre_ps;
    offset_ps -= ui_ps * $floor(offset_ps / ui_ps + 0.5);
    return offset_ps;
  endfunction

endmodule
