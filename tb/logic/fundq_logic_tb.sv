// Logic bench around the slice model

`timescale 1ps / 1fs

module fundq_logic_tb import fundq_pkg::*; ();

  localparam real FastHalfPs = 1.0e6 / 1500.0 / 2.0;
  localparam real WordPs = 1.0e6 / 750.0;
  localparam real CentreToleranceUi = 0.1;
  localparam int  TrafficWords = 256;
  localparam int  WakeCheckWords = 64;
  localparam real WakeShiftPs = -10.0;
  localparam real DriftPs [2] = '{-10.0, 10.0};
  localparam real SyncEdgePs = 4.0;
  localparam int  WakeBoundWords = 750;
  localparam real SlicerNoiseV = 1.0e-3;
  localparam real OddSplitPs = 12.0;
  localparam real AlignToleranceUi = 0.05;

  // logic ports
  logic                      clk = 1'b0;
  logic                      clk_fast = 1'b0;
  logic                      rst_n = 1'b0;
  logic                      reg_we = 1'b0;
  logic [7:0]                reg_addr = '0;
  logic [31:0]               reg_wdata = '0;
  logic [31:0]               reg_rdata;
  logic [NBITS-1:0][7:0]     tx_byte;
  logic [7:0]                dqs_byte;
  logic [1:0]                tap;
  logic [5:0]                code_pu;
  logic [5:0]                code_pd;
  logic                      dq_drive_en;
  logic                      dq_odt_en;
  logic                      zq_phase;
  logic [5:0]                zq_code;
  logic                      zq_swap;
  logic                      zq_cmp;
  logic [5:0]                vref_code;
  logic                      cal;
  logic [NBITS-1:0][1:0][6:0] trim;
  logic [6:0]                zq_trim;
  logic [NBITS-1:0][6:0]     delay_code;
  logic [NBITS-1:0][3:0]     dca_code;
  logic [NBITS-1:0]          div_en;
  logic                      dqs_rx_en;
  logic                      dqs_gate;
  logic [NBITS-1:0]          ck8;
  logic [NBITS-1:0]          ck8_stopped = '0;
  logic [NBITS-1:0]          ck8_logic;
  logic [NBITS-1:0][15:0]    rx_word;
  logic [NBITS-1:0][15:0]    rx_word_logic;
  logic [NBITS-1:0]          rx_valid;

  // model controls
  longint                    seed = 3;
  logic                      open_reference = 1'b0;
  real                       pull_up_scale = 1.0;
  real                       strobe_shift_ps = 0.0;
  real                       ser_odd_extra_ps = 0.0;
  bit                        odd_hold = 1'b0;
  logic                      extra_edge = 1'b0;
  longint                    delivered_ui [NBITS];

  int                        checks = 0;
  int                        failures = 0;
  string                     case_name = "cold";
  int                        tap_setting = 1;
  int                        deskew_words = 0;
  int                        offset_words = 0;
  real                       wake_row_ns = 0.0;
  int                        cal_words [NBITS];

  // codes against model time, with +trace
  bit                        tracing = 0;

  initial tracing = $test$plusargs("trace");

  always @(zq_code) if (tracing) $display("trace %.4f zq_code %0d", $realtime * 1e-6, zq_code);
  always @(code_pu) if (tracing) $display("trace %.4f code_pu %0d", $realtime * 1e-6, code_pu);
  always @(code_pd) if (tracing) $display("trace %.4f code_pd %0d", $realtime * 1e-6, code_pd);
  always @(vref_code) if (tracing) $display("trace %.4f vref_code %0d", $realtime * 1e-6, vref_code);
  always @(zq_trim) if (tracing) $display("trace %.4f zq_trim %0d", $realtime * 1e-6, signed_trim(zq_trim));
  always @(trim[0][0]) if (tracing) $display("trace %.4f trim_even_0 %0d", $realtime * 1e-6, signed_trim(trim[0][0]));
  always @(trim[0][1]) if (tracing) $display("trace %.4f trim_odd_0 %0d", $realtime * 1e-6, signed_trim(trim[0][1]));
  always @(delay_code[0]) if (tracing) $display("trace %.4f delay_code_0 %0d", $realtime * 1e-6, delay_code[0]);

  // words of every bit as the model hands them over, for a check independent of the logic
  logic [15:0]               captured [NBITS][$];
  bit                        capturing = 0;

  fundq_logic u_logic (
    .clk_i         (clk),
    .clk_fast_i    (clk_fast),
    .rst_ni        (rst_n),
    .reg_we_i      (reg_we),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_rdata_o   (reg_rdata),
    .tx_byte_o     (tx_byte),
    .dqs_byte_o    (dqs_byte),
    .tap_o         (tap),
    .code_pu_o     (code_pu),
    .code_pd_o     (code_pd),
    .dq_drive_en_o (dq_drive_en),
    .dq_odt_en_o   (dq_odt_en),
    .zq_phase_o    (zq_phase),
    .zq_code_o     (zq_code),
    .zq_swap_o     (zq_swap),
    .zq_cmp_i      (zq_cmp),
    .vref_code_o   (vref_code),
    .cal_o         (cal),
    .trim_o        (trim),
    .zq_trim_o     (zq_trim),
    .delay_code_o  (delay_code),
    .dca_code_o    (dca_code),
    .div_en_o      (div_en),
    .dqs_rx_en_o   (dqs_rx_en),
    .dqs_gate_o    (dqs_gate),
    .ck8_i         (ck8_logic),
    .rx_word_i     (rx_word_logic),
    .rx_valid_o    (rx_valid)
  );

  fundq_slice_model #(.Bits(NBITS)) u_model (
    .clk_fast_i        (clk_fast),
    .tx_byte_i         (tx_byte),
    .dqs_byte_i        (dqs_byte),
    .tap_i             (tap),
    .code_pu_i         (code_pu),
    .code_pd_i         (code_pd),
    .dq_drive_en_i     (dq_drive_en),
    .dq_odt_en_i       (dq_odt_en),
    .zq_phase_i        (zq_phase),
    .zq_code_i         (zq_code),
    .zq_swap_i         (zq_swap),
    .zq_cmp_o          (zq_cmp),
    .vref_code_i       (vref_code),
    .cal_i             (cal),
    .trim_i            (trim),
    .zq_trim_i         (zq_trim),
    .delay_code_i      (delay_code),
    .dca_code_i        (dca_code),
    .div_en_i          (div_en),
    .dqs_rx_en_i       (dqs_rx_en),
    .dqs_gate_i        (dqs_gate),
    .ck8_o             (ck8),
    .rx_word_o         (rx_word),
    .seed_i            (seed),
    .open_reference_i  (open_reference),
    .pull_up_scale_i   (pull_up_scale),
    .strobe_shift_ps_i (strobe_shift_ps),
    .ser_odd_extra_ps_i (ser_odd_extra_ps),
    .extra_edge_i      (extra_edge),
    .delivered_ui_o    (delivered_ui)
  );

  // clocks from one source, the word clock rising with every other fast edge
  initial begin
    longint edge_count = 0;
    @(posedge started);
    forever begin
      edge_count++;
      #(edge_count * FastHalfPs - $realtime);
      clk_fast = ~clk_fast;
      if (edge_count % 2 == 1) clk = ~clk;
    end
  end

  logic started = 1'b0;

  // In the wake_drift case each bit's ck8 and word reach the logic through a delay
  // of the bench's own, which sets where ck8 falls against the word clock.
  logic [NBITS-1:0]       ck8_late;
  logic [NBITS-1:0][15:0] rx_word_late;
  real                    ck8_delay_ps [NBITS];
  real                    ck8_logic_rise_ps [NBITS];
  real                    ck8_target_ps [NBITS];
  bit                     ck8_delayed = 0;
  bit                     spreading = 0;

  for (genvar b = 0; b < NBITS; b++) begin : g_late
    transport_delay #(.Width(17)) u_late (.q_o({ck8_late[b], rx_word_late[b]}));
    bit restarted = 0;

    initial ck8_delay_ps[b] = 0.0;

    // The delay is set once, from 0, at the first ck8 edge after deskew's final
    // restart, so every edge queued before it leaves first.
    always @(posedge div_en[b]) if (spreading && u_logic.u_deskew.final_q) restarted = 1;

    always @(ck8[b] or rx_word[b]) begin
      if (ck8_delayed) begin
        if (ck8[b] && restarted) begin
          real move_ps;
          move_ps = ck8_target_ps[b] - after_word_edge($realtime);
          ck8_delay_ps[b] = move_ps - WordPs * $floor(move_ps / WordPs);
          restarted = 0;
        end
        u_late.schedule({ck8[b], rx_word[b]}, $realtime + ck8_delay_ps[b]);
      end
    end

    always @(posedge ck8_logic[b]) ck8_logic_rise_ps[b] = $realtime;

    assign rx_word_logic[b] = ck8_delayed ? rx_word_late[b] : rx_word[b];
  end

  // a bit whose strobe stops
  assign ck8_logic = (ck8_delayed ? ck8_late : ck8) & ~ck8_stopped;

  // Count words that reach each bit during offset calibration, and capture words
  // while asked to. One process serves every bit to keep the event list short.
  logic [NBITS-1:0] ck8_seen = '0;

  initial foreach (cal_words[b]) cal_words[b] = 0;

  always @(ck8) begin
    for (int b = 0; b < NBITS; b++) begin
      if (ck8[b] && !ck8_seen[b]) begin
        if (cal) cal_words[b]++;
        if (capturing) captured[b].push_back(rx_word[b]);
      end
    end
    ck8_seen = ck8;
  end

  // stop at twice the longest register time-out, counted as a failure
  initial begin
    real bound_ps;
    @(posedge started);
    bound_ps = 2.0 * WordPs * real'(max3(ZQ_TIMEOUT_RESET, WAKE_TIMEOUT_RESET, TRAIN_TIMEOUT_RESET));
    #(bound_ps);
    check("bound", 1'b0, $sformatf("the run reached its bound of %.1f us in model time", bound_ps * 1e-6));
    if (case_name == "open_reference") figure("open_reference_flagged", 0);
    finish();
  end

  function automatic int max3(int a, int b, int c);
    int m = a > b ? a : b;
    return m > c ? m : c;
  endfunction

  function automatic void check(string name, bit pass, string detail);
    checks++;
    if (!pass) failures++;
    $display("check %s.%s = %s : %s", case_name, name, pass ? "pass" : "FAIL", detail);
  endfunction

  function automatic void figure(string name, real value);
    $display("figure %s = %.6g", name, value);
  endfunction

  task automatic finish();
    foreach (fundq_params::assertions_by_name[name])
      $display("note assertion %s fired %0d times", name, fundq_params::assertions_by_name[name]);
    check("model_assertions", fundq_params::assertion_failures == 0,
          $sformatf("%0d violated assertions in the block models", fundq_params::assertion_failures));
    $display("case %s done checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  endtask

  // registers, written and read on the falling word clock
  task automatic write_register(logic [7:0] address, logic [31:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    // the address twice and the read data are registered
    repeat (3) @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic write_control(bit start, bit idle, bit wake, bit traffic);
    write_register(ADDR_CTRL, {25'd0, odd_hold, 2'(tap_setting), traffic, wake, idle, start});
  endtask

  function automatic int signed_trim(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // Compare the residual trip after trim with the larger of the two neighbouring steps.
  // The slicer noise can tip the last decision of the search when the trip sits within
  // a fraction of the noise of zero, so the noise is allowed on top of the step.
  function automatic bit trim_close(real offset_v, int code, output real residual_v, output real step_v);
    real below = code > -63 ? fundq_params::trim_v[code + 63] - fundq_params::trim_v[code + 62] : 0.0;
    real above = code < 63 ? fundq_params::trim_v[code + 64] - fundq_params::trim_v[code + 63] : 0.0;
    residual_v = offset_v + fundq_params::trim_v[code + 63];
    step_v = below > above ? below : above;
    return (residual_v < 0.0 ? -residual_v : residual_v) <= step_v + SlicerNoiseV;
  endfunction

  function automatic int nearest_leg(bit pull_up, real g_s, real scale);
    int best = 0;
    real best_error = 1.0e9;
    for (int code = 0; code < 64; code++) begin
      real g = scale * (pull_up ? fundq_params::leg_pu_g_s[code] : fundq_params::leg_pd_g_s[code]);
      real error = g > g_s ? g - g_s : g_s - g;
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  function automatic int distance(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  // least run that spans half a UI on the even delay table
  function automatic int min_run_codes();
    real mean_step = (fundq_params::strobe_even_ps[127] - fundq_params::strobe_even_ps[0]) / 127.0;
    return int'($ceil(0.5 * fundq_params::ui_ps / mean_step));
  endfunction

  task automatic wait_words(int count);
    repeat (count) @(posedge clk);
  endtask

  // train, polling STATUS every word until the flags in stop_mask are all set or the
  // sequence ends, and return the model time taken
  task automatic train(input logic [31:0] stop_mask, output logic [31:0] status, output real train_ps);
    real start_ps;
    write_control(1'b1, 1'b0, 1'b0, 1'b0);
    start_ps = $realtime;
    do begin
      read_register(ADDR_STATUS, status);
    end while ((status & stop_mask) != stop_mask &&
               (!status[STATUS_TRAIN_DONE] && !status[STATUS_CAL_FAIL] && !status[STATUS_TIMEOUT] &&
                !status[STATUS_DESKEW_FAIL] || status[STATUS_BUSY]));
    train_ps = $realtime - start_ps;
  endtask

  localparam logic [31:0] RunToEnd = 32'hFFFF_FFFF;

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write_register(ADDR_MIN_RUN, 32'(min_run_codes()));
    if (deskew_words > 0) write_register(ADDR_DESKEW_WORDS, 32'(deskew_words));
    if (offset_words > 0) write_register(ADDR_OFFSET_WORDS, 32'(offset_words));
  endtask

  // every trained code against what the model says is right
  task automatic check_training(string prefix, bit report);
    logic [31:0] value;
    int pu;
    int pd;
    int right_pu;
    int right_pd;
    real residual_v;
    real step_v;
    real worst_offset_ps = 0.0;
    real worst_apart_ps = 0.0;
    real worst_residual_v = 0.0;
    int far_bits = 0;
    int loose_trims = 0;

    read_register(ADDR_ZQ_CODES, value);
    pu = int'(value[5:0]);
    pd = int'(value[13:8]);
    right_pu = nearest_leg(1'b1, 1.0 / fundq_params::zq_ref_ohm, pull_up_scale);
    right_pd = nearest_leg(1'b0, pull_up_scale * fundq_params::leg_pu_g_s[pu], 1.0);
    check({prefix, "zq_pull_up"}, distance(pu, right_pu) <= 1, $sformatf("code %0d, nearest 240 ohm %0d", pu, right_pu));
    check({prefix, "zq_pull_down"}, distance(pd, right_pd) <= 1,
          $sformatf("code %0d, nearest the calibrated pull-up %0d", pd, right_pd));
    if (report) begin
      figure("code_pu", pu);
      figure("code_pd", pd);
      read_register(ADDR_VREF_CODE, value);
      figure("vref_code", value[5:0]);
    end

    // offsets
    read_register(ADDR_ZQ_TRIM, value);
    if (!trim_close(fundq_params::zq_offset_v, signed_trim(value[6:0]), residual_v, step_v)) loose_trims++;
    if (report) figure("zq_trim", signed_trim(value[6:0]));
    for (int b = 0; b < NBITS; b++) begin
      read_register(ADDR_TRIM_BASE + 8'(b), value);
      for (int side = 0; side < 2; side++) begin
        int code = signed_trim(side == 0 ? value[6:0] : value[14:8]);
        if (!trim_close(fundq_params::slicer_offset_v[side], code, residual_v, step_v)) begin
          loose_trims++;
          $display("note %s bit %0d side %0d trim %0d leaves %.2f mV against a step of %.2f mV",
                   case_name, b, side, code, residual_v * 1e3, step_v * 1e3);
        end
        if ((residual_v < 0 ? -residual_v : residual_v) > worst_residual_v)
          worst_residual_v = residual_v < 0 ? -residual_v : residual_v;
      end
      if (report) begin
        figure($sformatf("trim_even_%0d", b), signed_trim(value[6:0]));
        figure($sformatf("trim_odd_%0d", b), signed_trim(value[14:8]));
      end
    end
    check({prefix, "offset_residual"}, loose_trims == 0,
          $sformatf("%0d of 33 comparators beyond one trim step and the noise, worst slicer residual %.2f mV", loose_trims,
                    worst_residual_v * 1e3));

    // sampling points
    for (int b = 0; b < NBITS; b++) begin
      real width_ps;
      real sides_ps [2];
      real apart_ps;
      read_register(ADDR_BIT_BASE + 8'(b), value);
      u_model.u_channel.eye_profile(b);
      for (int side = 0; side < 2; side++) begin
        real offset_ps = u_model.sample_offset_ps(b, side, width_ps);
        real magnitude_ps = offset_ps < 0 ? -offset_ps : offset_ps;
        sides_ps[side] = offset_ps;
        if (magnitude_ps > worst_offset_ps) worst_offset_ps = magnitude_ps;
        if (magnitude_ps > CentreToleranceUi * fundq_params::ui_ps) begin
          far_bits++;
          $display("note %s bit %0d side %0d code %0d samples %.1f ps from the eye centre (eye %.0f ps wide)",
                   case_name, b, side, value[6:0], offset_ps, width_ps);
        end
      end
      apart_ps = sides_ps[1] - sides_ps[0];
      if (apart_ps < 0) apart_ps = -apart_ps;
      if (apart_ps > worst_apart_ps) worst_apart_ps = apart_ps;
      if (report) begin
        figure($sformatf("delay_code_%0d", b), value[6:0]);
        figure($sformatf("slip_%0d", b), value[11:8]);
        figure($sformatf("deskew_width_%0d", b), value[21:16]);
        figure($sformatf("run_found_%0d", b), value[22]);
      end
    end
    if (case_name != "odd_split_hold")
      check({prefix, "sampling_point"}, far_bits == 0,
            $sformatf("%0d of 32 slicers beyond 0.1 UI of the eye centre, worst %.1f ps", far_bits, worst_offset_ps));

    // each bit's two slicers at their own centres, the odd one moved by its adjuster
    for (int b = 0; b < NBITS; b++) begin
      read_register(ADDR_TRIM_BASE + 8'(b), value);
      if (report) figure($sformatf("dca_code_%0d", b), value[19:16]);
    end
    figure("even_odd_apart_ps", worst_apart_ps);
    if (case_name == "odd_split_hold")
      check({prefix, "even_odd_apart"}, worst_apart_ps > AlignToleranceUi * fundq_params::ui_ps,
            $sformatf("adjusters held at mid-scale, worst bit's slicers %.1f ps apart from their own centres",
                      worst_apart_ps));
    else if (case_name == "odd_split")
      check({prefix, "even_odd_alignment"}, worst_apart_ps <= AlignToleranceUi * fundq_params::ui_ps,
            $sformatf("worst bit's slicers %.1f ps apart from their own centres, %.1f ps allowed", worst_apart_ps,
                      AlignToleranceUi * fundq_params::ui_ps));
  endtask

  // errors of a self-seeded PRBS7 check, seeded from the first seven bits received
  function automatic int self_check(int b, output int compared);
    bit received [$];
    bit expected [$];
    int errors = 0;
    foreach (captured[b][w]) for (int k = 0; k < 16; k++) received.push_back(captured[b][w][k]);
    compared = received.size() > 7 ? received.size() - 7 : 0;
    for (int k = 0; k < received.size(); k++) begin
      expected.push_back(k < 7 ? received[k] : expected[k - 6] ^ expected[k - 7]);
      if (k >= 7 && expected[k] != received[k]) errors++;
    end
    return errors;
  endfunction

  // PRBS7 traffic at the stored latency: no error, every checker locked, and every
  // bit's count of checked words grown by the words sent at least
  task automatic traffic_result(int words, output bit ok, output string detail);
    logic [31:0] errors_before;
    logic [31:0] errors_after;
    logic [31:0] status;
    logic [31:0] count;
    int checked_before [NBITS];
    int short_bits = 0;
    int first_short = -1;
    write_control(1'b0, 1'b0, 1'b0, 1'b1);
    wait_words(8);
    read_register(ADDR_ERR_COUNT, errors_before);
    for (int b = 0; b < NBITS; b++) begin
      read_register(ADDR_WORDS_BASE + 8'(b), count);
      checked_before[b] = int'(count[15:0]);
    end
    foreach (captured[b]) captured[b].delete();
    capturing = 1;
    wait_words(words);
    capturing = 0;
    read_register(ADDR_ERR_COUNT, errors_after);
    read_register(ADDR_STATUS, status);
    for (int b = 0; b < NBITS; b++) begin
      read_register(ADDR_WORDS_BASE + 8'(b), count);
      if (int'(count[15:0]) - checked_before[b] < words) begin
        short_bits++;
        if (first_short < 0) first_short = b;
      end
    end
    begin
      int compared;
      int model_errors = 0;
      int total = 0;
      for (int b = 0; b < NBITS; b++) begin
        model_errors += self_check(b, compared);
        total += compared;
      end
      $display("note %s model-side self-seeded PRBS7 check of the words handed to the logic: %0d errors in %0d bits",
               case_name, model_errors, total);
    end
    ok = errors_after == errors_before && status[STATUS_CHECKER_LOCKED] && short_bits == 0;
    detail = $sformatf("%0d errors in %0d words of 16 bits, checker_locked %0d, %0d bits checked fewer words%s",
                       errors_after - errors_before, words, status[STATUS_CHECKER_LOCKED], short_bits,
                       first_short < 0 ? "" : $sformatf(" (first: bit %0d)", first_short));
  endtask

  task automatic check_traffic(string name, int words);
    bit ok;
    string detail;
    traffic_result(words, ok, detail);
    check(name, ok, detail);
  endtask

  // A failed calibration ends the training: busy falls with the drivers off and no
  // train_done.
  task automatic check_stopped();
    logic [31:0] status;
    real start_ps = $realtime;
    do read_register(ADDR_STATUS, status);
    while (status[STATUS_BUSY] && $realtime - start_ps < WordPs * real'(TRAIN_TIMEOUT_RESET));
    check("stopped_drivers_off", !status[STATUS_BUSY] && !status[STATUS_TRAIN_DONE] && !dq_drive_en && !dq_odt_en,
          $sformatf("STATUS 0x%03x, dq_drive_en %0d, dq_odt_en %0d, %.2f us after the flags", status, dq_drive_en,
                    dq_odt_en, ($realtime - start_ps) * 1e-6));
  endtask

  // a wake that times out, then a new training that must read clean
  task automatic check_retrain();
    logic [31:0] status;
    real wake_ps;
    real train_ps;
    write_register(ADDR_WAKE_TIMEOUT, 32'd2);
    idle_and_wake(1'b0, 0.0, 1'b0, status, wake_ps);
    check("wake_timed_out", status[STATUS_TIMEOUT] && !status[STATUS_WAKE_DONE],
          $sformatf("STATUS 0x%03x with WAKE_TIMEOUT 2", status));
    write_register(ADDR_WAKE_TIMEOUT, 32'(WAKE_TIMEOUT_RESET));
    train(RunToEnd, status, train_ps);
    check("retrain_clean", status[STATUS_TRAIN_DONE] && !status[STATUS_TIMEOUT] && !status[STATUS_CAL_FAIL] &&
          !status[STATUS_DESKEW_FAIL] && !status[STATUS_EXTRA_EDGE] && !status[STATUS_WAKE_DONE],
          $sformatf("STATUS 0x%03x after %.2f us", status, train_ps * 1e-6));
  endtask

  // a forced delay code while trained is refused
  task automatic check_forced_code();
    logic [31:0] forced_before;
    logic [31:0] forced_after;
    read_register(ADDR_BIT_BASE, forced_before);
    write_register(ADDR_BIT_BASE, 32'((forced_before[6:0] + 7'd17) % 128));
    wait_words(4);
    read_register(ADDR_BIT_BASE, forced_after);
    check("forced_code_refused", forced_after[6:0] == forced_before[6:0],
          $sformatf("bit 0 code %0d, %0d written, %0d read back", forced_before[6:0], (forced_before[6:0] + 7'd17) % 128,
                    forced_after[6:0]));
    check_traffic("traffic_after_write", TrafficWords / 4);
  endtask

  // a bit whose strobe stops must fail the traffic check
  task automatic check_silent_bit();
    bit ok;
    string detail;
    ck8_stopped[5] = 1'b1;
    traffic_result(TrafficWords / 4, ok, detail);
    check("silent_bit_caught", !ok, detail);
  endtask

  // where a rising edge falls after the word clock's rising edge, in (-W/2, W/2]
  function automatic real after_word_edge(real at_ps);
    real phase_ps = (at_ps - FastHalfPs) - WordPs * $floor((at_ps - FastHalfPs) / WordPs);
    return phase_ps > 0.5 * WordPs ? phase_ps - WordPs : phase_ps;
  endfunction

  // Train with every bit's ck8 moved to its own eighth of the word period, bits 0 to
  // 7 just after the word clock's edge and 8 to 15 just before it, then wake with
  // every strobe 10 ps earlier and 10 ps later than at training.
  task automatic spread_phases();
    for (int b = 0; b < NBITS; b++)
      ck8_target_ps[b] = real'(b % 8) * WordPs / 8.0 + (b < 8 ? SyncEdgePs : -SyncEdgePs);
    ck8_delayed = 1;
    spreading = 1;
  endtask

  task automatic check_wake_drift();
    logic [31:0] status;
    logic [31:0] errors_before;
    logic [31:0] errors_after;
    real wake_ps;
    real shift_ps = 0.0;
    int after_bits = 0;
    int before_bits = 0;
    int missed_bits = 0;
    string phases = "";

    for (int b = 0; b < NBITS; b++) begin
      real phase_ps = after_word_edge(ck8_logic_rise_ps[b]);
      real miss_ps = after_word_edge(phase_ps - ck8_target_ps[b] + FastHalfPs);
      if (phase_ps > 0.0 && phase_ps < -WakeShiftPs) after_bits++;
      if (phase_ps <= 0.0 && phase_ps > WakeShiftPs) before_bits++;
      if (miss_ps > -WakeShiftPs || miss_ps < WakeShiftPs) missed_bits++;
      phases = {phases, $sformatf(" %.1f", phase_ps)};
    end
    $display("note ck8 after the word clock's edge, bits 0 to 15 (ps):%s", phases);
    check("phases_spread", missed_bits == 0 && after_bits > 0 && before_bits > 0,
          $sformatf("%0d bits off their eighth of the word; %0d within %.0f ps after the word clock's edge, %0d before",
                    missed_bits, after_bits, -WakeShiftPs, before_bits));
    check_traffic("traffic_spread", TrafficWords / 4);

    // wake with the strobe moved each way
    foreach (DriftPs[i]) begin
      string name = DriftPs[i] < 0.0 ? "wake_strobe_early" : "wake_strobe_late";
      idle_and_wake(1'b0, DriftPs[i] - shift_ps, 1'b0, status, wake_ps);
      shift_ps = DriftPs[i];
      read_register(ADDR_ERR_COUNT, errors_before);
      wait_words(WakeCheckWords);
      read_register(ADDR_ERR_COUNT, errors_after);
      read_register(ADDR_STATUS, status);
      check(name, status[STATUS_WAKE_DONE] && !status[STATUS_TIMEOUT] && !status[STATUS_EXTRA_EDGE] &&
            wake_ps * 1e-3 <= wake_row_ns && errors_after == errors_before,
            $sformatf("STATUS 0x%03x after %.1f ns against %.0f ns, %0d errors in %0d words after wake", status,
                      wake_ps * 1e-3, wake_row_ns, errors_after - errors_before, WakeCheckWords));
    end
  endtask

  task automatic report_flags(logic [31:0] status);
    figure("cal_fail", status[STATUS_CAL_FAIL]);
    figure("timeout", status[STATUS_TIMEOUT]);
    figure("zq_sat", status[STATUS_ZQ_SAT]);
    figure("deskew_fail", status[STATUS_DESKEW_FAIL]);
    figure("extra_edge", status[STATUS_EXTRA_EDGE]);
  endtask

  // Idle, then wake, and return the model time from wake_req to wake_done. The first
  // round also checks that every bit delivered the UI sent before idle_req.
  task automatic idle_and_wake(bit first, real shift_ps, bit extra, output logic [31:0] status, output real wake_ps);
    longint last_ui;
    int short_bits = 0;
    real start_ps;
    bit timeout_before;

    write_control(1'b0, 1'b1, 1'b0, 1'b1);
    last_ui = u_model.u_channel.ui_sampled($realtime + u_model.u_channel.peak_ps);
    do read_register(ADDR_STATUS, status); while (!status[STATUS_IDLE] && !status[STATUS_TIMEOUT]);
    wait_words(16);
    for (int b = 0; b < NBITS; b++) if (delivered_ui[b] < last_ui) short_bits++;
    if (first)
      check("idle_flush", status[STATUS_IDLE] && short_bits == 0,
            $sformatf("%0d of 16 bits lack UI %0d, sent before idle_req", short_bits, last_ui));

    strobe_shift_ps += shift_ps;
    extra_edge = extra;
    wait_words(8);
    // A time-out flag left from an earlier failure must not end the wait, so the
    // wake is also bounded by the bench, and an unfinished wake reports that bound.
    read_register(ADDR_STATUS, status);
    timeout_before = status[STATUS_TIMEOUT];
    write_control(1'b0, 1'b0, 1'b1, 1'b1);
    start_ps = $realtime;
    // STATUS read every cycle, each value three cycles old (the address registered
    // twice and the data once); the first three reads still show the cycles before
    // the request
    reg_addr = ADDR_STATUS;
    repeat (3) @(negedge clk);
    do begin
      @(negedge clk);
      status = reg_rdata;
    end while (!status[STATUS_WAKE_DONE] && !(status[STATUS_TIMEOUT] && !timeout_before) &&
               $realtime - start_ps < WordPs * real'(WakeBoundWords));
    wake_ps = $realtime - start_ps;
  endtask

  // Wake once (train), or wake after the strobe path became faster and then wake with
  // one extra strobe edge through the gate (cold).
  task automatic check_wakes(bit full);
    logic [31:0] status;
    logic [31:0] errors_before;
    logic [31:0] errors_after;
    real wake_ps;
    int rounds = full ? 2 : 1;

    for (int round = 0; round < rounds; round++) begin
      idle_and_wake(round == 0, round == 0 && full ? WakeShiftPs : 0.0, round == 1, status, wake_ps);
      read_register(ADDR_ERR_COUNT, errors_before);
      wait_words(WakeCheckWords);
      read_register(ADDR_ERR_COUNT, errors_after);
      read_register(ADDR_STATUS, status);
      if (round == 0) begin
        figure("wake_ns", wake_ps * 1e-3);
        check(full ? "wake_faster_strobe" : "wake", status[STATUS_WAKE_DONE] && !status[STATUS_TIMEOUT] &&
              !status[STATUS_EXTRA_EDGE] && errors_after == errors_before,
              $sformatf("STATUS 0x%03x after %.1f ns, %0d errors in %0d words after wake", status, wake_ps * 1e-3,
                        errors_after - errors_before, WakeCheckWords));
      end else begin
        check("extra_edge_flagged", status[STATUS_EXTRA_EDGE], $sformatf("STATUS 0x%03x", status));
      end
    end
  endtask

  // open reference and saturated code, judged on the flags
  task automatic check_zq_failure(logic [31:0] status, real train_ps);
    logic [31:0] codes;
    real zq_timeout_ps = WordPs * real'(ZQ_TIMEOUT_RESET);
    bit by_zq_timeout = train_ps >= zq_timeout_ps &&
                        train_ps < zq_timeout_ps + 0.5 * WordPs * real'(TRAIN_TIMEOUT_RESET - ZQ_TIMEOUT_RESET);

    read_register(ADDR_ZQ_CODES, codes);
    if (open_reference) begin
      figure("open_reference_flagged", status[STATUS_CAL_FAIL] && status[STATUS_TIMEOUT] && by_zq_timeout);
      check("cal_fail_and_timeout", status[STATUS_CAL_FAIL] && status[STATUS_TIMEOUT],
            $sformatf("STATUS 0x%03x, pull-up code %0d", status, codes[5:0]));
      check("ended_by_zq_timeout", by_zq_timeout,
            $sformatf("flags after %.2f us against a ZQ time-out of %.2f us", train_ps * 1e-6, zq_timeout_ps * 1e-6));
    end else begin
      check("zq_sat", status[STATUS_ZQ_SAT] && !status[STATUS_TIMEOUT],
            $sformatf("STATUS 0x%03x after %.2f us, ZQ_CODES pull-up %0d", status, train_ps * 1e-6, codes[5:0]));
    end
  endtask

  initial begin
    string params;
    real phase_ps = 0.0;
    logic [31:0] stop_mask = RunToEnd;
    logic [31:0] status;
    real train_ps;
    bit trains;
    int quiet_bits = 0;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "fundq_logic_tb: no +params=FILE");
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("tap=%d", tap_setting));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("deskew_words=%d", deskew_words));
    void'($value$plusargs("offset_words=%d", offset_words));
    if (!$value$plusargs("wake_row_ns=%f", wake_row_ns) && case_name == "wake_drift")
      $fatal(1, "fundq_logic_tb: the wake_drift case needs +wake_row_ns");
    if (!(case_name inside {"cold", "train", "phase", "open_reference", "saturated", "retrain", "forced_code",
                            "silent_bit", "wake_drift", "odd_split", "odd_split_hold"}))
      $fatal(1, "fundq_logic_tb: unknown case %s", case_name);
    u_model.load(params);
    $display("case %s start, parameters %s, seed %0d, tap %0d", case_name, params, seed, tap_setting);
    started = 1'b1;
    reset_logic();

    // set up the case
    trains = !(case_name inside {"open_reference", "saturated"});
    if (case_name == "phase") strobe_shift_ps = phase_ps;

    // The strobe's odd UIs leave OddSplitPs late in all, so that each odd slicer samples
    // that much later in its own eye than the even one, on top of the corner's own split.
    if (case_name inside {"odd_split", "odd_split_hold"}) begin
      ser_odd_extra_ps = OddSplitPs - fundq_params::ser_odd_ps[1];
      odd_hold = case_name == "odd_split_hold";
      $display("note %s: strobe odd UIs moved %.1f ps", case_name, ser_odd_extra_ps);
    end
    if (case_name == "wake_drift") spread_phases();
    if (case_name == "open_reference") begin
      open_reference = 1'b1;
      stop_mask = 32'(1 << STATUS_CAL_FAIL | 1 << STATUS_TIMEOUT);
    end
    if (case_name == "saturated") begin
      // Scale the pull-up legs so that code 63 is a fifth weaker than 240 ohm. The flag
      // must come with the first search, long before the ZQ time-out.
      pull_up_scale = 0.8 / (fundq_params::zq_ref_ohm * fundq_params::leg_pu_g_s[63]);
      stop_mask = 32'(1 << STATUS_ZQ_SAT);
    end

    // train and judge
    train(stop_mask, status, train_ps);
    report_flags(status);
    if (!trains) begin
      check_zq_failure(status, train_ps);
      check_stopped();
    end else if (case_name inside {"retrain", "forced_code", "silent_bit", "wake_drift"}) begin
      check("train_done", status[STATUS_TRAIN_DONE] && !status[STATUS_CAL_FAIL] && !status[STATUS_TIMEOUT] &&
            !status[STATUS_DESKEW_FAIL], $sformatf("STATUS 0x%03x after %.2f us", status, train_ps * 1e-6));
      if (case_name == "retrain") check_retrain();
      if (case_name == "forced_code") check_forced_code();
      if (case_name == "silent_bit") check_silent_bit();
      if (case_name == "wake_drift") check_wake_drift();
    end else begin
      figure(case_name inside {"phase", "odd_split", "odd_split_hold"} ? "train_us" : "train_cold_us", train_ps * 1e-6);
      check("train_done", status[STATUS_TRAIN_DONE] && !status[STATUS_CAL_FAIL] && !status[STATUS_TIMEOUT] &&
            !status[STATUS_DESKEW_FAIL], $sformatf("STATUS 0x%03x after %.2f us", status, train_ps * 1e-6));
      if (case_name inside {"cold", "train"}) begin
        for (int b = 0; b < NBITS; b++) if (cal_words[b] == 0) quiet_bits++;
        check("offset_words", quiet_bits == 0, $sformatf("%0d of 16 bits got no word during offset calibration", quiet_bits));
      end
      check_training("", case_name != "phase");
      if (case_name inside {"cold", "train"}) begin
        check_traffic("prbs_traffic", TrafficWords);
        check_wakes(case_name == "cold");
      end
    end
    finish();
  end

endmodule
