* Receive termination

.subckt term inp inn vdd vss

* four 394 ohm legs in parallel
* Each leg is wide and short so that the heads (about 59 ohm of every 394) track the body over the corners.
xleg1 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.66 $ 394 ohm including heads, centred so ss_hot and ff_cold sit equally far from 100 ohm
xleg2 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.66 $ matches xleg1
xleg3 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.66 $ matches xleg1
xleg4 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.66 $ matches xleg1

.ends term
