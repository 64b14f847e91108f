// an enable decoded from the state, a code passed from an input

module outputs_case (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       go_i,
  output logic       en_o,
  output logic [1:0] code_o,
  output logic       tie_o
);

  logic [1:0] state_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
    end else if (go_i) begin
      state_q <= state_q + 1'b1;
    end
  end

  assign en_o   = state_q == 2'd2;
  assign code_o = {state_q[1], go_i};
  assign tie_o  = 1'b0;

endmodule
