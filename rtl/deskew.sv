// per-bit deskew training

module deskew import fundq_pkg::*; (
  input  logic                                  clk_i,
  input  logic                                  rst_ni,
  input  logic                                  start_i,
  input  logic                                  abort_i,
  input  logic [TIME_BITS-1:0]                  settle_i,
  input  logic [WORDS_BITS-1:0]                 words_i,
  input  logic [DELAY_BITS-1:0]                 min_run_i,

  // checkers
  input  logic [NBITS-1:0]                      checked_i,
  input  logic [NBITS-1:0]                      err_even_i,
  input  logic [NBITS-1:0]                      err_odd_i,
  input  logic [NBITS-1:0]                      measure_busy_i,
  input  logic [NBITS-1:0]                      measured_i,
  input  logic [NBITS-1:0][6:0]                 latency_i,
  output logic                                  lock_o,
  output logic                                  measure_o,

  // strobe path
  output logic [NBITS-1:0][DELAY_BITS-1:0]      code_o,
  output logic                                  div_en_o,
  output logic                                  fifo_restart_o,

  output logic                                  done_o,
  output logic                                  fail_o,
  output logic [NBITS-1:0][DELAY_BITS-1:0]      best_code_o,
  output logic [NBITS-1:0][DELAY_BITS:0]        best_width_o,
  output logic [NBITS-1:0]                      found_o,
  output logic [NBITS-1:0][LATENCY_BITS-1:0]    latency_o
);

  typedef enum logic [3:0] {
    DS_IDLE, DS_RESTART, DS_SETTLE, DS_LOCK, DS_CHECK, DS_NEXT, DS_WALK, DS_MEASURE, DS_MEASURE_WAIT
  } ds_state_e;

  ds_state_e                            state_q, state_d;
  logic                                 final_q, final_d;
  logic [DELAY_BITS-1:0]                code_q, code_d;
  logic [NBITS-1:0][DELAY_BITS-1:0]     walk_q, walk_d;
  logic [TIME_BITS-1:0]                 wait_q, wait_d;
  logic [NBITS-1:0][WORDS_BITS-1:0]     count_q, count_d;
  logic [NBITS-1:0]                     even_bad_q, even_bad_d;
  logic [NBITS-1:0]                     odd_bad_q, odd_bad_d;
  logic [NBITS-1:0][DELAY_BITS-1:0]     run_start_q, run_start_d;
  logic [NBITS-1:0][DELAY_BITS:0]       run_len_q, run_len_d;
  logic [NBITS-1:0]                     run_edge_q, run_edge_d;
  logic [NBITS-1:0][DELAY_BITS-1:0]     best_start_q, best_start_d;
  logic [NBITS-1:0][DELAY_BITS:0]       best_len_q, best_len_d;
  logic [NBITS-1:0][LATENCY_BITS-1:0]   latency_q, latency_d;
  logic                                 fail_q, fail_d;
  logic                                 done_q, done_d;

  // registered, a cycle late: a counted bit has stopped counting
  logic all_counted;
  logic all_counted_q;
  always_comb begin
    all_counted = 1'b1;
    for (int b = 0; b < NBITS; b++) begin
      if (count_q[b] < words_i) begin
        all_counted = 1'b0;
      end
    end
  end

  // centre of the widest run, the lower middle code when its width is even
  logic [NBITS-1:0][DELAY_BITS-1:0] centre;
  logic [NBITS-1:0]                 found;
  // A stored run ends before code 127, so start plus half its width stays in range.
  for (genvar b = 0; b < NBITS; b++) begin : g_centre
    logic [DELAY_BITS-1:0] half;
    assign half      = DELAY_BITS'((best_len_q[b] - 1'b1) >> 1);
    assign centre[b] = (best_len_q[b] == '0) ? '0 : best_start_q[b] + half;
    assign found[b]  = best_len_q[b] != '0 && best_len_q[b] >= {1'b0, min_run_i};
  end

  always_comb begin
    state_d      = state_q;
    final_d      = final_q;
    code_d       = code_q;
    walk_d       = walk_q;
    wait_d       = wait_q;
    count_d      = count_q;
    even_bad_d   = even_bad_q;
    odd_bad_d    = odd_bad_q;
    run_start_d  = run_start_q;
    run_len_d    = run_len_q;
    run_edge_d   = run_edge_q;
    best_start_d = best_start_q;
    best_len_d   = best_len_q;
    latency_d    = latency_q;
    fail_d       = fail_q;
    lock_o       = 1'b0;
    measure_o    = 1'b0;
    done_d       = 1'b0;

    unique case (state_q)
      DS_IDLE: begin
        if (start_i) begin
          state_d     = DS_RESTART;
          final_d     = 1'b0;
          code_d      = '0;
          wait_d      = '0;
          run_len_d   = '0;
          run_edge_d  = '0;
          best_len_d  = '0;
          best_start_d = '0;
          fail_d      = 1'b0;
        end
      end

      // hold div8 in reset after the code write
      DS_RESTART: begin
        wait_d = wait_q + 1'b1;
        if (wait_q >= TIME_BITS'(DIV_RESTART_CYCLES - 1)) begin
          wait_d  = '0;
          state_d = DS_SETTLE;
        end
      end

      DS_SETTLE: begin
        wait_d = wait_q + 1'b1;
        if (wait_q >= settle_i) begin
          state_d = DS_LOCK;
        end
      end

      // seed every checker from its first fresh word
      DS_LOCK: begin
        lock_o     = 1'b1;
        count_d    = '0;
        even_bad_d = '0;
        odd_bad_d  = '0;
        state_d    = DS_CHECK;
      end

      DS_CHECK: begin
        for (int b = 0; b < NBITS; b++) begin
          if (checked_i[b] && count_q[b] < words_i) begin
            count_d[b]    = count_q[b] + 1'b1;
            even_bad_d[b] = even_bad_q[b] | err_even_i[b];
            odd_bad_d[b]  = odd_bad_q[b] | err_odd_i[b];
          end
        end
        if (all_counted_q && final_q) begin
          state_d = DS_MEASURE;
        end else if (all_counted_q) begin
          state_d = DS_NEXT;
        end
      end

      // A run that starts at code 0 or is still open at the last code
      // touches an end of the sweep and never counts.
      DS_NEXT: begin
        for (int b = 0; b < NBITS; b++) begin
          if (!even_bad_q[b] && !odd_bad_q[b]) begin
            if (run_len_q[b] == '0) begin
              run_start_d[b] = code_q;
              run_edge_d[b]  = code_q == '0;
            end
            run_len_d[b] = run_len_q[b] + 1'b1;
          end else begin
            if (run_len_q[b] > best_len_q[b] && !run_edge_q[b]) begin
              best_len_d[b]   = run_len_q[b];
              best_start_d[b] = run_start_q[b];
            end
            run_len_d[b] = '0;
          end
        end
        wait_d = '0;
        if (code_q == DELAY_CODE_LAST) begin
          walk_d  = {NBITS{code_q}};
          state_d = DS_WALK;
        end else begin
          code_d  = code_q + 1'b1;
          state_d = DS_RESTART;
        end
      end

      // Step each code down from 127 to its centre one code a word. A jump of the code
      // under the running strobe would cut a strobe pulse in the line shorter than it carries.
      DS_WALK: begin
        for (int b = 0; b < NBITS; b++) begin
          if (walk_q[b] != centre[b]) begin
            walk_d[b] = walk_q[b] - 1'b1;
          end
        end
        if (walk_q == centre) begin
          final_d = 1'b1;
          state_d = DS_RESTART;
        end
      end

      // the final code has had its own restart; measure the latency there
      DS_MEASURE: begin
        measure_o = 1'b1;
        state_d   = DS_MEASURE_WAIT;
      end

      DS_MEASURE_WAIT: begin
        if (measure_busy_i == '0) begin
          for (int b = 0; b < NBITS; b++) begin
            latency_d[b] = (latency_i[b] >= 7'(LATENCY_MIN_BITS))
                         ? {1'b0, latency_i[b]}
                         : {1'b0, latency_i[b]} + LATENCY_BITS'(PRBS_PERIOD);
          end
          fail_d  = !(&found) || |even_bad_q || |odd_bad_q || !(&measured_i);
          state_d = DS_IDLE;
          done_d  = 1'b1;
        end
      end

      default: state_d = DS_IDLE;
    endcase

    if (abort_i) begin
      state_d = DS_IDLE;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= DS_IDLE;
      final_q      <= 1'b0;
      code_q       <= '0;
      walk_q       <= '0;
      wait_q       <= '0;
      count_q      <= '0;
      even_bad_q   <= '0;
      odd_bad_q    <= '0;
      run_start_q  <= '0;
      run_len_q    <= '0;
      run_edge_q   <= '0;
      best_start_q <= '0;
      best_len_q   <= '0;
      latency_q    <= '0;
      fail_q       <= 1'b0;
      done_q       <= 1'b0;
      all_counted_q <= 1'b0;
    end else begin
      state_q      <= state_d;
      final_q      <= final_d;
      code_q       <= code_d;
      walk_q       <= walk_d;
      wait_q       <= wait_d;
      count_q      <= count_d;
      even_bad_q   <= even_bad_d;
      odd_bad_q    <= odd_bad_d;
      run_start_q  <= run_start_d;
      run_len_q    <= run_len_d;
      run_edge_q   <= run_edge_d;
      best_start_q <= best_start_d;
      best_len_q   <= best_len_d;
      latency_q    <= latency_d;
      fail_q       <= fail_d;
      done_q       <= done_d;
      all_counted_q <= state_q == DS_CHECK && all_counted;
    end
  end

  // every bit on the sweep code, then each on its own centre
  for (genvar b = 0; b < NBITS; b++) begin : g_code
    assign code_o[b] = (final_q || state_q == DS_WALK) ? walk_q[b] : code_q;
  end

  // results and flag are settled when done is seen
  assign done_o         = done_q;
  assign div_en_o       = state_q != DS_RESTART;
  assign fifo_restart_o = state_q == DS_RESTART || state_q == DS_SETTLE;
  assign fail_o         = fail_q;
  assign best_code_o    = centre;
  assign best_width_o   = best_len_q;
  assign found_o        = found;
  assign latency_o      = latency_q;

endmodule
