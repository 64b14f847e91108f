// prbs7 checker testbench

`timescale 1ps/1ps

module prbs7_tb;
  import fundq_pkg::*;

  localparam int LANE = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #666 clk = ~clk;

  logic [15:0] tx_word_0;
  logic [15:0] tx_word_lane;
  logic        lock = 1'b0;
  logic        rx_valid = 1'b0;
  logic [15:0] rx_word = '0;
  logic        locked;
  logic        checked;
  logic [3:0]  err_even;
  logic [3:0]  err_odd;
  logic        clean_minus;
  logic        clean_plus;
  logic        measure = 1'b0;
  logic        measure_busy;
  logic        measured;
  logic [6:0]  latency;

  // generator as in fundq_logic, lanes 0 and LANE from its window
  logic [6:0]             tx_state;
  logic [PRBS_WINDOW-1:0] window;

  always @(posedge clk) begin
    tx_state <= rst_n ? prbs7_next_word(tx_state) : PRBS_SEED;
  end

  assign window       = prbs7_window(tx_state);
  assign tx_word_0    = window[WORD_BITS-1:0];
  assign tx_word_lane = window[8*LANE +: WORD_BITS];

  prbs7 u_lane (
    .clk_i(clk), .rst_ni(rst_n), .tx_state_i(window[8*LANE +: 7]),
    .lock_i(lock), .rx_valid_i(rx_valid), .rx_word_i(rx_word), .locked_o(locked),
    .checked_o(checked), .err_even_o(err_even), .err_odd_o(err_odd),
    .clean_minus_o(clean_minus), .clean_plus_o(clean_plus),
    .measure_i(measure), .measure_busy_o(measure_busy), .measured_o(measured), .latency_o(latency)
  );

  localparam int DELAY = 37;

  // bit n of the stream is bit n % 16 of word n / 16
  logic [4095:0] stream = '0;
  int            sent = 0;

  always @(posedge clk) begin
    if (rst_n) begin
      for (int i = 0; i < 16; i++) stream[(16 * sent + i) % 4096] <= tx_word_lane[i];
      sent <= sent + 1;
    end
  end

  function automatic logic [15:0] received(int first);
    logic [15:0] word;
    for (int i = 0; i < 16; i++) word[i] = stream[(first + i + 4096) % 4096];
    return word;
  endfunction

  int errors_even = 0;
  int errors_odd = 0;
  int words_checked = 0;

  always @(posedge clk) begin
    if (checked) begin
      words_checked <= words_checked + 1;
      errors_even <= errors_even + int'(err_even);
      errors_odd <= errors_odd + int'(err_odd);
    end
  end

  task automatic send_words(int count, int first_error_word, logic [15:0] errors, int slip);
    for (int k = 0; k < count; k++) begin
      @(negedge clk);
      rx_valid = 1'b1;
      rx_word = received(16 * sent - DELAY - slip) ^ ((k == first_error_word) ? errors : 16'h0000);
    end
  endtask

  int clean_plus_count = 0;
  int clean_minus_count = 0;
  always @(posedge clk) begin
    if (clean_plus) clean_plus_count <= clean_plus_count + 1;
    if (clean_minus) clean_minus_count <= clean_minus_count + 1;
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // first 64 words of lanes 0 and 3
    for (int k = 0; k < 64; k++) begin
      $display("word0 %0d %04h", k, tx_word_0);
      $display("word%0d %0d %04h", LANE, k, tx_word_lane);
      @(negedge clk);
    end

    // lock, then one even error and three odd errors
    @(negedge clk);
    lock = 1'b1;
    @(negedge clk);
    lock = 1'b0;
    send_words(4, -1, 16'h0000, 0);
    $display("locked = %0d", locked);
    send_words(10, 3, 16'h0010, 0);
    send_words(10, 5, 16'h2208, 0);
    @(negedge clk);
    rx_valid = 1'b0;
    $display("errors_even = %0d", errors_even);
    $display("errors_odd = %0d", errors_odd);
    $display("words_checked = %0d", words_checked);

    // latency from the generator's word to the checked word
    send_words(3, -1, 16'h0000, 0);
    measure = 1'b1;
    send_words(1, -1, 16'h0000, 0);
    measure = 1'b0;
    send_words(140, -1, 16'h0000, 0);
    $display("measured = %0d", measured);
    $display("latency_bits = %0d", latency);

    // the stream two bits early and two bits late
    send_words(5, -1, 16'h0000, 2);
    send_words(5, -1, 16'h0000, -2);
    @(negedge clk);
    rx_valid = 1'b0;
    $display("clean_plus = %0d", clean_plus_count);
    $display("clean_minus = %0d", clean_minus_count);

    // a stuck-low input locks to the zero state and counts every bit
    errors_even = 0;
    errors_odd = 0;
    @(negedge clk);
    lock = 1'b1;
    @(negedge clk);
    lock = 1'b0;
    for (int k = 0; k < 4; k++) begin
      @(negedge clk);
      rx_valid = 1'b1;
      rx_word = 16'h0000;
    end
    @(negedge clk);
    rx_valid = 1'b0;
    $display("stuck_errors = %0d", errors_even + errors_odd);
    $display("done = 1");
    $finish;
  end

endmodule
