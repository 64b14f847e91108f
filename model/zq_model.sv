// ZQ replica and comparator

`timescale 1ps / 1fs

module zq_model (
  input  logic       phase_i,
  input  int         code_i,
  input  logic       swap_i,
  input  logic [6:0] trim_i,
  input  logic       cal_i,
  input  real        g_replica_s_i,
  input  real        g_pull_up_cal_s_i,
  input  logic       open_reference_i,
  output real        node_v_o,
  output logic       cmp_o
);

  // The replica node is within 1 mV 161 ps after a step of the pull-up leg from code 0
  // to 32 against 240 ohm on the pad at ss, from a transient of the leg and pad alone.
  // The comparator, a slicer instance, then decides on its next clock edge, 167 ps
  // apart at the 6 GHz of its characterisation, and its output takes 55 ps more.
  localparam real SettlePs = 500.0;

  // The logic reads the comparator through a two-flop synchroniser on the word clock.
  localparam real ReadLatencyPs = 2.0e6 / 750.0;

  real g_reference;
  real trip_v;
  real differential_v;
  real changed_ps = -1.0e12;
  real earlier_ps = -1.0e12;
  real moved_ps = -1.0e12;
  int  code_held = 0;

  // replica node of the POD divider
  always_comb begin
    g_reference = open_reference_i ? 0.0 : 1.0 / fundq_params::zq_ref_ohm;
    if (!phase_i)
      node_v_o = fundq_params::vdd_v * g_replica_s_i / (g_replica_s_i + g_reference);
    else
      node_v_o = fundq_params::vdd_v * g_pull_up_cal_s_i / (g_pull_up_cal_s_i + g_replica_s_i);
  end

  // comparator against 0.5 VDDQ, inputs exchanged by the swap
  always_comb begin
    trip_v = fundq_params::zq_offset_v + fundq_params::trim_v[signed_trim(trim_i) + 63];
    if (cal_i) differential_v = 0.0;
    else if (swap_i) differential_v = 0.5 * fundq_params::vdd_v - node_v_o;
    else differential_v = node_v_o - 0.5 * fundq_params::vdd_v;
    cmp_o = differential_v > trip_v;
  end

  // replica code inside the finger trim
  always @(code_i) begin
    if (code_i < 0 || code_i >= fundq_params::LegCodes)
      fundq_params::assertion_failed("zq.code_range",
                                     $sformatf("replica at code %0d, the trim has %0d codes", code_i,
                                               fundq_params::LegCodes));
  end

  // Within a search the logic moves the replica only after it has read the comparator,
  // so every move must come at least the settle and the read latency after the last
  // change of the comparator's inputs. The logic parks the replica at code 0, and a move
  // from there starts a search on no reading. A move sooner than the read latency
  // cannot rest on a reading of this step either, and is a search stopped at its time-out.
  initial forever begin
    real since_ps;
    @(phase_i or code_i or swap_i);
    since_ps = $realtime - ($realtime == changed_ps ? earlier_ps : changed_ps);
    if ($realtime != moved_ps && code_held != 0 && since_ps >= ReadLatencyPs &&
        since_ps < SettlePs + ReadLatencyPs)
      fundq_params::assertion_failed("zq.cmp_settled",
                                     $sformatf("replica moved from code %0d to %0d %.1f ps after the last change, read at %.1f ps",
                                               code_held, code_i, since_ps, since_ps - ReadLatencyPs));
    moved_ps = $realtime;
    code_held = code_i;
    note_change();
  end

  // Wait in a loop, as the reference DAC's model does, because Verilator would run a
  // bare always block here as logic of its inputs.
  initial forever begin
    @(trim_i or cal_i or g_pull_up_cal_s_i);
    note_change();
  end

  // Keep the change before the present instant too, because a code, phase and
  // calibrated pull-up that change on one clock edge arrive one after the other.
  function automatic void note_change();
    if ($realtime != changed_ps) begin
      earlier_ps = changed_ps;
      changed_ps = $realtime;
    end
  endfunction

  function automatic int signed_trim(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

endmodule
