# Constraints of fundq_logic, in ps and fF (asap7)

set word_period 1333.333
set fast_period 666.667
set nbits 16

# Clocks

# clk_i: the 750 MHz word clock.
create_clock -name clk_i -period $word_period [get_ports clk_i]

# clk_fast_i: 1.5 GHz from the same source as clk_i, rising with it on every second edge.
# No exception: the serializers' clk_i to clk_fast_i paths are timed as synchronous.
create_clock -name clk_fast_i -period $fast_period [get_ports clk_fast_i]

# ck8_i[b]: each bit's 750 MHz word clock from its div8, asynchronous to clk_i. It
# reaches only its dq_bit, whose own constraints (flow/dq_bit/constraint.sdc) hold the
# strobe FIFO's crossings (exception below).
for {set b 0} {$b < $nbits} {incr b} {
  create_clock -name ck8_$b -period $word_period [get_ports "ck8_i\[$b\]"]
}

# jitter and margin
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports

set word_inputs [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set async_inputs [get_ports {rst_ni zq_cmp_i}]
set fast_outputs [get_ports {tx_byte_o[*] dqs_byte_o[*]}]
set fast_names [list]
foreach port $fast_outputs {
  lappend fast_names [get_full_name $port]
}
set word_outputs [list]
foreach port [all_outputs] {
  if {[get_full_name $port] ni $fast_names} {
    lappend word_outputs $port
  }
}

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Inputs: 30 % of the period at most, 10 % at least, from the driver's clock.
set_input_delay -max [expr {0.3 * $word_period}] -clock clk_i $word_inputs
set_input_delay -min [expr {0.1 * $word_period}] -clock clk_i $word_inputs
for {set b 0} {$b < $nbits} {incr b} {
  set lsb [expr {16 * $b}]
  set msb [expr {16 * $b + 15}]
  set word [list]
  for {set k $lsb} {$k <= $msb} {incr k} {
    lappend word [get_ports "rx_word_i\[$k\]"]
  }
  # demux8 of bit b loads its word on ck8_i[b]
  set_input_delay -max [expr {0.3 * $word_period}] -clock ck8_$b $word
  set_input_delay -min [expr {0.1 * $word_period}] -clock ck8_$b $word
}

# Outputs: 30 % of the period for the receiver's setup, no hold requirement.
set_output_delay -max [expr {0.3 * $word_period}] -clock clk_i $word_outputs
set_output_delay -min 0 -clock clk_i $word_outputs
set_output_delay -max [expr {0.3 * $fast_period}] -clock clk_fast_i $fast_outputs
set_output_delay -min 0 -clock clk_fast_i $fast_outputs

# Exceptions

# rst_ni is asserted asynchronously and released through a synchroniser in each domain;
# zq_cmp_i is the ZQ comparator's output, taken through sync_2ff. Both keep a bound of
# half a word period from the port, skew aside, and have no hold requirement.
set_input_delay 0 -clock clk_i $async_inputs
set_max_delay -ignore_clock_latency [expr {0.5 * $word_period}] -from $async_inputs
set_false_path -hold -from $async_inputs

# The bits' reset (u_rst_sync, on clk_i) reaches each bit's ck8 reset synchroniser,
# which the bit's model times against ck8_i: the one path from clk_i to ck8_b at this
# level, none runs back. It keeps a bound of one word period, skew aside, and has no
# hold requirement.
for {set b 0} {$b < $nbits} {incr b} {
  set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_i] -to [get_clocks ck8_$b]
  set_false_path -hold -from [get_clocks clk_i] -to [get_clocks ck8_$b]
}
