# Clock port placement in the top

# Place clk and tx_clk250 in the middle of the die's bottom edge.
# Left to the pin placer at 35 % utilisation, tx_clk250 stood at the die's right edge, 3.1 mm from the farthest
# lane's clock pin. From the middle its tree still took 1.29 ns on 652f246, most of it in one clkbuf_16 driving
# about 1 mm of wire. clk stays beside it because the two share a source and their crossings in the lanes are
# timed together.
set die [[ord::get_db_block] getDieArea]
set micron [ord::dbu_to_microns 1]
set middle [expr {([$die xMin] + [$die xMax]) / 2.0 * $micron}]
set region "bottom:[format %.2f [expr {$middle - 40}]]-[format %.2f [expr {$middle + 40}]]"
puts "clock_pins.tcl: clk and tx_clk250 on $region"
set_io_pin_constraint -pin_names {clk tx_clk250} -region $region
