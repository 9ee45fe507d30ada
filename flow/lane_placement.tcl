# Lane block placement in the top

# Find the lane blocks in name order
set columns 4
set rows 2
set names {}
foreach lane [find_macros] {
  lappend names [$lane getName]
}
set names [lsort -dictionary $names]
if { [llength $names] != $columns * $rows } {
  puts stderr "lane_placement.tcl: [llength $names] lane blocks, expected [expr {$columns * $rows}]"
  exit 1
}

# Centre each lane in its own part of the core, two rows of four
set block [ord::get_db_block]
set core [$block getCoreArea]
set master [[$block findInst [lindex $names 0]] getMaster]
set pitch_x [expr {[$core dx] / $columns}]
set pitch_y [expr {[$core dy] / $rows}]
set micron [ord::dbu_to_microns 1]
set index 0
foreach name $names {
  set column [expr {$index % $columns}]
  set row [expr {$index / $columns}]
  set x [expr {([$core xMin] + $column * $pitch_x + ($pitch_x - [$master getWidth]) / 2) * $micron}]
  set y [expr {([$core yMin] + $row * $pitch_y + ($pitch_y - [$master getHeight]) / 2) * $micron}]
  puts "lane_placement.tcl: $name at $x $y"
  place_macro -macro_name $name -location [list $x $y] -orientation R0
  incr index
}
