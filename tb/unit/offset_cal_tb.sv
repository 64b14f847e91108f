// offset_cal testbench

`timescale 1ps/1ps

module offset_cal_tb;
  import fundq_pkg::*;

  localparam int NCMP = 2 * NBITS + 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #666 clk = ~clk;

  logic                                 start = 1'b0;
  logic                                 done;
  logic [NBITS-1:0]                     rx_valid = '1;
  logic [NBITS-1:0][WORD_BITS-1:0]      rx_word;
  logic                                 zq_cmp;
  logic [NBITS-1:0][1:0][TRIM_BITS-1:0] trim;
  logic [TRIM_BITS-1:0]                 zq_trim;

  ofs_state_e       state_next, state_q;
  logic [2:0]       step_next, step_q;
  logic [NBITS-1:0] counted;

  offset_cal u_offset_cal (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .abort_i(1'b0),
    .words_i(8'd4), .settle_i(16'd2),
    .state_next_o(state_next), .step_next_o(step_next), .bits_counted_i(&counted),
    .zq_cmp_i(zq_cmp), .zq_trim_o(zq_trim), .done_o(done)
  );

  // each bit's input register, then its two slicers' search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= OFS_IDLE;
      step_q  <= '0;
    end else begin
      state_q <= state_next;
      step_q  <= step_next;
    end
  end

  for (genvar b = 0; b < NBITS; b++) begin : g_bit
    offset_search u_search (
      .clk_i(clk), .rst_ni(rst_n), .state_i(state_q), .step_i(step_q), .words_i(8'd4),
      .rx_valid_i(rx_valid[b]), .rx_word_i(rx_word[b]), .trim_o(trim[b]), .counted_o(counted[b])
    );
  end

  // trip point at trim 0 in trim steps, one per comparator (the last is ZQ)
  real trip [NCMP];

  function automatic int trim_value(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // With cal closed the input is 0, so q = 1 exactly when the trip point is below 0.
  logic [NBITS*2*TRIM_BITS-1:0] trim_flat;
  logic [NBITS*WORD_BITS-1:0]   word_flat;
  assign trim_flat = trim;
  assign rx_word   = word_flat;

  always @* begin
    for (int b = 0; b < NBITS; b++) begin
      for (int k = 0; k < 8; k++) begin
        for (int half = 0; half < 2; half++) begin
          word_flat[16 * b + 2 * k + half] =
            trip[2 * b + half] + real'(trim_value(trim_flat[14 * b + 7 * half +: 7])) < 0.0;
        end
      end
    end
    zq_cmp = trip[NCMP - 1] + real'(trim_value(zq_trim)) < 0.0;
  end

  initial begin
    int cycles;
    trip[0] = -11.3;
    trip[1] = 9.6;
    trip[2] = 0.4;
    trip[3] = -0.6;
    trip[4] = 25.0;
    trip[5] = -40.2;
    trip[6] = 70.0;
    trip[7] = -70.0;
    for (int c = 8; c < NCMP; c++) begin
      trip[c] = real'((c * 37) % 97 - 48) / 1.7;
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    // read the trims in the cycle that signals done, as the register block does
    for (int c = 0; c < NCMP; c++) begin
      logic [6:0] code;
      code = (c == NCMP - 1) ? zq_trim : trim_flat[7 * c +: 7];
      $display("comparator %0d trip %.3f sign %0d magnitude %0d", c, trip[c], code[6], code[5:0]);
    end
    $display("offset_cycles = %0d", cycles);
    $display("done = 1");
    $finish;
  end

endmodule
