// ZQ replica and comparator

`timescale 1ps / 1fs

module zq_model (
  input  logic       phase_i,
  input  logic [5:0] code_i,
  input  logic       swap_i,
  input  logic [6:0] trim_i,
  input  logic       cal_i,
  input  real        g_replica_s_i,
  input  real        g_pull_up_cal_s_i,
  input  logic       open_reference_i,
  output real        node_v_o,
  output logic       cmp_o
);

  real g_reference;
  real trip_v;
  real differential_v;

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

  function automatic int signed_trim(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

endmodule
