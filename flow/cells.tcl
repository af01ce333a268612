#==============================================================================
# cells.tcl  cell count and area of the routed logic
#==============================================================================
# From flow/run.py with LANE_ODB. Fill cells are counted apart; the logic's
# cells are every other instance.
read_db $::env(LANE_ODB)
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set n 0
set nfill 0
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller]} {
    incr nfill
    continue
  }
  incr n
  set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set die  [$block getDieArea]
puts "cells = $n"
puts "fill_cells = $nfill"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
