# Die, cells and open nets of the routed sequencer (scripts/seq_flow.py)
read_db $::env(SEQ_ODB)
set block [ord::get_db_block]

set die [$block getDieArea]
set unit [$block getDbUnitsPerMicron]
puts [format "die_um %.2f x %.2f" [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}]]

# Cells without fill
set cells 0
foreach inst [$block getInsts] {
  if { ![string match sg13g2_fill_* [[$inst getMaster] getName]] } {
    incr cells
  }
}
puts "cells $cells"

# Signal nets that connect two or more pins and carry no wire
set opens 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "open net [$net getName]"
    incr opens
  }
}
puts "open_nets $opens"
