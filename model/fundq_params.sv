// Model parameters of one corner

`timescale 1ps / 1fs

package fundq_params;

  localparam int LegCodes = 64;
  localparam int TrimCodes = 127;
  localparam int VrefCodes = 64;
  localparam int DelayCodes = 128;
  localparam int DcaCodes = 16;
  localparam int DcaMid = 8;
  localparam int PulseMax = 8192;
  localparam real UiNominalPs = 83.333;

  real vdd_v;
  real ui_ps;
  real leg_pd_g_s [LegCodes];
  real leg_pu_g_s [LegCodes];
  real leg_pd_flat_pct;
  real leg_pu_flat_pct;
  real zq_ref_ohm;
  real zq_offset_v;
  real slicer_offset_v [2];
  real slicer_sample_ps [2];
  real trim_v [TrimCodes];
  real vref_v [VrefCodes];
  real strobe_even_ps [DelayCodes];
  real strobe_odd_ps [DelayCodes];
  real dqs_settle_ns;
  real delay_min_pulse_ps;
  real div8_restart_cycles;
  real div8_ck8_ps;
  real demux8_margin_ps;
  real ser_jitter_pp_ps;
  real ser_odd_ps [2];
  real dca_even_ps;
  real dca_odd_ps [DcaCodes];
  real pulse_step_ps;
  real pulse_v [PulseMax];
  real xtalk_near_v [PulseMax];
  real xtalk_far_v [PulseMax];
  int pulse_length;
  real high_v;
  string source;

  // entries seen, per name and index
  bit seen [string][int];

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      if (!(text.getc(i) inside {["0":"9"]}) && !(i == 0 && text.getc(i) == "-")) return 0;
    end
    return text != "-";
  endfunction

  // [sign] digits [. digits] [e [sign] digits], with digits on at least one side of the point
  function automatic bit is_number(string text);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;
    if (i < text.len() && text.getc(i) inside {"+", "-"}) i++;
    while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin
      i++;
      mantissa++;
    end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin
        i++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && text.getc(i) inside {"e", "E"}) begin
      i++;
      if (i < text.len() && text.getc(i) inside {"+", "-"}) i++;
      while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin
        i++;
        exponent++;
      end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int table_size(string name);
    case (name)
      "leg_pd_g_s", "leg_pu_g_s", "vref_v": return 64;
      "trim_v": return TrimCodes;
      "strobe_even_ps", "strobe_odd_ps": return DelayCodes;
      "dca_odd_ps": return DcaCodes;
      "slicer_offset_v", "slicer_sample_ps", "ser_odd_ps": return 2;
      "pulse_v", "xtalk_near_v", "xtalk_far_v": return PulseMax;
      "vdd_v", "ui_ps", "leg_pd_flat_pct", "leg_pu_flat_pct", "zq_ref_ohm", "zq_offset_v",
      "dqs_settle_ns", "delay_min_pulse_ps", "div8_restart_cycles", "div8_ck8_ps", "demux8_margin_ps",
      "ser_jitter_pp_ps", "dca_even_ps", "pulse_step_ps", "high_v": return 1;
      default: return 0;
    endcase
  endfunction

  function automatic void store(string name, int index, real value);
    case (name)
      "vdd_v": vdd_v = value;
      "ui_ps": ui_ps = value;
      "leg_pd_g_s": leg_pd_g_s[index] = value;
      "leg_pu_g_s": leg_pu_g_s[index] = value;
      "leg_pd_flat_pct": leg_pd_flat_pct = value;
      "leg_pu_flat_pct": leg_pu_flat_pct = value;
      "zq_ref_ohm": zq_ref_ohm = value;
      "zq_offset_v": zq_offset_v = value;
      "slicer_offset_v": slicer_offset_v[index] = value;
      "slicer_sample_ps": slicer_sample_ps[index] = value;
      "trim_v": trim_v[index] = value;
      "vref_v": vref_v[index] = value;
      "strobe_even_ps": strobe_even_ps[index] = value;
      "strobe_odd_ps": strobe_odd_ps[index] = value;
      "dqs_settle_ns": dqs_settle_ns = value;
      "delay_min_pulse_ps": delay_min_pulse_ps = value;
      "div8_restart_cycles": div8_restart_cycles = value;
      "div8_ck8_ps": div8_ck8_ps = value;
      "demux8_margin_ps": demux8_margin_ps = value;
      "ser_jitter_pp_ps": ser_jitter_pp_ps = value;
      "ser_odd_ps": ser_odd_ps[index] = value;
      "dca_even_ps": dca_even_ps = value;
      "dca_odd_ps": dca_odd_ps[index] = value;
      "pulse_step_ps": pulse_step_ps = value;
      "pulse_v": pulse_v[index] = value;
      "xtalk_near_v": xtalk_near_v[index] = value;
      "xtalk_far_v": xtalk_far_v[index] = value;
      "high_v": high_v = value;
      default: ;
    endcase
  endfunction

  // block-model assertions
  int assertion_failures = 0;
  int assertions_by_name [string];

  // Count a violated assertion and print its first three occurrences. The run goes on,
  // so that training still ends with its figures and the bench judges the count. Call
  // it only when the assertion fails, because formatting the detail on every clock
  // edge doubles the logic bench's CPU.
  function automatic void assertion_failed(string name, string detail);
    assertion_failures++;
    if (!assertions_by_name.exists(name)) assertions_by_name[name] = 0;
    assertions_by_name[name]++;
    if (assertions_by_name[name] <= 3) $display("assertion %s FAIL at %.1f ps : %s", name, $realtime, detail);
  endfunction

  // Stop the run on a parameter fault, so that no table is clamped or guessed
  function automatic void fail(string message);
    $fatal(1, "fundq_params: %s: %s", source, message);
  endfunction

  function automatic void require_all(string name, int count);
    for (int i = 0; i < count; i++) begin
      if (!seen[name].exists(i)) fail($sformatf("%s has no entry at index %0d", name, i));
    end
  endfunction

  function automatic int length_of(string name);
    int last = -1;
    if (!seen.exists(name)) fail($sformatf("missing %s", name));
    foreach (seen[name][i]) if (i > last) last = i;
    require_all(name, last + 1);
    return last + 1;
  endfunction

  function automatic void check_rising(string name, real values [$]);
    for (int i = 1; i < values.size(); i++) begin
      if (!(values[i] > values[i - 1]))
        fail($sformatf("%s is not monotonic rising at index %0d (%g after %g)", name, i,
                       values[i], values[i - 1]));
    end
  endfunction

  function automatic void check_positive(string name, real value);
    if (!(value > 0.0)) fail($sformatf("%s must be positive, read %g", name, value));
  endfunction

  function automatic void load(string path);
    int fd;
    int number = 0;
    string line;
    string names [$] = '{"vdd_v", "ui_ps", "leg_pd_g_s", "leg_pu_g_s", "leg_pd_flat_pct",
                         "leg_pu_flat_pct", "zq_ref_ohm", "zq_offset_v", "slicer_offset_v",
                         "slicer_sample_ps", "trim_v", "vref_v", "strobe_even_ps", "strobe_odd_ps",
                         "dqs_settle_ns", "delay_min_pulse_ps", "div8_restart_cycles", "div8_ck8_ps",
                         "demux8_margin_ps", "ser_jitter_pp_ps", "ser_odd_ps", "dca_even_ps", "dca_odd_ps",
                         "pulse_step_ps", "pulse_v",
                         "xtalk_near_v", "xtalk_far_v", "high_v"};
    real values [$];
    int near_length;
    int far_length;

    source = path;
    seen.delete();
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the file");

    // read every line as name, index, value
    while ($fgets(line, fd) > 0) begin
      string fields [$];
      string word = "";
      int index;
      int size;
      number++;
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line.getc(i))) begin
          if (word.len() > 0) fields.push_back(word);
          word = "";
        end else begin
          word = {word, $sformatf("%c", line.getc(i))};
        end
      end
      if (fields.size() == 0 || fields[0].getc(0) == "#") continue;
      if (fields.size() != 3 || !is_integer(fields[1]) || !is_number(fields[2]))
        fail($sformatf("line %0d is not 'name index value': %s", number, line));
      size = table_size(fields[0]);
      if (size == 0) fail($sformatf("line %0d: unknown name %s", number, fields[0]));
      index = fields[1].atoi();
      if (index < 0 || index >= size)
        fail($sformatf("line %0d: index %0d of %s is outside 0..%0d", number, index, fields[0],
                       size - 1));
      if (seen.exists(fields[0]) && seen[fields[0]].exists(index))
        fail($sformatf("line %0d: %s %0d given twice", number, fields[0], index));
      seen[fields[0]][index] = 1;
      store(fields[0], index, fields[2].atoreal());
    end
    $fclose(fd);

    // every name present, every table whole
    foreach (names[i]) begin
      if (!seen.exists(names[i])) fail($sformatf("missing %s", names[i]));
    end
    foreach (names[i]) begin
      if (names[i] inside {"pulse_v", "xtalk_near_v", "xtalk_far_v"}) continue;
      require_all(names[i], table_size(names[i]));
    end
    pulse_length = length_of("pulse_v");
    near_length = length_of("xtalk_near_v");
    far_length = length_of("xtalk_far_v");
    if (near_length != pulse_length || far_length != pulse_length)
      fail($sformatf("pulse tables differ in length (%0d, %0d, %0d)", pulse_length, near_length,
                     far_length));
    if (pulse_length < 2) fail("pulse_v holds fewer than two samples");

    // monotonic tables
    values = {};
    foreach (leg_pd_g_s[i]) values.push_back(leg_pd_g_s[i]);
    check_rising("leg_pd_g_s", values);
    values = {};
    foreach (leg_pu_g_s[i]) values.push_back(leg_pu_g_s[i]);
    check_rising("leg_pu_g_s", values);
    values = {};
    foreach (trim_v[i]) values.push_back(trim_v[i]);
    check_rising("trim_v", values);
    values = {};
    foreach (vref_v[i]) values.push_back(vref_v[i]);
    check_rising("vref_v", values);
    values = {};
    foreach (dca_odd_ps[i]) values.push_back(dca_odd_ps[i]);
    check_rising("dca_odd_ps", values);

    // scalars in range
    check_positive("vdd_v", vdd_v);
    check_positive("zq_ref_ohm", zq_ref_ohm);
    check_positive("pulse_step_ps", pulse_step_ps);
    check_positive("high_v", high_v);
    check_positive("delay_min_pulse_ps", delay_min_pulse_ps);
    check_positive("leg_pd_g_s 0", leg_pd_g_s[0]);
    check_positive("leg_pu_g_s 0", leg_pu_g_s[0]);
    if (ui_ps < 0.999 * UiNominalPs || ui_ps > 1.001 * UiNominalPs)
      fail($sformatf("ui_ps %g is not the 83.333 ps UI", ui_ps));
    if (div8_restart_cycles < 1 || div8_restart_cycles != $floor(div8_restart_cycles))
      fail($sformatf("div8_restart_cycles %g is not a whole count of one or more", div8_restart_cycles));
    if (dqs_settle_ns < 0) fail("dqs_settle_ns is negative");
    if (ser_jitter_pp_ps < 0) fail("ser_jitter_pp_ps is negative");
    foreach (ser_odd_ps[i]) begin
      if (ser_odd_ps[i] < -0.25 * ui_ps || ser_odd_ps[i] > 0.25 * ui_ps)
        fail($sformatf("ser_odd_ps %0d at %g ps is beyond a quarter UI", i, ser_odd_ps[i]));
    end
    if (trim_v[63] != 0.0) fail($sformatf("trim_v at code 0 (index 63) is %g, not 0", trim_v[63]));
    foreach (strobe_even_ps[i]) begin
      if (!(strobe_even_ps[i] > 0.0) || !(strobe_odd_ps[i] > 0.0))
        fail($sformatf("strobe delay at code %0d is not positive", i));
    end
    $display("fundq_params: read %0d lines of %s, pulse tables of %0d samples", number, path,
             pulse_length);
  endfunction

endpackage
