// enables from flops loaded with the next state

module outputs_case (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       go_i,
  output logic       en_o,
  output logic [1:0] code_o,
  output logic       tie_o
);

  logic [1:0] state_q, state_d;
  logic       en_q;

  assign state_d = go_i ? state_q + 1'b1 : state_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
      en_q    <= 1'b0;
    end else begin
      state_q <= state_d;
      en_q    <= state_d == 2'd2;
    end
  end

  assign en_o   = en_q;
  assign code_o = state_q;
  assign tie_o  = 1'b0;

endmodule
