// Transport delay for model outputs

`timescale 1ps / 1fs

module transport_delay #(
  parameter int Width = 1
) (
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] values [$];
  real              times_ps [$];
  event             pushed;

  initial q_o = '0;

  // Queue a value for an absolute time. Verilator suspends the process on an
  // intra-assignment delay, so the blocks schedule their edges here instead. The
  // event is fired only into an empty queue, because only then is the process
  // waiting for it, and every event costs the scheduler time.
  function automatic void schedule(logic [Width-1:0] value, real at_ps);
    bit was_empty = times_ps.size() == 0;
    values.push_back(value);
    times_ps.push_back(at_ps);
    if (was_empty) -> pushed;
  endfunction

  initial begin
    forever begin
      if (times_ps.size() == 0) begin
        @(pushed);
      end else begin
        if (times_ps[0] > $realtime) #(times_ps[0] - $realtime);
        q_o = values.pop_front();
        void'(times_ps.pop_front());
      end
    end
  end

endmodule
