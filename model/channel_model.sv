// Driver, channel and termination as pulse responses

`timescale 1ps / 1fs

module channel_model #(
  parameter int Bits = 16
) (
  input  longint               index_i,
  input  real                  launch_ps_i,
  input  logic [Bits:0][7:0]   byte_i,
  input  real                  jitter_ps_i [Bits+1][8],
  input  logic                 drive_en_i,
  input  logic                 odt_en_i,
  input  logic [1:0]           tap_i,
  input  real                  g_pd_s_i,
  input  real                  g_pu_s_i,
  output logic                 dqs_o
);

  localparam int History = 4096;
  localparam int Slots = History - 1;
  localparam int Legs = 6;
  localparam int OdtLegs = 4;
  localparam int Dqs = Bits;
  localparam int PrbsPeriod = 127;
  localparam int EyeBits = 640;
  localparam int EyePhases = 84;
  localparam real EyeStepPs = 2.0;
  localparam real SignificantV = 20.0e-6;

  // transmitted history, UI n in slot n % History
  bit     level [Bits+1][History];
  real    share [Bits+1][History];
  real    launch_ps [Bits+1][History];
  longint newest = -1;
  real    first_launch_ps;

  // synthetic PRBS7 pattern of every DQ lane for the eye
  bit     eye_level [Bits][EyeBits];
  real    eye_min_one [Bits][EyePhases];
  real    eye_max_zero [Bits][EyePhases];
  real    eye_first_phase_ps;

  real    swing_nominal_v;
  real    peak_ps;
  real    dqs_delay_ps;
  int     nominal_pd;
  int     nominal_pu;
  int     span_bits;
  logic   dqs_level;

  transport_delay #(.Width(1)) u_dqs (.q_o(dqs_o));

  // Derive the figures of the loaded tables. The pulse tables belong to the leg codes
  // nearest the ZQ reference, which sets the nominal swing.
  function automatic void prepare();
    real best;
    nominal_pd = nearest_code(0, 1.0 / fundq_params::zq_ref_ohm);
    nominal_pu = nearest_code(1, 1.0 / fundq_params::zq_ref_ohm);
    swing_nominal_v = swing_v(fundq_params::leg_pd_g_s[nominal_pd], fundq_params::leg_pu_g_s[nominal_pu], 1'b1);
    span_bits = int'($ceil(last_significant() * fundq_params::pulse_step_ps / ui())) + 2;
    best = 0.0;
    peak_ps = 0.0;
    for (int k = 0; k < fundq_params::pulse_length; k++) begin
      if (fundq_params::pulse_v[k] < best) begin
        best = fundq_params::pulse_v[k];
        peak_ps = k * fundq_params::pulse_step_ps;
      end
    end
    if (!(best < 0.0)) $fatal(1, "channel_model: pulse_v never falls below zero");
    dqs_delay_ps = dqs_crossing_ps();
    newest = -1;
    dqs_level = 1'b0;
    for (int lane = 0; lane < Bits; lane++) begin
      for (int n = 0; n < EyeBits; n++) eye_level[lane][n] = prbs7((n + 8 * lane) % PrbsPeriod);
    end
    $display("channel_model: nominal codes pd %0d pu %0d, swing %.1f mV, pulse peak at %.1f ps, DQS crossing %.2f ps",
             nominal_pd, nominal_pu, swing_nominal_v * 1e3, peak_ps, dqs_delay_ps);
  endfunction

  // Sum no further back than the last sample of any pulse table above SignificantV,
  // which keeps the sum short on a table that ends in a long flat tail.
  function automatic int last_significant();
    for (int k = fundq_params::pulse_length - 1; k > 0; k--) begin
      if (magnitude(fundq_params::pulse_v[k]) > SignificantV || magnitude(fundq_params::xtalk_near_v[k]) > SignificantV ||
          magnitude(fundq_params::xtalk_far_v[k]) > SignificantV)
        return k + 1;
    end
    return 1;
  endfunction

  function automatic real ui();
    return fundq_params::ui_ps;
  endfunction

  function automatic int nearest_code(bit pull_up, real g_s);
    int best = 0;
    for (int code = 1; code < fundq_params::LegCodes; code++) begin
      if (magnitude(leg(pull_up, code) - g_s) < magnitude(leg(pull_up, best) - g_s)) best = code;
    end
    return best;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real leg(bit pull_up, int code);
    return pull_up ? fundq_params::leg_pu_g_s[code] : fundq_params::leg_pd_g_s[code];
  endfunction

  // swing of the POD divider, VDDQ * Gdrv / (Gdrv + Godt)
  function automatic real swing_v(real g_pd_s, real g_pu_s, logic odt_en);
    real g_drive = Legs * g_pd_s;
    real g_odt = odt_en ? OdtLegs * g_pu_s : 0.0;
    return fundq_params::vdd_v * g_drive / (g_drive + g_odt);
  endfunction

  function automatic real swing_scale();
    return swing_v(g_pd_s_i, g_pu_s_i, odt_en_i) / swing_nominal_v;
  endfunction

  function automatic real table_at(int which, real age_ps);
    real position = age_ps / fundq_params::pulse_step_ps;
    int k = int'($floor(position));
    real fraction = position - k;
    if (k < 0 || k + 1 >= fundq_params::pulse_length) return 0.0;
    case (which)
      0: return fundq_params::pulse_v[k] + fraction * (fundq_params::pulse_v[k + 1] - fundq_params::pulse_v[k]);
      1: return fundq_params::xtalk_near_v[k] + fraction * (fundq_params::xtalk_near_v[k + 1] - fundq_params::xtalk_near_v[k]);
      default: return fundq_params::xtalk_far_v[k] + fraction * (fundq_params::xtalk_far_v[k + 1] - fundq_params::xtalk_far_v[k]);
    endcase
  endfunction

  // pull-down share of a UI with (6 - m) legs on the bit and m on the inverse of the bit before
  function automatic real weight(bit low, bit previous_high, int legs_on_tap);
    return ((Legs - legs_on_tap) * real'(low) + legs_on_tap * real'(previous_high)) / Legs;
  endfunction

  // v(t) = high_v + sum_n d_n pulse(t - t_n) + crosstalk of both neighbours
  function automatic real pad_v(int lane, real t_ps);
    real sum = 0.0;
    int last = int'(newest);
    int first;
    int reached = int'($floor((t_ps - first_launch_ps) / ui())) + 1;
    bit near = lane != Dqs && lane > 0;
    bit far = lane != Dqs && lane < Bits - 1;
    real per_step = 1.0 / fundq_params::pulse_step_ps;

    // UIs launched by t, back over the pulse span
    if (reached < last) last = reached;
    first = last - span_bits;
    if (first < 0) first = 0;
    for (int n = last; n >= first; n--) begin
      int slot = n & Slots;
      for (int source = 0; source < 3; source++) begin
        int from = source == 0 ? lane : source == 1 ? lane - 1 : lane + 1;
        real weight_now;
        real position;
        int k;
        if (source == 1 && !near || source == 2 && !far) continue;
        weight_now = share[from][slot];
        if (weight_now == 0.0) continue;
        position = (t_ps - launch_ps[from][slot]) * per_step;
        k = int'($floor(position));
        if (k < 0 || k + 1 >= fundq_params::pulse_length) continue;
        position -= k;
        case (source)
          0: sum += weight_now * (fundq_params::pulse_v[k] + position * (fundq_params::pulse_v[k + 1] - fundq_params::pulse_v[k]));
          1: sum += weight_now * (fundq_params::xtalk_near_v[k] + position * (fundq_params::xtalk_near_v[k + 1] - fundq_params::xtalk_near_v[k]));
          default: sum += weight_now * (fundq_params::xtalk_far_v[k] + position * (fundq_params::xtalk_far_v[k + 1] - fundq_params::xtalk_far_v[k]));
        endcase
      end
    end
    return fundq_params::high_v + swing_scale() * sum;
  endfunction

  // UI index nearest a sampling instant, for tagging decisions
  function automatic longint ui_sampled(real t_ps);
    return longint'($floor((t_ps - first_launch_ps - peak_ps) / ui() + 0.5));
  endfunction

  function automatic bit prbs7(int n);
    bit bits [PrbsPeriod + 7];
    for (int k = 0; k < 7; k++) bits[k] = 1'b1;
    for (int k = 7; k <= n; k++) bits[k] = bits[k - 6] ^ bits[k - 7];
    return bits[n];
  endfunction

  // DQS rising crossing after the launch of a high bit, 1010 pattern, from the pulse table
  function automatic real dqs_crossing_ps();
    real previous = 0.0;
    for (real t = peak_ps - ui(); t <= peak_ps; t += 0.05) begin
      real diff = 0.0;
      for (int n = -span_bits; n <= span_bits; n++)
        diff += (n % 2 == 0 ? -1.0 : 1.0) * table_at(0, t - n * ui());
      if (t > peak_ps - ui() && previous < 0.0 && diff >= 0.0) return t;
      previous = diff;
    end
    $fatal(1, "channel_model: no DQS crossing found in the pulse table");
    return 0.0;
  endfunction

  // store each byte as it is launched, schedule the strobe crossings
  always @(index_i) begin
    if (index_i >= 0) begin
      if (index_i == 0) first_launch_ps = launch_ps_i;
      if (tap_i == 2'd3) $fatal(1, "channel_model: tap 3 is no setting of the driver");
      for (int i = 0; i < 8; i++) begin
        automatic int slot = int'(index_i + i) & Slots;
        automatic int earlier = int'(index_i + i - 1) & Slots;
        for (int lane = 0; lane <= Bits; lane++) begin
          level[lane][slot] = byte_i[lane][i];
          launch_ps[lane][slot] = launch_ps_i + i * ui() + jitter_ps_i[lane][i];
          if (!drive_en_i && lane != Dqs) share[lane][slot] = 0.0;
          else if (lane == Dqs) share[lane][slot] = real'(!byte_i[lane][i]);
          else share[lane][slot] = weight(!byte_i[lane][i], index_i + i == 0 || level[lane][earlier], int'(tap_i));
        end
        if (lane_changes(i)) begin
          dqs_level = byte_i[Dqs][i];
          u_dqs.schedule(byte_i[Dqs][i], launch_ps[Dqs][slot] + dqs_delay_ps);
        end
      end
      newest = index_i + 7;
    end
  end

  function automatic bit lane_changes(int i);
    return byte_i[Dqs][i] != dqs_level;
  endfunction

  // Find the eye of the PRBS7 pattern at every phase from peak - UI to peak + UI. The
  // pattern has no jitter, so each phase needs the cursors of the three tables once.
  // Later bits count too: at the late phases the next bit's pulse has already begun,
  // and that precursor closes the late side of the eye as it does in pad_v.
  function automatic void eye_profile(int lane);
    real scale = swing_scale();
    int  later_bits = int'($ceil((peak_ps + ui()) / ui()));
    real shares [3][EyeBits];
    real cursor [3][EyeBits];
    bit  present [3];

    if (span_bits + later_bits + PrbsPeriod >= EyeBits)
      $fatal(1, "channel_model: the pulse tables span %0d UIs, too many for the eye's %0d bits", span_bits + later_bits,
             EyeBits);

    // pull-down shares of the victim and both neighbours
    present[0] = 1'b1;
    present[1] = lane > 0;
    present[2] = lane < Bits - 1;
    for (int source = 0; source < 3; source++) begin
      int from = source == 0 ? lane : source == 1 ? lane - 1 : lane + 1;
      for (int n = 0; n < EyeBits; n++) begin
        shares[source][n] = present[source] ? weight(!eye_level[from][n], n == 0 || eye_level[from][n - 1], int'(tap_i)) : 0.0;
      end
    end

    eye_first_phase_ps = peak_ps - ui();
    for (int p = 0; p < EyePhases; p++) begin
      real phase = eye_first_phase_ps + p * EyeStepPs;
      real low = 1.0e9;
      real high = -1.0e9;
      for (int source = 0; source < 3; source++) begin
        for (int k = -later_bits; k <= span_bits; k++) cursor[source][k + later_bits] = table_at(source, phase + k * ui());
      end

      // pad voltage at this phase of each UI of one PRBS7 period
      for (int m = span_bits + 1; m < span_bits + 1 + PrbsPeriod; m++) begin
        real sum = 0.0;
        real v;
        for (int k = -later_bits; k <= span_bits; k++) begin
          int c = k + later_bits;
          sum += shares[0][m - k] * cursor[0][c] + shares[1][m - k] * cursor[1][c] + shares[2][m - k] * cursor[2][c];
        end
        v = fundq_params::high_v + scale * sum;
        if (eye_level[lane][m]) low = v < low ? v : low;
        else high = v > high ? v : high;
      end
      eye_min_one[lane][p] = low;
      eye_max_zero[lane][p] = high;
    end
  endfunction

  // Find the centre of the widest open phase run at one threshold, from the bit's launch.
  // A closed eye gives -1.
  function automatic real eye_centre_ps(int lane, real threshold_v, output real width_ps);
    int best_start = -1;
    int best_length = 0;
    int start = -1;
    for (int p = 0; p <= EyePhases; p++) begin
      bit open = p < EyePhases && eye_min_one[lane][p] > threshold_v && eye_max_zero[lane][p] < threshold_v;
      if (open && start < 0) start = p;
      if (!open && start >= 0) begin
        if (p - start > best_length) begin
          best_length = p - start;
          best_start = start;
        end
        start = -1;
      end
    end
    width_ps = best_length * EyeStepPs;
    if (best_start < 0) return -1.0;
    return eye_first_phase_ps + (best_start + 0.5 * (best_length - 1)) * EyeStepPs;
  endfunction

endmodule
