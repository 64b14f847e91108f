# Pins of dq_bit

# Put the analog side (rx_word_i, ck8_i and the codes, trims and enables that go to the
# pads) on the bottom edge, and the control side on the top edge.
set pad_side [list]
set control_side [list]
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getSigType] in {POWER GROUND}} {
    continue
  }
  set name [$bterm getName]
  if {[regexp {^(ck8_i|rx_word_i|delay_code_o|trim_o|div_en_o|rx_valid_o)\y} $name]} {
    lappend pad_side $name
  } else {
    lappend control_side $name
  }
}
set_io_pin_constraint -region bottom:* -pin_names $pad_side
set_io_pin_constraint -region top:* -pin_names $control_side
