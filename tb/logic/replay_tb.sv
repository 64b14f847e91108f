// Model replay of a lane's bits

`timescale 1ps / 1fs

module replay_tb;

  localparam int Lanes = 3;
  localparam int MaxBits = 65536;
  localparam real SampleStepPs = 1.0;

  longint             index = -8;
  real                launch_ps;
  logic [Lanes:0][7:0] bytes = '0;
  real                jitter_ps [Lanes+1][8];
  logic [5:0]         code_pd;
  logic [5:0]         code_pu;
  logic [1:0]         tap;
  real                g_pd_s;
  real                g_pu_s;
  logic               dqs;

  driver_leg_model #(.PullUp(1'b0)) u_leg_pd (.code_i(code_pd), .scale_i(1.0), .g_s_o(g_pd_s));
  driver_leg_model #(.PullUp(1'b1)) u_leg_pu (.code_i(code_pu), .scale_i(1.0), .g_s_o(g_pu_s));

  // victim on lane 1, near aggressor on lane 0, far aggressor on lane 2
  channel_model #(.Bits(Lanes)) u_channel (
    .index_i     (index),
    .launch_ps_i (launch_ps),
    .byte_i      (bytes),
    .jitter_ps_i (jitter_ps),
    .drive_en_i  (1'b1),
    .odt_en_i    (1'b1),
    .tap_i       (tap),
    .g_pd_s_i    (g_pd_s),
    .g_pu_s_i    (g_pu_s),
    .dqs_o       (dqs)
  );

  initial begin
    string params;
    real threshold_v;

    foreach (jitter_ps[lane, i]) jitter_ps[lane][i] = 0.0;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "replay: no +params=FILE");
    fundq_params::load(params);
    u_channel.prepare();
    if ($test$plusargs("check_only")) begin
      $display("replay: parameters pass every check");
      $finish;
    end else if ($value$plusargs("eye_threshold=%f", threshold_v)) begin
      eye_at(threshold_v);
    end else begin
      replay_bits();
    end
  end

  // read the leg codes and the tap
  task automatic read_settings();
    int value;
    if (!$value$plusargs("code_pd=%d", value)) $fatal(1, "replay: no +code_pd=");
    code_pd = value[5:0];
    if (value < 0 || value > 63) $fatal(1, "replay: code_pd %0d outside 0..63", value);
    if (!$value$plusargs("code_pu=%d", value)) $fatal(1, "replay: no +code_pu=");
    if (value < 0 || value > 63) $fatal(1, "replay: code_pu %0d outside 0..63", value);
    code_pu = value[5:0];
    if (!$value$plusargs("tap=%d", value)) $fatal(1, "replay: no +tap=");
    if (value < 0 || value > 2) $fatal(1, "replay: tap %0d outside 0..2", value);
    tap = value[1:0];
  endtask

  // centre and width of the victim's PRBS7 eye at one threshold
  task automatic eye_at(real threshold_v);
    real centre_ps;
    real width_ps;
    read_settings();
    #1;
    u_channel.eye_profile(1);
    centre_ps = u_channel.eye_centre_ps(1, threshold_v, width_ps);
    if (centre_ps < 0.0) $display("replay: eye closed at %.4f V", threshold_v);
    else $display("replay: eye centre %.4f ps width %.4f ps at %.4f V", centre_ps, width_ps, threshold_v);
    $finish;
  endtask

  task automatic replay_bits();
    string bits_path;
    string out_path;
    real phase_ps;
    int count = 0;
    int fd;
    bit victim [MaxBits];
    bit near [MaxBits];
    bit far [MaxBits];
    real stop_ps;

    // settings
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "replay: no +bits=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "replay: no +out=FILE");
    if (!$value$plusargs("phase_ps=%f", phase_ps)) $fatal(1, "replay: no +phase_ps=");
    read_settings();

    // bits, one line of victim near far
    fd = $fopen(bits_path, "r");
    if (fd == 0) $fatal(1, "replay: cannot open %s", bits_path);
    while (!$feof(fd)) begin
      int v;
      int n;
      int f;
      if ($fscanf(fd, "%d %d %d\n", v, n, f) != 3) break;
      if (count >= MaxBits) $fatal(1, "replay: more than %0d bits", MaxBits);
      victim[count] = v[0];
      near[count] = n[0];
      far[count] = f[0];
      count++;
    end
    $fclose(fd);
    if (count == 0 || count % 8 != 0) $fatal(1, "replay: %0d bits, a whole number of bytes is needed", count);

    // launch every byte
    #1;
    for (int k = 0; k < count / 8; k++) begin
      for (int i = 0; i < 8; i++) begin
        bytes[0][i] = near[8 * k + i];
        bytes[1][i] = victim[8 * k + i];
        bytes[2][i] = far[8 * k + i];
      end
      launch_ps = phase_ps + 8 * k * fundq_params::ui_ps;
      index = 8 * k;
      #1;
    end

    // pad voltage every picosecond
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "replay: cannot write %s", out_path);
    stop_ps = phase_ps + count * fundq_params::ui_ps;
    for (real t = 0.0; t <= stop_ps; t += SampleStepPs)
      $fwrite(fd, "%.1f %.9e\n", t, u_channel.pad_v(1, t));
    $fclose(fd);
    $display("replay: %0d bits, %0d samples to %s", count, int'(stop_ps / SampleStepPs) + 1, out_path);
    $finish;
  endtask

endmodule
