// StrongARM slicer

`timescale 1ps / 1fs

module slicer_model #(
  parameter int  Side = 0,
  parameter real NoiseV = 1.0e-3
) (
  input  logic       ck_i,
  input  real        inp_i,
  input  real        inm_i,
  input  logic [6:0] trim_i,
  input  logic       cal_i,
  input  longint     seed_i,
  output logic       q_o,
  output real        trip_v_o
);

  // The trip tables were measured with clock phases of one UI. A phase under three
  // quarters of that leaves regeneration or reset outside what was characterised.
  localparam real PhaseFraction = 0.75;

  longint unsigned state;
  bit seeded = 0;
  real edge_ps = -1.0e9;

  // trip = offset + T(trim), signed sign-magnitude code
  always_comb begin
    trip_v_o = fundq_params::slicer_offset_v[Side] + fundq_params::trim_v[signed_trim(trim_i) + 63];
  end

  // each clock phase long enough to decide and reset
  always @(ck_i) begin
    if (edge_ps >= 0.0 && $realtime - edge_ps < PhaseFraction * fundq_params::ui_ps)
      fundq_params::assertion_failed("slicer.clock_phase",
                                     $sformatf("%s phase of %.1f ps", ck_i ? "reset" : "decision", $realtime - edge_ps));
    edge_ps = $realtime;
  end

  // decide on the rising clock, input noise added
  always @(posedge ck_i) begin
    real differential_v;
    if (!seeded) begin
      state = seed_i ^ 64'h9E3779B97F4A7C15;
      seeded = 1;
    end
    differential_v = cal_i ? 0.0 : inp_i - inm_i;
    q_o <= differential_v + NoiseV * gaussian() > trip_v_o;
  end

  function automatic int signed_trim(logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

endmodule
