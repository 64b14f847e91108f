// DQ bit slice of the logic

module dq_bit import fundq_pkg::*; (
  input  logic                         clk_i,
  input  logic                         rst_ni,

  // this bit's strobe domain
  input  logic                         ck8_i,
  input  logic [WORD_BITS-1:0]         rx_word_i,

  // from the control, each registered at this edge
  input  bit_cmd_t                     cmd_i,
  input  logic                         prbs_sent_i,
  input  logic                         strobe_sent_i,
  input  logic [6:0]                   tx_state_i,
  input  logic [WORDS_BITS-1:0]        offset_words_i,
  input  logic [WORDS_BITS-1:0]        deskew_words_i,
  input  logic [DELAY_BITS-1:0]        min_run_i,
  input  logic                         odd_hold_i,
  input  logic                         delay_we_i,
  input  logic                         trim_we_i,
  input  logic [BIT_WDATA_BITS-1:0]    wdata_i,
  input  bit_read_e                    read_sel_i,

  // analog side
  output logic [DELAY_BITS-1:0]        delay_code_o,
  output logic [DCA_BITS-1:0]          dca_code_o,
  output logic [1:0][TRIM_BITS-1:0]    trim_o,
  output logic                         div_en_o,
  output logic                         rx_valid_o,

  // to the control, each from a flop
  output logic [BIT_RDATA_BITS-1:0]    rdata_o,
  output logic                         ofs_counted_o,
  output logic                         ds_counted_o,
  output logic                         at_centre_o,
  output logic                         at_zero_o,
  output logic                         measure_busy_o,
  output logic                         found_o,
  output logic                         bad_o,
  output logic                         measured_o,
  output logic                         locked_o,
  output logic                         clean_o,
  output logic                         shifted_o,
  output logic [4:0]                   errors_o
);

  // inputs
  bit_cmd_t              cmd_q;
  logic                  prbs_sent_q;
  logic                  strobe_sent_q;
  logic [6:0]            tx_state_q;
  logic [WORDS_BITS-1:0] offset_words_q;
  logic [WORDS_BITS-1:0] deskew_words_q;
  logic [DELAY_BITS-1:0] min_run_q;
  logic                  odd_hold_q;
  logic                  delay_we_q;
  logic                  trim_we_q;
  logic [BIT_WDATA_BITS-1:0] wdata_q;
  bit_read_e             read_sel_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cmd_q          <= BIT_CMD_RESET;
      prbs_sent_q    <= 1'b0;
      strobe_sent_q  <= 1'b0;
      delay_we_q     <= 1'b0;
      trim_we_q      <= 1'b0;
      read_sel_q     <= READ_BIT;
    end else begin
      cmd_q          <= cmd_i;
      prbs_sent_q    <= prbs_sent_i;
      strobe_sent_q  <= strobe_sent_i;
      delay_we_q     <= delay_we_i;
      trim_we_q      <= trim_we_i;
      read_sel_q     <= read_sel_i;
    end
  end

  // Data and settings reload every cycle, reset or not, so they need no reset. A
  // reset flop maps to a set-reset cell and an inverter on its output.
  always_ff @(posedge clk_i) begin
    tx_state_q     <= tx_state_i;
    offset_words_q <= offset_words_i;
    deskew_words_q <= deskew_words_i;
    min_run_q      <= min_run_i;
    odd_hold_q     <= odd_hold_i;
    wdata_q        <= wdata_i;
  end

  // The write side is held in reset while div8 is, because ck8 does not run then
  // and the reset would otherwise never reach these flops.
  logic div_en_q;
  logic ck8_reset_n;
  logic rst_ck8_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_en_q <= 1'b0;
    end else begin
      div_en_q <= cmd_q.div_en;
    end
  end

  assign ck8_reset_n = rst_ni && div_en_q;

  sync_2ff u_rst_ck8_sync (.clk_i(ck8_i), .rst_ni(ck8_reset_n), .d_i(1'b1), .q_o(rst_ck8_n));

  // strobe FIFO
  logic                 skip_q;
  logic                 rx_valid;
  logic [WORD_BITS-1:0] rx_word;

  strobe_fifo u_fifo (
    .wclk_i    (ck8_i),
    .wrst_ni   (rst_ck8_n),
    .wdata_i   (rx_word_i),
    .rclk_i    (clk_i),
    .rrst_ni   (rst_ni),
    .restart_i (cmd_q.fifo_restart),
    .skip_i    (skip_q),
    .rvalid_o  (rx_valid),
    .rdata_o   (rx_word)
  );

  // checker of both slicers
  logic       locked;
  logic       checked;
  logic [3:0] err_even;
  logic [3:0] err_odd;
  logic       err_even_any;
  logic       err_odd_any;
  logic       clean_minus;
  logic       clean_plus;
  logic       searching;
  logic       measured;
  logic [6:0] latency;

  prbs7 u_prbs7 (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .tx_state_i     (tx_state_q),
    .lock_i         (cmd_q.ds_state == DS_LOCK),
    .rx_valid_i     (rx_valid),
    .rx_word_i      (rx_word),
    .locked_o       (locked),
    .checked_o      (checked),
    .err_even_o     (err_even),
    .err_odd_o      (err_odd),
    .err_even_any_o (err_even_any),
    .err_odd_any_o  (err_odd_any),
    .clean_minus_o  (clean_minus),
    .clean_plus_o   (clean_plus),
    .measure_i      (cmd_q.ds_state == DS_MEASURE),
    .measure_busy_o (searching),
    .measured_o     (measured),
    .latency_o      (latency)
  );

  // offset search of both slicers
  logic [1:0][TRIM_BITS-1:0] trial_trim;

  offset_search u_offset (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .state_i    (cmd_q.ofs_state),
    .step_i     (cmd_q.ofs_step),
    .words_i    (offset_words_q),
    .rx_valid_i (rx_valid),
    .rx_word_i  (rx_word),
    .trim_o     (trial_trim),
    .counted_o  (ofs_counted_o)
  );

  // deskew runs and the bit's delay code
  logic [WORDS_BITS-1:0] count_q, count_d;
  logic                  even_bad_q, even_bad_d;
  logic                  odd_bad_q, odd_bad_d;
  logic [DELAY_BITS-1:0] run_start_q, run_start_d;
  logic [DELAY_BITS:0]   run_len_q, run_len_d;
  logic                  run_edge_q, run_edge_d;
  logic [DELAY_BITS-1:0] best_start_q, best_start_d;
  logic [DELAY_BITS:0]   best_len_q, best_len_d;
  logic [DELAY_BITS-1:0] delay_q, delay_d;

  // centre of the widest run, the lower middle code when its width is even
  function automatic logic [DELAY_BITS-1:0] centre_of(logic [DELAY_BITS-1:0] start, logic [DELAY_BITS:0] len);
    // A stored run ends before code 127, so start plus half its width stays in range.
    return (len == '0) ? '0 : start + DELAY_BITS'((len - 1'b1) >> 1);
  endfunction

  // The centre and the adjuster's code are pipelined, a register a stage, behind the
  // runs, which change only in DS_NEXT. Deskew holds the bits at code 127, where a
  // centre never is, for WALK_HOLD words before the walk, until the stages have settled.
  logic [DELAY_BITS-1:0] centre_q;
  logic                  found;

  assign found = best_len_q != '0 && best_len_q >= {1'b0, min_run_q};

  // Each slicer's bits alone follow the PRBS7 recurrence, because the sequence taken
  // every other bit is the same sequence. A check of each slicer's bits against its own
  // past needs no seed, so one slicer's errors never show on the other. The bit's
  // checker cannot tell them apart: it seeds from both slicers' bits.
  logic [1:0][6:0] side_hist_q, side_hist_d;
  logic            side_primed_q, side_primed_d;
  logic [1:0]      side_err;
  logic [1:0]      side_bad_q, side_bad_d;

  always_comb begin
    for (int side = 0; side < 2; side++) begin
      logic [14:0] stream;
      stream = {rx_word[14 + side], rx_word[12 + side], rx_word[10 + side], rx_word[8 + side],
                rx_word[6 + side], rx_word[4 + side], rx_word[2 + side], rx_word[side], side_hist_q[side]};
      side_err[side] = 1'b0;
      for (int n = 7; n < 15; n++) side_err[side] = side_err[side] | (stream[n] ^ stream[n - 6] ^ stream[n - 7]);
      // a stuck-low slicer satisfies the recurrence, but zero is no PRBS7 state
      if (stream == '0) side_err[side] = 1'b1;
      side_hist_d[side] = rx_valid ? stream[14:8] : side_hist_q[side];
    end
  end

  // Each slicer's own run that holds the bit's widest run, kept as the sum of its first
  // and last codes, which is twice its centre. The slicer's run is still open when the
  // bit's run closes on the other slicer's errors, so its end is taken when it closes.
  // A slicer whose own run does not hold the bit's run is not found.
  logic [1:0]                   side_open_q, side_open_d;
  logic [1:0]                   side_pending_q, side_pending_d;
  logic [1:0]                   side_found_q, side_found_d;
  logic [1:0][DELAY_BITS-1:0]   side_start_q, side_start_d;
  logic [1:0][DELAY_BITS:0]     side_sum_q, side_sum_d;
  logic                         new_best;
  logic signed [DELAY_BITS+1:0] side_split_q;
  logic signed [DELAY_BITS+4:0] dca_step;
  logic                         sides_found_q;
  logic [DCA_BITS-1:0]          dca_trained;
  logic [DCA_BITS-1:0]          dca_q, dca_d;

  assign new_best = (even_bad_q || odd_bad_q) && run_len_q > best_len_q && !run_edge_q;

  // The odd eye's centre less the even one's, in half line codes. One line code is
  // 1.18 to 1.21 adjuster codes at tt, ss and ff, so the adjuster moves by 5/8 of
  // the half codes, rounded, and stops at the ends of its range.
  assign dca_step = ($signed(side_split_q) * 5 + 4) >>> 3;

  always_comb begin
    if (dca_step > 12'sd7) begin
      dca_trained = 4'd15;
    end else if (dca_step < -12'sd8) begin
      dca_trained = 4'd0;
    end else begin
      dca_trained = DCA_BITS'(dca_step + 12'sd8);
    end
  end

  // the split, then its range flag
  always_ff @(posedge clk_i) begin
    side_split_q <= $signed({1'b0, side_sum_q[1]}) - $signed({1'b0, side_sum_q[0]});
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sides_found_q <= 1'b0;
    end else begin
      // A split of more than a whole range beyond the adjuster's pairs one slicer's run with the
      // other's in the next UI, so the bit then keeps its own centre and the adjuster stays at mid-scale.
      sides_found_q <= side_found_q[0] && side_found_q[1] && dca_step <= 12'sd15 && dca_step >= -12'sd16;
    end
  end

  always_comb begin
    count_d      = count_q;
    even_bad_d   = even_bad_q;
    odd_bad_d    = odd_bad_q;
    run_start_d  = run_start_q;
    run_len_d    = run_len_q;
    run_edge_d   = run_edge_q;
    best_start_d = best_start_q;
    best_len_d   = best_len_q;
    delay_d      = delay_q;
    side_open_d    = side_open_q;
    side_pending_d = side_pending_q;
    side_found_d   = side_found_q;
    side_start_d   = side_start_q;
    side_sum_d     = side_sum_q;
    side_primed_d  = side_primed_q;
    side_bad_d     = side_bad_q;
    dca_d        = dca_q;

    // A forced code, refused while deskew runs and while trained: a jump under the
    // running strobe can cut a pulse in the line, and nothing would restart div8.
    if (delay_we_q && cmd_q.ds_state == DS_IDLE && !cmd_q.trained) begin
      delay_d = wdata_q[DELAY_BITS-1:0];
    end

    // a forced adjuster code, written with the trims
    if (trim_we_q && cmd_q.ds_state == DS_IDLE) begin
      dca_d = wdata_q[19:16];
    end

    unique case (cmd_q.ds_state)
      DS_START: begin
        run_len_d    = '0;
        run_edge_d   = 1'b0;
        best_len_d   = '0;
        best_start_d = '0;
        side_open_d    = '0;
        side_pending_d = '0;
        side_found_d   = '0;
        dca_d        = DCA_MID;
      end

      DS_HOME: begin
        if (delay_q != '0) begin
          delay_d = delay_q - 1'b1;
        end
      end

      DS_LOCK: begin
        count_d       = '0;
        even_bad_d    = 1'b0;
        odd_bad_d     = 1'b0;
        side_bad_d    = '0;
        side_primed_d = 1'b0;
      end

      DS_CHECK: begin
        if (checked && count_q < deskew_words_q) begin
          count_d    = count_q + 1'b1;
          even_bad_d = even_bad_q | err_even_any;
          odd_bad_d  = odd_bad_q | err_odd_any;
        end
        // the words that the bit's checker counts, each after a counted word
        if (rx_valid) begin
          side_primed_d = checked;
          if (checked && side_primed_q && count_q < deskew_words_q) side_bad_d = side_bad_q | side_err;
        end
      end

      // A run that starts at code 0 or is still open at the last code touches an end
      // of the sweep and never counts.
      DS_NEXT: begin
        if (!even_bad_q && !odd_bad_q) begin
          if (run_len_q == '0) begin
            run_start_d = delay_q;
            run_edge_d  = delay_q == '0;
          end
          run_len_d = run_len_q + 1'b1;
        end else begin
          if (run_len_q > best_len_q && !run_edge_q) begin
            best_len_d   = run_len_q;
            best_start_d = run_start_q;
          end
          run_len_d = '0;
        end
        for (int side = 0; side < 2; side++) begin
          if (!side_bad_q[side] && !side_open_q[side]) begin
            side_open_d[side]  = 1'b1;
            side_start_d[side] = delay_q;
          end
          if (side_bad_q[side] && side_open_q[side]) begin
            side_open_d[side] = 1'b0;
          end
          if (new_best) begin
            side_pending_d[side] = side_open_q[side] && !side_bad_q[side] && side_start_q[side] <= run_start_q;
            side_found_d[side]   = 1'b0;
          end
          if ((new_best && side_start_q[side] <= run_start_q || side_pending_q[side]) && side_open_q[side] &&
              side_bad_q[side]) begin
            side_sum_d[side]     = {1'b0, side_start_q[side]} + {1'b0, delay_q} - 1'b1;
            side_pending_d[side] = 1'b0;
            side_found_d[side]   = 1'b1;
          end
        end
        if (delay_q != DELAY_CODE_LAST) begin
          delay_d = delay_q + 1'b1;
        end
      end

      // Step down from 127 to the centre one code a word. A jump of the code under the
      // running strobe would cut a strobe pulse in the line shorter than it carries.
      DS_WALK: begin
        if (delay_q != centre_q) begin
          delay_d = delay_q - 1'b1;
        end
        if (!odd_hold_q && sides_found_q) begin
          dca_d = dca_trained;
        end
      end

      default: ;
    endcase
  end

  // results, loaded when deskew ends
  logic [5:0]              width_q;
  logic                    found_q;
  logic [LATENCY_BITS-1:0] latency_q;

  // run widths saturate at 63 codes in the register
  logic [5:0] width;
  assign width = (best_len_q > 8'd63) ? 6'd63 : best_len_q[5:0];

  // trims: offset calibration's trials, or a forced code
  logic [TRIM_BITS-1:0] even_q, even_d;
  logic [TRIM_BITS-1:0] odd_q, odd_d;

  always_comb begin
    even_d = trim_we_q ? wdata_q[6:0] : even_q;
    odd_d  = trim_we_q ? wdata_q[14:8] : odd_q;
    if (cmd_q.trim_load) begin
      even_d = trial_trim[0];
      odd_d  = trial_trim[1];
    end
  end

  // Count errors only in words whose bits all left as PRBS. The stored latency
  // L = 16 q + r places them q and q + 1 words back; the flag of the word sent
  // k words back stands at sent[k - 1], since it arrives a cycle late.
  logic [14:0] sent_q;
  logic [15:0] sent;
  logic [3:0]  words_back;
  logic        count_bit;

  assign sent       = {sent_q, prbs_sent_q};
  assign words_back = latency_q[7:4];
  assign count_bit  = sent[words_back - 1'b1] && (latency_q[3:0] == '0 || sent[words_back]);

  // Once trained, the read side skips a cycle for every word sent with the strobe
  // parked, so a wake resumes at the stored latency wherever ck8 falls against the
  // word clock. The word read in the next cycle completed on the strobe word q or
  // q + 1 back (the strobe path is the longer), so the flag is taken a word early: a
  // skip a word early reads the last word before the park after the wake, unchecked,
  // while one a word late would read an unwritten slot. With the stored latency in 64
  // to 190 bits and the skip's own flop a cycle ahead, the flag stands at q - 4, 0 to 7.
  logic [6:0] strobed_q;
  logic [7:0] strobed;
  logic [2:0] strobed_back;

  assign strobed      = {strobed_q, strobe_sent_q};
  assign strobed_back = 3'(words_back - 4'd4);

  // Words checked while the trained link counts errors, since traffic_en was last set,
  // so that a bit that stops checking cannot read as a clean one.
  logic                    traffic_q;
  logic [CHECKED_BITS-1:0] checked_q, checked_d;

  always_comb begin
    checked_d = checked_q;
    if (cmd_q.traffic && !traffic_q) begin
      checked_d = '0;
    end else if (cmd_q.counting && checked && checked_q != '1) begin
      checked_d = checked_q + 1'b1;
    end
  end

  // local read port
  logic [BIT_RDATA_BITS-1:0] read_data;

  always_comb begin
    unique case (read_sel_q)
      READ_TRIM:  read_data = BIT_RDATA_BITS'({dca_q, 1'b0, odd_q, 1'b0, even_q});
      READ_WORDS: read_data = BIT_RDATA_BITS'(checked_q);
      default:    read_data = {latency_q, found_q, width_q, delay_q};
    endcase
  end

  // registers and flags
  logic [BIT_RDATA_BITS-1:0] rdata_q;
  logic                      at_centre_q;
  logic                      at_zero_q;
  logic                      ds_counted_q;
  logic                      busy_q;
  logic                      found_out_q;
  logic                      bad_q;
  logic                      measured_q;
  logic                      locked_q;
  logic                      clean_q;
  logic                      shifted_q;
  logic [4:0]                errors_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q      <= '0;
      even_bad_q   <= 1'b0;
      odd_bad_q    <= 1'b0;
      run_start_q  <= '0;
      run_len_q    <= '0;
      run_edge_q   <= 1'b0;
      best_start_q <= '0;
      best_len_q   <= '0;
      side_hist_q    <= '0;
      side_primed_q  <= 1'b0;
      side_bad_q     <= '0;
      side_open_q    <= '0;
      side_pending_q <= '0;
      side_found_q   <= '0;
      side_start_q   <= '0;
      side_sum_q     <= '0;
      dca_q        <= DCA_MID;
      delay_q      <= '0;
      width_q      <= '0;
      found_q      <= 1'b0;
      latency_q    <= '0;
      even_q       <= '0;
      odd_q        <= '0;
      sent_q       <= '0;
      strobed_q    <= '0;
      skip_q       <= 1'b0;
      traffic_q    <= 1'b0;
      checked_q    <= '0;
      at_centre_q  <= 1'b0;
      at_zero_q    <= 1'b0;
      ds_counted_q <= 1'b0;
      busy_q       <= 1'b0;
      found_out_q  <= 1'b0;
      bad_q        <= 1'b0;
      measured_q   <= 1'b0;
      locked_q     <= 1'b0;
      clean_q      <= 1'b0;
      shifted_q    <= 1'b0;
    end else begin
      count_q      <= count_d;
      even_bad_q   <= even_bad_d;
      odd_bad_q    <= odd_bad_d;
      run_start_q  <= run_start_d;
      run_len_q    <= run_len_d;
      run_edge_q   <= run_edge_d;
      best_start_q <= best_start_d;
      best_len_q   <= best_len_d;
      side_hist_q    <= side_hist_d;
      side_primed_q  <= side_primed_d;
      side_bad_q     <= side_bad_d;
      side_open_q    <= side_open_d;
      side_pending_q <= side_pending_d;
      side_found_q   <= side_found_d;
      side_start_q   <= side_start_d;
      side_sum_q     <= side_sum_d;
      dca_q        <= dca_d;
      delay_q      <= delay_d;
      even_q       <= even_d;
      odd_q        <= odd_d;
      sent_q       <= sent[14:0];
      strobed_q    <= strobed[6:0];
      skip_q       <= cmd_q.trained && !strobed[strobed_back];
      traffic_q    <= cmd_q.traffic;
      checked_q    <= checked_d;
      if (cmd_q.store) begin
        width_q   <= width;
        found_q   <= found;
        latency_q <= (latency >= 7'(LATENCY_MIN_BITS)) ? {1'b0, latency}
                                                       : {1'b0, latency} + LATENCY_BITS'(PRBS_PERIOD);
      end
      // loaded from the next values, so the control reads them without a cycle's lag
      at_centre_q  <= delay_d == centre_q;
      at_zero_q    <= delay_d == '0;
      ds_counted_q <= cmd_q.ds_state == DS_CHECK && !(count_q < deskew_words_q);
      // set by the command, so the control never reads a search that has not begun
      busy_q       <= cmd_q.ds_state == DS_MEASURE || searching;
      found_out_q  <= found;
      bad_q        <= even_bad_q || odd_bad_q;
      measured_q   <= measured;
      locked_q     <= locked;
      clean_q      <= checked && !err_even_any && !err_odd_any;
      shifted_q    <= clean_minus || clean_plus;
    end
  end

  always_ff @(posedge clk_i) begin
    centre_q <= (!odd_hold_q && sides_found_q) ? side_sum_q[0][DELAY_BITS:1] : centre_of(best_start_q, best_len_q);
    rdata_q  <= read_data;
    errors_q <= count_bit ? 5'(err_even) + 5'(err_odd) : '0;
  end

  assign delay_code_o   = delay_q;
  assign dca_code_o     = dca_q;
  assign trim_o[0]      = even_q;
  assign trim_o[1]      = odd_q;
  assign div_en_o       = cmd_q.div_en;
  assign rx_valid_o     = rx_valid;
  assign rdata_o        = rdata_q;
  assign ds_counted_o   = ds_counted_q;
  assign at_centre_o    = at_centre_q;
  assign at_zero_o      = at_zero_q;
  assign measure_busy_o = busy_q;
  assign found_o        = found_out_q;
  assign bad_o          = bad_q;
  assign measured_o     = measured_q;
  assign locked_o       = locked_q;
  assign clean_o        = clean_q;
  assign shifted_o      = shifted_q;
  assign errors_o       = errors_q;

endmodule
