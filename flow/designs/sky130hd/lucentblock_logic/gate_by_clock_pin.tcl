# Clock gate beside the clock pin

# The net from the pin keeps toggling while asleep, so its wire counts against the sleep
# budget. Clock tree synthesis moves the gate to the middle of its tree, so every cell on
# that net is put back onto the pin here and legalized again.
set block [ord::get_db_block]
set box [[lindex [[$block findBTerm clk] getBPins] 0] getBBox]
set x [expr {([$box xMin] + [$box xMax]) / 2}]
set y [expr {([$box yMin] + [$box yMax]) / 2}]

foreach iterm [[$block findNet clk] getITerms] {
  set inst [$iterm getInst]
  $inst setLocation $x $y
  puts "Clock pin cell [$inst getName] moved to ($x, $y)"
}

detailed_placement
check_placement -verbose
estimate_parasitics -placement
