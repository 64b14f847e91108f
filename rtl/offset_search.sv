// offset search of one bit's two slicers

module offset_search import fundq_pkg::*; (
  input  logic                         clk_i,
  input  logic                         rst_ni,

  // the control's sequencer state, registered at the bit's edge
  input  ofs_state_e                   state_i,
  input  logic [2:0]                   step_i,
  input  logic [WORDS_BITS-1:0]        words_i,

  input  logic                         rx_valid_i,
  input  logic [WORD_BITS-1:0]         rx_word_i,

  output logic [1:0][TRIM_BITS-1:0]    trim_o,
  output logic                         counted_o
);

  // ones less zeros, at most 4 a word
  localparam int BAL_BITS = WORDS_BITS + 3;

  logic [1:0]                 sign_q, sign_d;
  logic [1:0][5:0]            mag_q, mag_d;
  logic [1:0][BAL_BITS-1:0]   bal_q, bal_d;
  logic [WORDS_BITS-1:0]      count_q, count_d;
  logic                       counted_q;

  // Step 0 reads the sign at trim 0; steps 1 to 6 try magnitude bits 5 to 0.
  logic       first_step;
  logic [5:0] trial_bit;
  assign first_step = state_i != OFS_IDLE && step_i == '0;
  assign trial_bit  = (state_i == OFS_IDLE || step_i == '0) ? 6'd0 : 6'(6'd1 << (3'd6 - step_i));

  // a word's ones less half its decisions, even slicer then odd
  logic [1:0][3:0] word_bal;
  assign word_bal[0] = 4'($countones(rx_word_i & EVEN_MASK)) - 4'd4;
  assign word_bal[1] = 4'($countones(rx_word_i & ODD_MASK)) - 4'd4;

  // more ones than zeros: a balance above zero
  logic [1:0] ones;
  for (genvar s = 0; s < 2; s++) begin : g_more
    assign ones[s] = !bal_q[s][BAL_BITS-1] && bal_q[s] != '0;
  end

  logic counting;
  assign counting = count_q < words_i;

  always_comb begin
    sign_d  = sign_q;
    mag_d   = mag_q;
    bal_d   = bal_q;
    count_d = count_q;

    unique case (state_i)
      // skip the words still in the receive path from the last trim
      OFS_SETTLE: begin
        bal_d   = '0;
        count_d = '0;
        if (step_i == '0) begin
          sign_d = '0;
          mag_d  = '0;
        end
      end

      OFS_COUNT: begin
        if (rx_valid_i && counting) begin
          count_d = count_q + 1'b1;
          for (int s = 0; s < 2; s++) begin
            bal_d[s] = bal_q[s] + BAL_BITS'(signed'(word_bal[s]));
          end
        end
      end

      // more ones than zeros means the trip point is still below zero
      OFS_DECIDE: begin
        for (int s = 0; s < 2; s++) begin
          if (step_i == '0) begin
            sign_d[s] = !ones[s];
          end else if (ones[s] == !sign_q[s]) begin
            mag_d[s] = mag_q[s] | trial_bit;
          end
        end
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sign_q    <= '0;
      mag_q     <= '0;
      bal_q     <= '0;
      count_q   <= '0;
      counted_q <= 1'b0;
    end else begin
      sign_q    <= sign_d;
      mag_q     <= mag_d;
      bal_q     <= bal_d;
      count_q   <= count_d;
      counted_q <= state_i == OFS_COUNT && !counting;
    end
  end

  // Trims on trial, then the result once done. The first step tries trim 0, before
  // the last search's result is cleared.
  for (genvar s = 0; s < 2; s++) begin : g_trim
    assign trim_o[s] = first_step ? '0 : {sign_q[s], mag_q[s] | trial_bit};
  end

  assign counted_o = counted_q;

endmodule
