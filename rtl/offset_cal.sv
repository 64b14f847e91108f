// slicer and ZQ comparator offset calibration

module offset_cal import fundq_pkg::*; (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic                  abort_i,
  input  logic [WORDS_BITS-1:0] words_i,
  input  logic [TIME_BITS-1:0]  settle_i,

  // the slicers' searches sit in the bits
  output ofs_state_e            state_next_o,
  output logic [2:0]            step_next_o,
  input  logic                  bits_counted_i,

  input  logic                  zq_cmp_i,
  output logic [TRIM_BITS-1:0]  zq_trim_o,
  output logic                  done_o
);

  // ones less zeros of the ZQ comparator, one sample a cycle
  localparam int BAL_BITS = WORDS_BITS + 3;

  ofs_state_e             state_q, state_d;
  logic [2:0]             step_q, step_d;
  logic [TIME_BITS-1:0]   wait_q, wait_d;
  logic                   sign_q, sign_d;
  logic [5:0]             mag_q, mag_d;
  logic [BAL_BITS-1:0]    bal_q, bal_d;
  logic [WORDS_BITS-1:0]  count_q, count_d;
  logic                   done_q, done_d;

  // Step 0 reads the sign at trim 0; steps 1 to 6 try magnitude bits 5 to 0.
  logic [5:0] trial_bit;
  assign trial_bit = (state_q == OFS_IDLE || step_q == '0) ? 6'd0 : 6'(6'd1 << (3'd6 - step_q));

  // more ones than zeros: a balance above zero
  logic ones;
  assign ones = !bal_q[BAL_BITS-1] && bal_q != '0;

  logic counting;
  assign counting = count_q < words_i;

  // Both ends of a step are registered compares, a cycle late: the trims reach the
  // comparators through registers a cycle after each trial, and a counted comparator
  // has stopped counting. The bits register their own counted flags alike.
  logic settled_q;
  logic zq_counted_q;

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
        if (counting) begin
          count_d = count_q + 1'b1;
          bal_d   = zq_cmp_i ? bal_q + 1'b1 : bal_q - 1'b1;
        end
        if (zq_counted_q && bits_counted_i) begin
          state_d = OFS_DECIDE;
        end
      end

      // more ones than zeros means the trip point is still below zero
      OFS_DECIDE: begin
        if (step_q == '0) begin
          sign_d = !ones;
        end else if (ones == !sign_q) begin
          mag_d = mag_q | trial_bit;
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
      state_q      <= OFS_IDLE;
      step_q       <= '0;
      wait_q       <= '0;
      sign_q       <= 1'b0;
      mag_q        <= '0;
      bal_q        <= '0;
      count_q      <= '0;
      done_q       <= 1'b0;
      settled_q    <= 1'b0;
      zq_counted_q <= 1'b0;
    end else begin
      state_q      <= state_d;
      step_q       <= step_d;
      wait_q       <= wait_d;
      sign_q       <= sign_d;
      mag_q        <= mag_d;
      bal_q        <= bal_d;
      count_q      <= count_d;
      done_q       <= done_d;
      settled_q    <= state_q == OFS_SETTLE && wait_q >= settle_i;
      zq_counted_q <= state_q == OFS_COUNT && !counting;
    end
  end

  assign state_next_o = state_d;
  assign step_next_o  = step_d;

  // trim on trial, then the result once done
  assign zq_trim_o = {sign_q, mag_q | trial_bit};

  // done once the last decision is in the trims
  assign done_o = done_q;

endmodule
