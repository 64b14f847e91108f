// PRBS7 checker

module prbs7 import fundq_pkg::*; (
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // generator state of this bit, one word a cycle
  input  logic [6:0]           tx_state_i,

  // checker
  input  logic                 lock_i,
  input  logic                 rx_valid_i,
  input  logic [WORD_BITS-1:0] rx_word_i,
  output logic                 locked_o,
  output logic                 checked_o,
  output logic [3:0]           err_even_o,
  output logic [3:0]           err_odd_o,
  output logic                 err_even_any_o,
  output logic                 err_odd_any_o,
  output logic                 clean_minus_o,
  output logic                 clean_plus_o,

  // latency search
  input  logic                 measure_i,
  output logic                 measure_busy_o,
  output logic                 measured_o,
  output logic [6:0]           latency_o
);

  // The expected state runs one word a cycle once locked, like the
  // generator, so the latency to it holds through gaps in the words.
  logic [6:0] expect_q, expect_d;
  logic       locked_q, locked_d;
  logic       pending_q, pending_d;

  always_comb begin
    expect_d  = expect_q;
    locked_d  = locked_q;
    pending_d = pending_q;

    if (locked_q) begin
      expect_d = prbs7_next_word(expect_q);
    end

    if (lock_i) begin
      locked_d  = 1'b0;
      pending_d = 1'b1;
    end else if (pending_q && rx_valid_i) begin
      expect_d  = prbs7_next_word(rx_word_i[6:0]);
      locked_d  = 1'b1;
      pending_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      expect_q  <= '0;
      locked_q  <= 1'b0;
      pending_q <= 1'b0;
    end else begin
      expect_q  <= expect_d;
      locked_q  <= locked_d;
      pending_q <= pending_d;
    end
  end

  // expected words, and the same two bits later and earlier
  logic [WORD_BITS-1:0] expected;
  logic [WORD_BITS-1:0] expected_plus;
  logic [WORD_BITS-1:0] expected_minus;
  logic [1:0]           earlier;

  // Run the recurrence b[n-7] = b[n] ^ b[n-6] back for bits -1 and -2.
  assign expected       = prbs7_word(expect_q);
  assign earlier[1]     = expected[6] ^ expected[0];
  assign earlier[0]     = expected[5] ^ earlier[1];
  assign expected_plus  = {expected[13:0], earlier};
  assign expected_minus = {expected[11] ^ expected[10], expected[10] ^ expected[9], expected[15:2]};

  // A zero state is no PRBS7 state (a stuck-low seed): every bit counts.
  logic                 compare;
  logic [WORD_BITS-1:0] mismatch;

  assign compare  = locked_q && rx_valid_i && !lock_i;
  assign mismatch = (expect_q == '0) ? '1 : (rx_word_i ^ expected);

  assign locked_o      = locked_q;
  assign checked_o     = compare;
  assign err_even_o    = compare ? 4'($countones(mismatch & EVEN_MASK)) : '0;
  assign err_odd_o     = compare ? 4'($countones(mismatch & ODD_MASK)) : '0;
  // the same as a count above zero, without the count's adders
  assign err_even_any_o = compare && |(mismatch & EVEN_MASK);
  assign err_odd_any_o  = compare && |(mismatch & ODD_MASK);
  assign clean_plus_o  = compare && expect_q != '0 && rx_word_i == expected_plus;
  assign clean_minus_o = compare && expect_q != '0 && rx_word_i == expected_minus;

  // Step the checker state one bit at a time until it meets the
  // generator's; the count is the latency modulo the period.
  logic [6:0] search_q, search_d;
  logic [6:0] target_q, target_d;
  logic [6:0] count_q, count_d;
  logic       searching_q, searching_d;
  logic       measured_q, measured_d;

  always_comb begin
    search_d    = search_q;
    target_d    = target_q;
    count_d     = count_q;
    searching_d = searching_q;
    measured_d  = measured_q;

    if (measure_i) begin
      search_d    = expect_q;
      target_d    = tx_state_i;
      count_d     = '0;
      searching_d = locked_q && expect_q != '0;
      measured_d  = 1'b0;
    end else if (searching_q) begin
      if (search_q == target_q) begin
        searching_d = 1'b0;
        measured_d  = 1'b1;
      end else if (count_q == 7'(PRBS_PERIOD - 1)) begin
        searching_d = 1'b0;
      end else begin
        search_d = prbs7_step(search_q);
        count_d  = count_q + 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      search_q    <= '0;
      target_q    <= '0;
      count_q     <= '0;
      searching_q <= 1'b0;
      measured_q  <= 1'b0;
    end else begin
      search_q    <= search_d;
      target_q    <= target_d;
      count_q     <= count_d;
      searching_q <= searching_d;
      measured_q  <= measured_d;
    end
  end

  assign measure_busy_o = searching_q;
  assign measured_o     = measured_q;
  assign latency_o      = count_q;

endmodule
