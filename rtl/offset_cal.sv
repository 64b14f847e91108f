// slicer and ZQ comparator offset calibration

module offset_cal import fundq_pkg::*; (
  input  logic                                  clk_i,
  input  logic                                  rst_ni,
  input  logic                                  start_i,
  input  logic                                  abort_i,
  input  logic [WORDS_BITS-1:0]                 words_i,
  input  logic [TIME_BITS-1:0]                  settle_i,

  input  logic [NBITS-1:0]                      rx_valid_i,
  input  logic [NBITS-1:0][WORD_BITS-1:0]       rx_word_i,
  input  logic                                  zq_cmp_i,

  output logic [NBITS-1:0][1:0][TRIM_BITS-1:0]  trim_o,
  output logic [TRIM_BITS-1:0]                  zq_trim_o,
  output logic                                  done_o
);

  // comparators 0 to 2 NBITS - 1 are the slicers, the last one the ZQ comparator
  localparam int NCMP      = 2 * NBITS + 1;
  localparam int ZQ        = 2 * NBITS;
  // ones less zeros, at most 4 a word on a slicer
  localparam int BAL_BITS  = WORDS_BITS + 3;

  typedef enum logic [1:0] {OFS_IDLE, OFS_SETTLE, OFS_COUNT, OFS_DECIDE} ofs_state_e;

  ofs_state_e                       state_q, state_d;
  logic [2:0]                       step_q, step_d;
  logic [TIME_BITS-1:0]             wait_q, wait_d;
  logic [NCMP-1:0]                  sign_q, sign_d;
  logic [NCMP-1:0][5:0]             mag_q, mag_d;
  logic [NCMP-1:0][BAL_BITS-1:0]    bal_q, bal_d;
  logic [NBITS:0][WORDS_BITS-1:0]   count_q, count_d;
  logic                             done_q, done_d;

  // Step 0 reads the sign at trim 0; steps 1 to 6 try magnitude bits 5 to 0.
  logic [5:0] trial_bit;
  assign trial_bit = (state_q == OFS_IDLE || step_q == '0) ? 6'd0 : 6'(6'd1 << (3'd6 - step_q));

  // Both slicers of a bit see the same words, so they share one word
  // count. Count NBITS is the ZQ comparator's, one sample a cycle.
  logic [NBITS:0]                   valid;
  logic [NCMP-1:0][3:0]             word_bal;

  // a word's ones less half its decisions, as a signed step
  for (genvar b = 0; b < NBITS; b++) begin : g_bal
    assign valid[b]        = rx_valid_i[b];
    assign word_bal[2*b]   = 4'($countones(rx_word_i[b] & EVEN_MASK)) - 4'd4;
    assign word_bal[2*b+1] = 4'($countones(rx_word_i[b] & ODD_MASK)) - 4'd4;
  end
  assign valid[NBITS]  = 1'b1;
  assign word_bal[ZQ]  = zq_cmp_i ? 4'd1 : 4'hF;

  // more ones than zeros: a balance above zero
  logic [NCMP-1:0] ones;
  for (genvar c = 0; c < NCMP; c++) begin : g_more
    assign ones[c] = !bal_q[c][BAL_BITS-1] && bal_q[c] != '0;
  end

  logic [NBITS:0] counting;
  for (genvar b = 0; b <= NBITS; b++) begin : g_counting
    assign counting[b] = count_q[b] < words_i;
  end

  // Both ends of a step are registered compares, a cycle late: the trims reach the
  // slicers through the register block a cycle after each trial, and a counted
  // comparator has stopped counting.
  logic settled_q;
  logic all_counted_q;

  always_comb begin
    state_d = state_q;
    step_d  = step_q;
    wait_d  = wait_q;
    sign_d  = sign_q;
    mag_d   = mag_q;
    bal_d   = bal_q;
    count_d = count_q;
    done_d  = 1'b0;

    unique case (state_q)
      OFS_IDLE: begin
        if (start_i) begin
          state_d = OFS_SETTLE;
          step_d  = '0;
          wait_d  = '0;
          sign_d  = '0;
          mag_d   = '0;
        end
      end

      // skip the words still in the receive path from the last trim
      OFS_SETTLE: begin
        wait_d  = wait_q + 1'b1;
        bal_d   = '0;
        count_d = '0;
        if (settled_q) begin
          state_d = OFS_COUNT;
        end
      end

      OFS_COUNT: begin
        for (int b = 0; b <= NBITS; b++) begin
          if (valid[b] && counting[b]) begin
            count_d[b] = count_q[b] + 1'b1;
          end
        end
        for (int c = 0; c < NCMP; c++) begin
          if (valid[c/2] && counting[c/2]) begin
            bal_d[c] = bal_q[c] + BAL_BITS'(signed'(word_bal[c]));
          end
        end
        if (all_counted_q) begin
          state_d = OFS_DECIDE;
        end
      end

      // more ones than zeros means the trip point is still below zero
      OFS_DECIDE: begin
        for (int c = 0; c < NCMP; c++) begin
          if (step_q == '0) begin
            sign_d[c] = !ones[c];
          end else if (ones[c] == !sign_q[c]) begin
            mag_d[c] = mag_q[c] | trial_bit;
          end
        end
        wait_d = '0;
        if (step_q == 3'd6) begin
          state_d = OFS_IDLE;
          done_d  = 1'b1;
        end else begin
          step_d  = step_q + 1'b1;
          state_d = OFS_SETTLE;
        end
      end

      default: state_d = OFS_IDLE;
    endcase

    if (abort_i) begin
      state_d = OFS_IDLE;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= OFS_IDLE;
      step_q  <= '0;
      wait_q  <= '0;
      sign_q  <= '0;
      mag_q   <= '0;
      bal_q   <= '0;
      count_q <= '0;
      done_q  <= 1'b0;
      settled_q     <= 1'b0;
      all_counted_q <= 1'b0;
    end else begin
      state_q <= state_d;
      step_q  <= step_d;
      wait_q  <= wait_d;
      sign_q  <= sign_d;
      mag_q   <= mag_d;
      bal_q   <= bal_d;
      count_q <= count_d;
      done_q  <= done_d;
      settled_q     <= state_q == OFS_SETTLE && wait_q >= settle_i;
      all_counted_q <= state_q == OFS_COUNT && counting == '0;
    end
  end

  // trims on trial, then the result once done
  for (genvar b = 0; b < NBITS; b++) begin : g_trim
    assign trim_o[b][0] = {sign_q[2*b], mag_q[2*b] | trial_bit};
    assign trim_o[b][1] = {sign_q[2*b+1], mag_q[2*b+1] | trial_bit};
  end
  assign zq_trim_o = {sign_q[ZQ], mag_q[ZQ] | trial_bit};

  // done once the last decision is in the trims
  assign done_o = done_q;

endmodule
