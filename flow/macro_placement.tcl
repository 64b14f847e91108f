# Placement of the 16 bit slices

set block [ord::get_db_block]
set core [$block getCoreArea]
set site [[lindex [$block getRows] 0] getSite]
set micron [$block getDbUnitsPerMicron]

# Put every bit's origin on a grid of 0.576 um, the least common multiple of the
# track pitches of M3 to M7 (0.036, 0.048 and 0.064 um). The bit's pins and tracks
# then fall on the top's own tracks; off the grid, the detailed router's pin access
# left thousands of end-of-line and spacing violations.
set grid [expr {round(0.576 * $micron)}]

proc on_grid {value grid} {
  return [expr {(($value + $grid - 1) / $grid) * $grid}]
}

# find g_bit[0].u_bit to g_bit[15].u_bit
set bits [dict create]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "dq_bit"} {
    continue
  }
  # the database keeps the generate block's brackets escaped
  if {![regexp {^g_bit\\?\[(\d+)\\?\]\.u_bit$} [$inst getName] -> index]} {
    error "dq_bit instance [$inst getName] is not named g_bit\[b\].u_bit"
  }
  dict set bits $index $inst
}
set count [dict size $bits]
if {$count != 16} {
  error "found $count dq_bit instances, not 16"
}

# Place them in one row in the order of the pads, bit 0 on the left, spread evenly,
# 8 cell rows up to leave room for hold buffers between the pads and the bits.
set width [[[dict get $bits 0] getMaster] getWidth]
set pitch [expr {([$core dx] / $count) / $grid * $grid}]
if {$pitch < $width} {
  error "16 dq_bit [expr {$width / double($micron)}] um wide do not fit a core [expr {[$core dx] / double($micron)}] um wide"
}
set left [on_grid [expr {[$core xMin] + ([$core dx] - ($count - 1) * $pitch - $width) / 2}] $grid]
set bottom [on_grid [expr {[$core yMin] + 8 * [$site getHeight]}] $grid]
for {set b 0} {$b < $count} {incr b} {
  if {![dict exists $bits $b]} {
    error "no g_bit\[$b\].u_bit"
  }
  set inst [dict get $bits $b]
  $inst setOrient R0
  $inst setOrigin [expr {$left + $b * $pitch}] $bottom
  $inst setPlacementStatus FIRM
}
puts "placed $count dq_bit at a pitch of [expr {$pitch / double($micron)}] um from ([expr {$left / double($micron)}], [expr {$bottom / double($micron)}]) um"
