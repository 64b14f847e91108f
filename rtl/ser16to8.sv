// 16:8 serializer

module ser16to8 import fundq_pkg::*; (
  input  logic                 clk_i,
  input  logic                 clk_fast_i,
  input  logic                 rst_ni,
  input  logic                 rst_fast_ni,
  input  logic [WORD_BITS-1:0] word_i,
  output logic [7:0]           byte_o
);

  logic [WORD_BITS-1:0] word_q;
  logic                 toggle_q;
  logic                 toggle_seen_q;
  logic [7:0]           high_q;
  logic [7:0]           byte_q;

  // word clock side
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= '0;
      toggle_q <= 1'b0;
    end else begin
      word_q   <= word_i;
      toggle_q <= ~toggle_q;
    end
  end

  // Find the fast edge half way through the word: the toggle is seen to
  // change only there, because the edge shared with clk_i still samples
  // its old value.
  logic mid_edge;
  assign mid_edge = toggle_q != toggle_seen_q;

  // send the low byte at mid word, the high byte at the next shared edge
  always_ff @(posedge clk_fast_i or negedge rst_fast_ni) begin
    if (!rst_fast_ni) begin
      toggle_seen_q <= 1'b0;
      high_q        <= '0;
      byte_q        <= '0;
    end else begin
      toggle_seen_q <= toggle_q;
      if (mid_edge) begin
        byte_q <= word_q[7:0];
        high_q <= word_q[15:8];
      end else begin
        byte_q <= high_q;
      end
    end
  end

  assign byte_o = byte_q;

endmodule
