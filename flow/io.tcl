# Pins of fundq_logic

# Put each bit's analog ports on the bottom edge, under the row of bits.
set pad_side [list]
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[regexp {^(ck8_i|rx_word_i|delay_code_o|trim_o|div_en_o|rx_valid_o)\y} [$bterm getName]]} {
    lappend pad_side [$bterm getName]
  }
}
set_io_pin_constraint -region bottom:* -pin_names $pad_side
