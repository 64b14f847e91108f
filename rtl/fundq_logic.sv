// fundq logic top

module fundq_logic import fundq_pkg::*; (
  input  logic                                  clk_i,
  input  logic                                  clk_fast_i,
  input  logic                                  rst_ni,
  input  logic                                  reg_we_i,
  input  logic [7:0]                            reg_addr_i,
  input  logic [31:0]                           reg_wdata_i,
  output logic [31:0]                           reg_rdata_o,
  output logic [NBITS-1:0][7:0]                 tx_byte_o,
  output logic [7:0]                            dqs_byte_o,
  output logic [1:0]                            tap_o,
  output logic [5:0]                            code_pu_o,
  output logic [5:0]                            code_pd_o,
  output logic                                  dq_drive_en_o,
  output logic                                  dq_odt_en_o,
  output logic                                  zq_phase_o,
  output logic [5:0]                            zq_code_o,
  output logic                                  zq_swap_o,
  input  logic                                  zq_cmp_i,
  output logic [5:0]                            vref_code_o,
  output logic                                  cal_o,
  output logic [NBITS-1:0][1:0][6:0]            trim_o,
  output logic [6:0]                            zq_trim_o,
  output logic [NBITS-1:0][6:0]                 delay_code_o,
  output logic [NBITS-1:0]                      div_en_o,
  output logic                                  dqs_rx_en_o,
  output logic                                  dqs_gate_o,
  input  logic [NBITS-1:0]                      ck8_i,
  input  logic [NBITS-1:0][15:0]                rx_word_i,
  output logic [NBITS-1:0]                      rx_valid_o
);

  // resets, released on each clock's own edge
  logic rst_n;
  logic rst_fast_n;
  logic [NBITS-1:0] rst_ck8_n;

  sync_2ff u_rst_sync (.clk_i(clk_i), .rst_ni(rst_ni), .d_i(1'b1), .q_o(rst_n));
  sync_2ff u_rst_fast_sync (.clk_i(clk_fast_i), .rst_ni(rst_ni), .d_i(1'b1), .q_o(rst_fast_n));

  // register block
  logic                                  train_start;
  logic                                  idle_req;
  logic                                  wake_req;
  logic                                  traffic_en;
  logic [TIME_BITS-1:0]                  zq_step_wait;
  logic [TIME_BITS-1:0]                  zq_timeout;
  logic [WORDS_BITS-1:0]                 offset_words;
  logic [WORDS_BITS-1:0]                 deskew_words;
  logic [TIME_BITS-1:0]                  settle_wait;
  logic [TIME_BITS-1:0]                  wake_timeout;
  logic [TIME_BITS-1:0]                  train_timeout;
  logic [DELAY_BITS-1:0]                 min_run;
  logic [7:0]                            flush_words;
  logic [NBITS-1:0][DELAY_BITS-1:0]      reg_delay_code;
  logic [NBITS-1:0][1:0][TRIM_BITS-1:0]  reg_trim;
  logic [TRIM_BITS-1:0]                  reg_zq_trim;
  logic [STATUS_BITS-1:0]                status;
  logic [31:0]                           err_count_q, err_count_d;
  logic [TIME_BITS:0]                    train_cycles_q, train_cycles_d;
  logic [31:0]                           wake_cycles;

  logic                                  zq_pu_valid;
  logic                                  zq_pd_valid;
  logic [CODE_BITS-1:0]                  zq_result;
  logic                                  offset_done;
  logic [NBITS-1:0][1:0][TRIM_BITS-1:0]  offset_trim;
  logic [TRIM_BITS-1:0]                  offset_zq_trim;
  logic                                  deskew_done;
  logic [NBITS-1:0][DELAY_BITS-1:0]      deskew_code;
  logic [NBITS-1:0][DELAY_BITS-1:0]      deskew_best_code;
  logic [NBITS-1:0][DELAY_BITS:0]        deskew_width;
  logic [NBITS-1:0]                      deskew_found;
  logic [NBITS-1:0][LATENCY_BITS-1:0]    deskew_latency;
  logic                                  deskew_fail;

  // The register block holds the trims that the slicers see. Offset calibration
  // loads its trial trims into it every cycle, so trim_o comes from flops.
  logic trim_load;

  // run widths saturate at 63 codes in the register
  logic [NBITS-1:0][5:0] result_width;

  for (genvar b = 0; b < NBITS; b++) begin : g_width
    assign result_width[b] = (deskew_width[b] > 8'd63) ? 6'd63 : deskew_width[b][5:0];
  end

  fundq_regs u_regs (
    .clk_i           (clk_i),
    .rst_ni          (rst_n),
    .reg_we_i        (reg_we_i),
    .reg_addr_i      (reg_addr_i),
    .reg_wdata_i     (reg_wdata_i),
    .reg_rdata_o     (reg_rdata_o),
    .train_start_o   (train_start),
    .idle_req_o      (idle_req),
    .wake_req_o      (wake_req),
    .traffic_en_o    (traffic_en),
    .tap_o           (tap_o),
    .zq_step_wait_o  (zq_step_wait),
    .zq_timeout_o    (zq_timeout),
    .offset_words_o  (offset_words),
    .deskew_words_o  (deskew_words),
    .settle_wait_o   (settle_wait),
    .wake_timeout_o  (wake_timeout),
    .train_timeout_o (train_timeout),
    .min_run_o       (min_run),
    .flush_words_o   (flush_words),
    .code_pu_o       (code_pu_o),
    .code_pd_o       (code_pd_o),
    .vref_code_o     (vref_code_o),
    .delay_code_o    (reg_delay_code),
    .trim_o          (reg_trim),
    .zq_trim_o       (reg_zq_trim),
    .pu_we_i         (zq_pu_valid),
    .pd_we_i         (zq_pd_valid),
    .zq_result_i     (zq_result),
    .trim_we_i       (trim_load),
    .trim_i          (offset_trim),
    .zq_trim_i       (offset_zq_trim),
    .deskew_we_i     (deskew_done),
    .delay_code_i    (deskew_best_code),
    .width_i         (result_width),
    .run_found_i     (deskew_found),
    .latency_i       (deskew_latency),
    .status_i        (status),
    .err_count_i     (err_count_q),
    .train_cycles_i  (32'(train_cycles_q)),
    .wake_cycles_i   (wake_cycles)
  );

  // training sequence
  typedef enum logic [2:0] {TR_IDLE, TR_ZQ, TR_RX_START, TR_OFFSET, TR_ZQ_TRIMMED, TR_DESKEW} train_state_e;

  train_state_e         train_q, train_d;
  logic [TIME_BITS-1:0] wait_q, wait_d;
  logic                 trained_q, trained_d;
  logic                 train_done_q, train_done_d;
  logic                 train_timeout_q, train_timeout_d;
  logic                 deskew_fail_q, deskew_fail_d;
  logic                 abort;
  logic                 zq_start;
  logic                 offset_start;
  logic                 deskew_start;
  // Each sequencer starts a cycle after its step: a start straight from the last
  // step's result resets deskew's 300 flops at the end of ZQ's adder.
  logic                 zq_start_q;
  logic                 offset_start_q;
  logic                 deskew_start_q;
  logic                 zq_done;
  logic                 zq_fail;

  // The count stops at the time-out, so it never passes TRAIN_TIMEOUT + 1.
  assign abort = train_q != TR_IDLE && train_cycles_q >= (TIME_BITS+1)'(train_timeout);

  always_comb begin
    train_d         = train_q;
    wait_d          = wait_q;
    trained_d       = trained_q;
    train_done_d    = train_done_q;
    train_timeout_d = train_timeout_q;
    deskew_fail_d   = deskew_fail_q;
    train_cycles_d  = train_cycles_q;
    zq_start        = 1'b0;
    offset_start    = 1'b0;
    deskew_start    = 1'b0;

    if (train_q != TR_IDLE) begin
      train_cycles_d = train_cycles_q + 1'b1;
    end

    unique case (train_q)
      TR_IDLE: begin
        if (train_start) begin
          train_d         = TR_ZQ;
          trained_d       = 1'b0;
          train_done_d    = 1'b0;
          train_timeout_d = 1'b0;
          deskew_fail_d   = 1'b0;
          train_cycles_d  = '0;
          zq_start        = 1'b1;
        end
      end

      TR_ZQ: begin
        wait_d = '0;
        if (zq_done && zq_fail) begin
          train_d = TR_IDLE;
        end else if (zq_done) begin
          train_d = TR_RX_START;
        end
      end

      // restart div8 on the running strobe and let the FIFO fill
      TR_RX_START: begin
        wait_d = wait_q + 1'b1;
        if (wait_q >= TIME_BITS'(STROBE_START_WORDS + DIV_RESTART_CYCLES) + settle_wait) begin
          train_d      = TR_OFFSET;
          offset_start = 1'b1;
        end
      end

      // Calibrate again once the comparator is trimmed. The chopped pair cancels an
      // offset only to first order: with 30 mV left on the comparator, the node's
      // bend against the code put both codes three off their target.
      TR_OFFSET: begin
        if (offset_done) begin
          train_d  = TR_ZQ_TRIMMED;
          zq_start = 1'b1;
        end
      end

      TR_ZQ_TRIMMED: begin
        if (zq_done && zq_fail) begin
          train_d = TR_IDLE;
        end else if (zq_done) begin
          train_d      = TR_DESKEW;
          deskew_start = 1'b1;
        end
      end

      TR_DESKEW: begin
        if (deskew_done) begin
          train_d       = TR_IDLE;
          trained_d     = 1'b1;
          train_done_d  = 1'b1;
          deskew_fail_d = deskew_fail;
        end
      end

      default: train_d = TR_IDLE;
    endcase

    // a train that does not finish in time stops where it is
    if (abort) begin
      train_d         = TR_IDLE;
      trained_d       = 1'b0;
      train_timeout_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      train_q         <= TR_IDLE;
      wait_q          <= '0;
      trained_q       <= 1'b0;
      train_done_q    <= 1'b0;
      train_timeout_q <= 1'b0;
      deskew_fail_q   <= 1'b0;
      train_cycles_q  <= '0;
      zq_start_q      <= 1'b0;
      offset_start_q  <= 1'b0;
      deskew_start_q  <= 1'b0;
    end else begin
      train_q         <= train_d;
      wait_q          <= wait_d;
      trained_q       <= trained_d;
      train_done_q    <= train_done_d;
      train_timeout_q <= train_timeout_d;
      deskew_fail_q   <= deskew_fail_d;
      train_cycles_q  <= train_cycles_d;
      zq_start_q      <= zq_start && !abort;
      offset_start_q  <= offset_start && !abort;
      deskew_start_q  <= deskew_start && !abort;
    end
  end

  // ZQ calibration
  logic zq_cmp;
  logic zq_timeout_flag;
  logic zq_sat;

  sync_2ff u_zq_cmp_sync (.clk_i(clk_i), .rst_ni(rst_n), .d_i(zq_cmp_i), .q_o(zq_cmp));

  zq_cal u_zq_cal (
    .clk_i       (clk_i),
    .rst_ni      (rst_n),
    .start_i     (zq_start_q),
    .abort_i     (abort),
    .step_wait_i (zq_step_wait),
    .timeout_i   (zq_timeout),
    .cmp_i       (zq_cmp),
    .phase_o     (zq_phase_o),
    .code_o      (zq_code_o),
    .swap_o      (zq_swap_o),
    .done_o      (zq_done),
    .fail_o      (zq_fail),
    .timeout_o   (zq_timeout_flag),
    .sat_o       (zq_sat),
    .pu_valid_o  (zq_pu_valid),
    .pd_valid_o  (zq_pd_valid),
    .result_o    (zq_result)
  );

  // receive path: FIFO and checker per bit
  logic [NBITS-1:0]                  fifo_restart;
  logic [NBITS-1:0]                  rx_valid;
  logic [NBITS-1:0][WORD_BITS-1:0]   rx_word;
  logic [NBITS-1:0][WORD_BITS-1:0]   prbs_word;
  logic [NBITS-1:0]                  locked;
  logic [NBITS-1:0]                  checked;
  logic [NBITS-1:0][3:0]             err_even;
  logic [NBITS-1:0][3:0]             err_odd;
  logic [NBITS-1:0]                  err_even_any;
  logic [NBITS-1:0]                  err_odd_any;
  logic [NBITS-1:0]                  clean_minus;
  logic [NBITS-1:0]                  clean_plus;
  logic [NBITS-1:0]                  measure_busy;
  logic [NBITS-1:0]                  measured;
  logic [NBITS-1:0][6:0]             latency;
  logic                              checker_lock;
  logic                              checker_measure;
  logic                              fifo_restart_all;

  // one generator for the slice, each bit a window into its sequence
  logic [6:0]             prbs_state_q;
  logic [PRBS_WINDOW-1:0] prbs_window;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      prbs_state_q <= PRBS_SEED;
    end else begin
      prbs_state_q <= prbs7_next_word(prbs_state_q);
    end
  end

  assign prbs_window = prbs7_window(prbs_state_q);

  for (genvar b = 0; b < NBITS; b++) begin : g_bit
    // Hold the write side in reset while div8 is, because ck8 does not run
    // then and the reset would otherwise never reach these flops.
    logic div_en_q;
    logic ck8_reset_n;

    always_ff @(posedge clk_i or negedge rst_n) begin
      if (!rst_n) begin
        div_en_q <= 1'b0;
      end else begin
        div_en_q <= div_en_o[b];
      end
    end

    assign ck8_reset_n = rst_ni && div_en_q;

    sync_2ff u_rst_ck8_sync (.clk_i(ck8_i[b]), .rst_ni(ck8_reset_n), .d_i(1'b1), .q_o(rst_ck8_n[b]));

    assign fifo_restart[b] = fifo_restart_all;

    strobe_fifo u_fifo (
      .wclk_i      (ck8_i[b]),
      .wrst_ni     (rst_ck8_n[b]),
      .wdata_i     (rx_word_i[b]),
      .rclk_i      (clk_i),
      .rrst_ni     (rst_n),
      .restart_i   (fifo_restart[b]),
      .rvalid_o    (rx_valid[b]),
      .rdata_o     (rx_word[b])
    );

    assign prbs_word[b] = prbs_window[8*b +: WORD_BITS];

    prbs7 u_prbs7 (
      .clk_i          (clk_i),
      .rst_ni         (rst_n),
      .tx_state_i     (prbs_window[8*b +: 7]),
      .lock_i         (checker_lock),
      .rx_valid_i     (rx_valid[b]),
      .rx_word_i      (rx_word[b]),
      .locked_o       (locked[b]),
      .checked_o      (checked[b]),
      .err_even_o     (err_even[b]),
      .err_odd_o      (err_odd[b]),
      .err_even_any_o (err_even_any[b]),
      .err_odd_any_o  (err_odd_any[b]),
      .clean_minus_o  (clean_minus[b]),
      .clean_plus_o   (clean_plus[b]),
      .measure_i      (checker_measure),
      .measure_busy_o (measure_busy[b]),
      .measured_o     (measured[b]),
      .latency_o      (latency[b])
    );
  end

  assign rx_valid_o = rx_valid;

  // offset calibration
  offset_cal u_offset_cal (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .start_i    (offset_start_q),
    .abort_i    (abort),
    .words_i    (offset_words),
    .settle_i   (settle_wait),
    .rx_valid_i (rx_valid),
    .rx_word_i  (rx_word),
    .zq_cmp_i   (zq_cmp),
    .trim_o     (offset_trim),
    .zq_trim_o  (offset_zq_trim),
    .done_o     (offset_done)
  );

  // deskew
  logic             deskew_div_en;
  logic             deskew_fifo_restart;

  deskew u_deskew (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .start_i        (deskew_start_q),
    .abort_i        (abort),
    .settle_i       (settle_wait),
    .words_i        (deskew_words),
    .min_run_i      (min_run),
    .checked_i      (checked),
    .err_even_i     (err_even_any),
    .err_odd_i      (err_odd_any),
    .measure_busy_i (measure_busy),
    .measured_i     (measured),
    .latency_i      (latency),
    .lock_o         (checker_lock),
    .measure_o      (checker_measure),
    .code_o         (deskew_code),
    .div_en_o       (deskew_div_en),
    .fifo_restart_o (deskew_fifo_restart),
    .done_o         (deskew_done),
    .fail_o         (deskew_fail),
    .best_code_o    (deskew_best_code),
    .best_width_o   (deskew_width),
    .found_o        (deskew_found),
    .latency_o      (deskew_latency)
  );

  // idle and wake
  logic [NBITS-1:0] clean;
  logic [NBITS-1:0] shifted;
  logic             link_active;
  logic             link_waking;
  logic             link_idle;
  logic             link_dqs_toggle;
  logic             link_drive_en;
  logic             link_rx_en;
  logic             link_gate;
  logic             link_fifo_restart;
  logic             wake_done;
  logic             extra_edge;
  logic             wake_timeout_flag;

  assign clean   = checked & ~(err_even_any | err_odd_any);
  assign shifted = clean_minus | clean_plus;

  wake_seq u_wake_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .enable_i       (trained_q),
    .idle_req_i     (idle_req),
    .wake_req_i     (wake_req),
    .flush_words_i  (flush_words),
    .settle_i       (settle_wait),
    .timeout_i      (wake_timeout),
    .clean_i        (clean),
    .shifted_i      (shifted),
    .active_o       (link_active),
    .waking_o       (link_waking),
    .idle_o         (link_idle),
    .dqs_toggle_o   (link_dqs_toggle),
    .dq_drive_en_o  (link_drive_en),
    .dqs_rx_en_o    (link_rx_en),
    .dqs_gate_o     (link_gate),
    .fifo_restart_o (link_fifo_restart),
    .wake_done_o    (wake_done),
    .extra_edge_o   (extra_edge),
    .timeout_o      (wake_timeout_flag),
    .wake_cycles_o  (wake_cycles)
  );

  // drive the slice from the step in progress
  logic rx_start;
  logic offset_phase;
  logic zq_trimmed;
  logic deskew_phase;
  logic dq_prbs;
  logic dqs_toggle;

  assign rx_start     = train_q == TR_RX_START;
  assign offset_phase = train_q == TR_RX_START || train_q == TR_OFFSET;
  assign zq_trimmed   = train_q == TR_ZQ_TRIMMED;
  assign deskew_phase = train_q == TR_DESKEW;
  assign trim_load    = offset_phase || zq_trimmed;

  always_comb begin
    dqs_toggle       = 1'b0;
    dq_drive_en_o    = 1'b0;
    dq_odt_en_o      = 1'b0;
    cal_o            = 1'b0;
    dqs_rx_en_o      = 1'b0;
    dqs_gate_o       = 1'b0;
    div_en_o         = '0;
    fifo_restart_all = 1'b1;
    delay_code_o     = reg_delay_code;
    dq_prbs          = 1'b0;

    // The strobe keeps running through the second ZQ calibration, which deskew
    // needs, but the cal switch opens, because it also shorts the ZQ comparator.
    if (offset_phase || zq_trimmed) begin
      // DQ legs and DQ termination off, strobe running
      dqs_toggle       = 1'b1;
      cal_o            = offset_phase;
      dqs_rx_en_o      = 1'b1;
      dqs_gate_o       = 1'b1;
      // div8 restarts on the running strobe, so its enable stays low until the
      // first edges have reached it
      div_en_o         = (rx_start && wait_q < TIME_BITS'(STROBE_START_WORDS + DIV_RESTART_CYCLES)) ? '0 : '1;
      fifo_restart_all = rx_start;
    end else if (deskew_phase) begin
      dqs_toggle       = 1'b1;
      dq_drive_en_o    = 1'b1;
      dq_odt_en_o      = 1'b1;
      dqs_rx_en_o      = 1'b1;
      dqs_gate_o       = 1'b1;
      div_en_o         = {NBITS{deskew_div_en}};
      fifo_restart_all = deskew_fifo_restart;
      delay_code_o     = deskew_code;
      dq_prbs          = 1'b1;
    end else if (trained_q) begin
      dqs_toggle       = link_dqs_toggle;
      dq_drive_en_o    = link_drive_en;
      dq_odt_en_o      = 1'b1;
      dqs_rx_en_o      = link_rx_en;
      dqs_gate_o       = link_gate;
      div_en_o         = '1;
      fifo_restart_all = link_fifo_restart;
      dq_prbs          = link_waking || (link_active && traffic_en);
    end
  end

  assign trim_o    = reg_trim;
  assign zq_trim_o = reg_zq_trim;

  // transmit words
  logic [NBITS-1:0][WORD_BITS-1:0] tx_word;
  logic [WORD_BITS-1:0]            dqs_word;

  assign dqs_word = dqs_toggle ? DQS_WORD : '0;

  for (genvar b = 0; b < NBITS; b++) begin : g_tx
    assign tx_word[b] = dq_prbs ? prbs_word[b] : FILLER_WORD;

    ser16to8 u_ser (
      .clk_i       (clk_i),
      .clk_fast_i  (clk_fast_i),
      .rst_ni      (rst_n),
      .rst_fast_ni (rst_fast_n),
      .word_i      (tx_word[b]),
      .byte_o      (tx_byte_o[b])
    );
  end

  ser16to8 u_ser_dqs (
    .clk_i       (clk_i),
    .clk_fast_i  (clk_fast_i),
    .rst_ni      (rst_n),
    .rst_fast_ni (rst_fast_n),
    .word_i      (dqs_word),
    .byte_o      (dqs_byte_o)
  );

  // Count errors only in words whose bits all left as PRBS. The stored
  // latency L = 16 q + r places them q and q + 1 words back.
  logic [14:0] sent_prbs_q;
  logic [15:0] sent_prbs;
  logic [NBITS-1:0] count_bit;

  assign sent_prbs = {sent_prbs_q[14:0], dq_prbs};

  for (genvar b = 0; b < NBITS; b++) begin : g_count
    logic [3:0] words_back;
    assign words_back   = deskew_latency[b][7:4];
    assign count_bit[b] = sent_prbs[words_back]
                       && (deskew_latency[b][3:0] == '0 || sent_prbs[words_back + 1'b1]);
  end

  logic        counting;
  logic [2:0]  counting_q;
  logic        traffic_q;
  logic [8:0]  word_errors;
  logic [8:0]  word_errors_q;
  logic        err_full;

  assign counting = trained_q && link_active && traffic_en;

  // Each bit's count of the word is registered, the pairs and quads are summed and
  // registered, then the rest, and the count takes the word's total three words
  // later. Compare, popcount and tree in one word cycle left -0.98 ns at the slow
  // corner, and two stages -0.32 ns.
  logic [NBITS-1:0][4:0]   sum_bit, sum_bit_q;
  logic [NBITS/2-1:0][5:0] sum_pair;
  logic [NBITS/4-1:0][6:0] sum_quad, sum_quad_q;
  logic [NBITS/8-1:0][7:0] sum_octet;

  always_comb begin
    for (int b = 0; b < NBITS; b++) sum_bit[b] = count_bit[b] ? 5'(err_even[b]) + 5'(err_odd[b]) : '0;
    for (int k = 0; k < NBITS / 2; k++) sum_pair[k] = 6'(sum_bit_q[2 * k]) + 6'(sum_bit_q[2 * k + 1]);
    for (int k = 0; k < NBITS / 4; k++) sum_quad[k] = 7'(sum_pair[2 * k]) + 7'(sum_pair[2 * k + 1]);
    for (int k = 0; k < NBITS / 8; k++) sum_octet[k] = 8'(sum_quad_q[2 * k]) + 8'(sum_quad_q[2 * k + 1]);
    word_errors = 9'(sum_octet[0]) + 9'(sum_octet[1]);
  end

  // The count stops within one word's errors (at most 256) of full scale, so it
  // never wraps; the adder's own carry out was too late to hold 32 flops.
  assign err_full = &err_count_q[31:9];

  always_comb begin
    err_count_d = err_count_q;
    if (traffic_en && !traffic_q) begin
      err_count_d = '0;
    end else if (counting_q[2] && !err_full) begin
      err_count_d = err_count_q + 32'(word_errors_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      sent_prbs_q   <= '0;
      traffic_q     <= 1'b0;
      err_count_q   <= '0;
      sum_bit_q     <= '0;
      sum_quad_q    <= '0;
      word_errors_q <= '0;
      counting_q    <= '0;
    end else begin
      sent_prbs_q   <= sent_prbs[14:0];
      traffic_q     <= traffic_en;
      err_count_q   <= err_count_d;
      sum_bit_q     <= sum_bit;
      sum_quad_q    <= sum_quad;
      word_errors_q <= word_errors;
      counting_q    <= {counting_q[1:0], counting};
    end
  end

  // status
  always_comb begin
    status                        = '0;
    status[STATUS_BUSY]           = train_q != TR_IDLE;
    status[STATUS_TRAIN_DONE]     = train_done_q;
    status[STATUS_CAL_FAIL]       = zq_fail;
    status[STATUS_TIMEOUT]        = zq_timeout_flag || train_timeout_q || wake_timeout_flag;
    status[STATUS_ZQ_SAT]         = zq_sat;
    status[STATUS_EXTRA_EDGE]     = extra_edge;
    status[STATUS_IDLE]           = link_idle;
    status[STATUS_WAKE_DONE]      = wake_done;
    status[STATUS_DESKEW_FAIL]    = deskew_fail_q;
    status[STATUS_CHECKER_LOCKED] = &locked;
  end

endmodule
