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
  output logic [NBITS-1:0][DCA_BITS-1:0]        dca_code_o,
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

  sync_2ff u_rst_sync (.clk_i(clk_i), .rst_ni(rst_ni), .d_i(1'b1), .q_o(rst_n));
  sync_2ff u_rst_fast_sync (.clk_i(clk_fast_i), .rst_ni(rst_ni), .d_i(1'b1), .q_o(rst_fast_n));

  // The fast side of each serializer leaves reset a fast cycle after the one before,
  // from a chain of flops: one release for all 17 left -84 ps of recovery at the slow
  // corner across the row at 1.5 GHz, and equal flops in its place would be merged
  // by synthesis.
  logic [NBITS:0] rst_fast_chain_q;

  always_ff @(posedge clk_fast_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_fast_chain_q <= '0;
    end else begin
      rst_fast_chain_q <= {rst_fast_chain_q[NBITS-1:0], rst_fast_n};
    end
  end

  // register block
  logic                                  train_start;
  logic                                  idle_req;
  logic                                  wake_req;
  logic                                  traffic_en;
  logic                                  traffic_next;
  logic [TIME_BITS-1:0]                  zq_step_wait;
  logic [TIME_BITS-1:0]                  zq_timeout;
  logic [WORDS_BITS-1:0]                 offset_words;
  logic [WORDS_BITS-1:0]                 deskew_words;
  logic [TIME_BITS-1:0]                  settle_wait;
  logic [TIME_BITS-1:0]                  wake_timeout;
  logic [TIME_BITS-1:0]                  train_timeout;
  logic [DELAY_BITS-1:0]                 min_run;
  logic                                  odd_hold;
  logic [7:0]                            flush_words;
  logic [NBITS-1:0]                      delay_we;
  logic [NBITS-1:0]                      trim_we;
  logic [BIT_WDATA_BITS-1:0]             bit_wdata;
  bit_read_e                             read_sel;
  logic [NBITS-1:0][BIT_RDATA_BITS-1:0]  bit_rdata;
  logic [STATUS_BITS-1:0]                status;
  logic [31:0]                           err_count_q, err_count_d;
  logic [TIME_BITS:0]                    train_cycles_q, train_cycles_d;
  logic [31:0]                           wake_cycles;

  logic                                  zq_pu_valid;
  logic                                  zq_pd_valid;
  logic [CODE_BITS-1:0]                  zq_result;
  logic                                  offset_done;
  logic [TRIM_BITS-1:0]                  offset_zq_trim;
  logic                                  deskew_done;
  logic                                  deskew_fail;

  // The register block holds the ZQ comparator's trim and the bits hold the
  // slicers'. Offset calibration loads its trial trims into them every cycle.
  logic trim_load;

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
    .traffic_next_o  (traffic_next),
    .tap_o           (tap_o),
    .odd_hold_o      (odd_hold),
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
    .zq_trim_o       (zq_trim_o),
    .delay_we_o      (delay_we),
    .trim_we_o       (trim_we),
    .bit_wdata_o     (bit_wdata),
    .read_sel_o      (read_sel),
    .bit_rdata_i     (bit_rdata),
    .pu_we_i         (zq_pu_valid),
    .pd_we_i         (zq_pd_valid),
    .zq_result_i     (zq_result),
    .trim_we_i       (trim_load),
    .zq_trim_i       (offset_zq_trim),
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

  // The receive path's start in words, registered: its adder in front of the compare
  // and the commands to the bits left -20 ps at the slow corner.
  logic [TIME_BITS-1:0] rx_start_words_q;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      rx_start_words_q <= '0;
    end else begin
      rx_start_words_q <= TIME_BITS'(STROBE_START_WORDS + DIV_RESTART_CYCLES) + settle_wait;
    end
  end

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
        if (wait_q >= rx_start_words_q) begin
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

  // bits
  ds_state_e                         ds_state_next;
  logic                              ds_done_next;
  ofs_state_e                        ofs_state_next;
  logic [2:0]                        ofs_step_next;
  bit_cmd_t                          bit_cmd;
  bit_cmd_t                          bit_cmd_q;
  logic                              dq_prbs;
  logic                              dqs_toggle;
  logic [NBITS-1:0]                  ofs_counted;
  logic [NBITS-1:0]                  ds_counted;
  logic [NBITS-1:0]                  at_centre;
  logic [NBITS-1:0]                  at_zero;
  logic [NBITS-1:0]                  measure_busy;
  logic [NBITS-1:0]                  found;
  logic [NBITS-1:0]                  bad;
  logic [NBITS-1:0]                  measured;
  logic [NBITS-1:0]                  locked;
  logic [NBITS-1:0]                  clean;
  logic [NBITS-1:0]                  shifted;
  logic [NBITS-1:0][4:0]             bit_errors;

  // One generator for the slice, each bit a window into its sequence. The window goes
  // out through a flop here and the bit's input register, so it is taken two words
  // ahead and the bit holds the word being sent.
  logic [6:0]             prbs_state_q, prbs_state_d;
  logic [PRBS_WINDOW-1:0] prbs_window;
  logic [PRBS_WINDOW-1:0] prbs_window_ahead_q;

  assign prbs_state_d = prbs7_next_word(prbs_state_q);

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      prbs_state_q        <= PRBS_SEED;
      prbs_window_ahead_q <= prbs7_window(prbs7_next_word(PRBS_SEED));
    end else begin
      prbs_state_q        <= prbs_state_d;
      prbs_window_ahead_q <= prbs7_window(prbs7_next_word(prbs_state_d));
    end
  end

  assign prbs_window = prbs7_window(prbs_state_q);

  for (genvar b = 0; b < NBITS; b++) begin : g_bit
    dq_bit u_bit (
      .clk_i          (clk_i),
      .rst_ni         (rst_n),
      .ck8_i          (ck8_i[b]),
      .rx_word_i      (rx_word_i[b]),
      .cmd_i          (bit_cmd_q),
      .prbs_sent_i    (dq_prbs),
      .strobe_sent_i  (dqs_toggle),
      .tx_state_i     (prbs_window_ahead_q[8*b +: 7]),
      .offset_words_i (offset_words),
      .deskew_words_i (deskew_words),
      .min_run_i      (min_run),
      .odd_hold_i     (odd_hold),
      .delay_we_i     (delay_we[b]),
      .trim_we_i      (trim_we[b]),
      .wdata_i        (bit_wdata),
      .read_sel_i     (read_sel),
      .delay_code_o   (delay_code_o[b]),
      .dca_code_o     (dca_code_o[b]),
      .trim_o         (trim_o[b]),
      .div_en_o       (div_en_o[b]),
      .rx_valid_o     (rx_valid_o[b]),
      .rdata_o        (bit_rdata[b]),
      .ofs_counted_o  (ofs_counted[b]),
      .ds_counted_o   (ds_counted[b]),
      .at_centre_o    (at_centre[b]),
      .at_zero_o      (at_zero[b]),
      .measure_busy_o (measure_busy[b]),
      .found_o        (found[b]),
      .bad_o          (bad[b]),
      .measured_o     (measured[b]),
      .locked_o       (locked[b]),
      .clean_o        (clean[b]),
      .shifted_o      (shifted[b]),
      .errors_o       (bit_errors[b])
    );
  end

  // offset calibration
  offset_cal u_offset_cal (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .start_i        (offset_start_q),
    .abort_i        (abort),
    .words_i        (offset_words),
    .settle_i       (settle_wait),
    .state_next_o   (ofs_state_next),
    .step_next_o    (ofs_step_next),
    .bits_counted_i (&ofs_counted),
    .zq_cmp_i       (zq_cmp),
    .zq_trim_o      (offset_zq_trim),
    .done_o         (offset_done)
  );

  // deskew
  deskew u_deskew (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .start_i        (deskew_start_q),
    .abort_i        (abort),
    .settle_i       (settle_wait),
    .state_next_o   (ds_state_next),
    .done_next_o    (ds_done_next),
    .counted_i      (&ds_counted),
    .at_centre_i    (&at_centre),
    .at_zero_i      (&at_zero),
    .measure_busy_i (|measure_busy),
    .found_i        (&found),
    .bad_i          (|bad),
    .measured_i     (&measured),
    .done_o         (deskew_done),
    .fail_o         (deskew_fail)
  );

  // idle and wake
  link_t link;
  link_t link_next;
  logic  wake_done;
  logic  extra_edge;
  logic  wake_timeout_flag;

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
    .link_o         (link),
    .link_next_o    (link_next),
    .wake_done_o    (wake_done),
    .extra_edge_o   (extra_edge),
    .timeout_o      (wake_timeout_flag),
    .wake_cycles_o  (wake_cycles)
  );

  // Drive the slice from the step in progress. Every output to the analog side
  // comes from a flop loaded with the drive of the next state, because a decode of
  // a changing state can glitch an enable that the strobe's own clock samples.
  typedef struct packed {
    logic dqs_toggle;
    logic dq_drive_en;
    logic dq_odt_en;
    logic cal;
    logic dqs_rx_en;
    logic dqs_gate;
    logic div_en;
    logic fifo_restart;
    logic dq_prbs;
  } drive_t;

  // The strobe keeps running through the second ZQ calibration, which deskew
  // needs, but the cal switch opens, because it also shorts the ZQ comparator.
  function automatic drive_t drive_of(train_state_e train, logic [TIME_BITS-1:0] wait_count, logic trained,
                                      link_t link_state, ds_state_e ds, logic traffic);
    drive_t drive;
    drive              = '0;
    drive.fifo_restart = 1'b1;
    unique case (train)
      // DQ legs and DQ termination off, strobe running; div8 restarts on the running
      // strobe, so its enable stays low until the first edges have reached it
      TR_RX_START, TR_OFFSET, TR_ZQ_TRIMMED: begin
        drive.dqs_toggle   = 1'b1;
        drive.cal          = train != TR_ZQ_TRIMMED;
        drive.dqs_rx_en    = 1'b1;
        drive.dqs_gate     = 1'b1;
        drive.div_en       = !(train == TR_RX_START
                               && wait_count < TIME_BITS'(STROBE_START_WORDS + DIV_RESTART_CYCLES));
        drive.fifo_restart = train == TR_RX_START;
      end
      TR_DESKEW: begin
        drive.dqs_toggle   = 1'b1;
        drive.dq_drive_en  = 1'b1;
        drive.dq_odt_en    = 1'b1;
        drive.dqs_rx_en    = 1'b1;
        drive.dqs_gate     = 1'b1;
        drive.div_en       = ds != DS_RESTART;
        drive.fifo_restart = ds == DS_RESTART || ds == DS_SETTLE;
        drive.dq_prbs      = 1'b1;
      end
      default: begin
        if (trained) begin
          drive.dqs_toggle   = link_state.dqs_toggle;
          drive.dq_drive_en  = link_state.dq_drive_en;
          drive.dq_odt_en    = 1'b1;
          drive.dqs_rx_en    = link_state.dqs_rx_en;
          drive.dqs_gate     = link_state.dqs_gate;
          drive.div_en       = 1'b1;
          drive.fifo_restart = 1'b0;
          drive.dq_prbs      = link_state.waking || (link_state.active && traffic);
        end
      end
    endcase
    return drive;
  endfunction

  drive_t drive_next;
  drive_t drive_q;

  assign drive_next = drive_of(train_d, wait_d, trained_d, link_next, ds_state_next, traffic_en);

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      drive_q <= drive_of(TR_IDLE, '0, 1'b0, '0, DS_IDLE, 1'b0);
    end else begin
      drive_q <= drive_next;
    end
  end

  assign dq_drive_en_o = drive_q.dq_drive_en;
  assign dq_odt_en_o   = drive_q.dq_odt_en;
  assign cal_o         = drive_q.cal;
  assign dqs_rx_en_o   = drive_q.dqs_rx_en;
  assign dqs_gate_o    = drive_q.dqs_gate;
  assign dq_prbs       = drive_q.dq_prbs;
  assign dqs_toggle    = drive_q.dqs_toggle;

  // Commands to the bits, registered here and again at each bit's edge. The broadcast
  // spans the row of 16 bits, and straight from the sequencers' next state it left
  // -168 ps at the slow corner, so it gets a whole word cycle from this flop.
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      bit_cmd_q <= BIT_CMD_RESET;
    end else begin
      bit_cmd_q <= bit_cmd;
    end
  end

  always_comb begin
    bit_cmd              = BIT_CMD_RESET;
    bit_cmd.div_en       = drive_next.div_en;
    bit_cmd.fifo_restart = drive_next.fifo_restart;
    bit_cmd.trim_load    = train_d == TR_RX_START || train_d == TR_OFFSET || train_d == TR_ZQ_TRIMMED;
    bit_cmd.ofs_state    = ofs_state_next;
    bit_cmd.ofs_step     = ofs_step_next;
    bit_cmd.ds_state     = ds_state_next;
    bit_cmd.store        = ds_done_next;
    bit_cmd.trained      = trained_d;
    bit_cmd.traffic      = traffic_next;
    bit_cmd.counting     = trained_d && link_next.active && traffic_next;
  end

  assign trim_load = train_q == TR_RX_START || train_q == TR_OFFSET || train_q == TR_ZQ_TRIMMED;

  // transmit words
  logic [NBITS-1:0][WORD_BITS-1:0] tx_word;
  logic [WORD_BITS-1:0]            dqs_word;

  assign dqs_word = dqs_toggle ? DQS_WORD : '0;

  for (genvar b = 0; b < NBITS; b++) begin : g_tx
    assign tx_word[b] = dq_prbs ? prbs_window[8*b +: WORD_BITS] : FILLER_WORD;

    ser16to8 u_ser (
      .clk_i       (clk_i),
      .clk_fast_i  (clk_fast_i),
      .rst_ni      (rst_n),
      .rst_fast_ni (rst_fast_chain_q[b]),
      .word_i      (tx_word[b]),
      .byte_o      (tx_byte_o[b])
    );
  end

  ser16to8 u_ser_dqs (
    .clk_i       (clk_i),
    .clk_fast_i  (clk_fast_i),
    .rst_ni      (rst_n),
    .rst_fast_ni (rst_fast_chain_q[NBITS]),
    .word_i      (dqs_word),
    .byte_o      (dqs_byte_o)
  );

  // error count of the trained link, each bit's word count registered in the bit
  logic        counting;
  logic [2:0]  counting_q;
  logic        traffic_q;
  logic [8:0]  word_errors;
  logic [8:0]  word_errors_q;
  logic        err_full;

  assign counting = trained_q && link.active && traffic_en;

  // The pairs and quads are summed and registered, then the rest, and the count takes
  // the word's total three words after the bits checked it. Compare, popcount and
  // tree in one word cycle left -0.98 ns at the slow corner, and two stages -0.32 ns.
  logic [NBITS/2-1:0][5:0] sum_pair;
  logic [NBITS/4-1:0][6:0] sum_quad, sum_quad_q;
  logic [NBITS/8-1:0][7:0] sum_octet;

  always_comb begin
    for (int k = 0; k < NBITS / 2; k++) sum_pair[k] = 6'(bit_errors[2 * k]) + 6'(bit_errors[2 * k + 1]);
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
      traffic_q     <= 1'b0;
      err_count_q   <= '0;
      sum_quad_q    <= '0;
      word_errors_q <= '0;
      counting_q    <= '0;
    end else begin
      traffic_q     <= traffic_en;
      err_count_q   <= err_count_d;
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
    status[STATUS_IDLE]           = link.idle;
    status[STATUS_WAKE_DONE]      = wake_done;
    status[STATUS_DESKEW_FAIL]    = deskew_fail_q;
    status[STATUS_CHECKER_LOCKED] = &locked;
  end

endmodule
