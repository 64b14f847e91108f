# Constraints of the bit slice dq_bit, in ps and fF (asap7)

set word_period 1333.333

# Clocks

# clk_i: the 750 MHz word clock, the same net as fundq_logic's clk_i.
create_clock -name clk_i -period $word_period [get_ports clk_i]

# ck8_i: this bit's own 750 MHz word clock from its div8, asynchronous to clk_i.
create_clock -name ck8_i -period $word_period [get_ports ck8_i]

# jitter and margin
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports

set async_inputs [get_ports rst_ni]
set word_ck8_inputs [get_ports {rx_word_i[*]}]
set word_inputs [list]
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ne "rst_ni" && ![string match "rx_word_i*" [get_full_name $port]]} {
    lappend word_inputs $port
  }
}

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Every input but rx_word_i comes from a control flop on clk_i, and every output goes
# to one: 30 % of the period for the top's wires, 10 % at least on an input.
set_input_delay -max [expr {0.3 * $word_period}] -clock clk_i $word_inputs
set_input_delay -min [expr {0.1 * $word_period}] -clock clk_i $word_inputs
set_output_delay -max [expr {0.3 * $word_period}] -clock clk_i [all_outputs]
set_output_delay -min 0 -clock clk_i [all_outputs]

# demux8 loads its word on ck8_i
set_input_delay -max [expr {0.3 * $word_period}] -clock ck8_i $word_ck8_inputs
set_input_delay -min [expr {0.1 * $word_period}] -clock ck8_i $word_ck8_inputs

# Exceptions

# rst_ni is asserted asynchronously and released through a synchroniser in each
# domain. It keeps a bound of half a word period from the port, skew aside, and has
# no hold requirement.
set_input_delay 0 -clock clk_i $async_inputs
set_max_delay -ignore_clock_latency [expr {0.5 * $word_period}] -from $async_inputs
set_false_path -hold -from $async_inputs

# The strobe FIFO crosses from ck8_i to clk_i: the Gray write pointer through
# sync_2ff, and the word memory read two synchroniser flops after its write. The
# crossing back, div_en into the write side's reset synchroniser, is released through
# sync_2ff too. Each keeps a bound of one word period, skew aside, and has no hold
# requirement.
set_max_delay -ignore_clock_latency $word_period -from [get_clocks ck8_i] -to [get_clocks clk_i]
set_false_path -hold -from [get_clocks ck8_i] -to [get_clocks clk_i]
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_i] -to [get_clocks ck8_i]
set_false_path -hold -from [get_clocks clk_i] -to [get_clocks ck8_i]
