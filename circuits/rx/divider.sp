* Receive input divider

.subckt divider inp inn gp gn ref vdd vss

* positive half
* The pair's gate load on gp is bootstrapped below the CTLE zero and isolated by the series switch above a few GHz,
* so the capacitors are made large against it and C2 is set for the best flatness over the four corners.
xrlowp inp gp vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5.2 kohm, keeps the DC load on the line near 6 kohm a side
xrhighp gp vdd vss sky130_fd_pr__res_high_po_0p69 l=10 $ equal to xrlowp, so gp = (inp + vdd)/2
xclowp inp gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, large against the change of the gate load with frequency
xchighp gp vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 480 fF plus the gate, switch and wire load on gp equals xclowp

* negative half
xrlown inn gn vss sky130_fd_pr__res_high_po_0p69 l=10 $ matches xrlowp
xrhighn gn vdd vss sky130_fd_pr__res_high_po_0p69 l=10 $ matches xrhighp
xclown inn gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xclowp
xchighn gn vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ matches xchighp

* calibration reference
* Two units in series from each pad and one unit to vdd put ref at ((inp + inn)/2 + vdd)/2, the gates' common
* mode, with the differential signal cancelled and no current drawn from ref.
xrrefp1 inp refp1 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit, as xrlowp
xrrefp2 refp1 ref vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit, as xrlowp
xrrefn1 inn refn1 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit, as xrlowp
xrrefn2 refn1 ref vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit, as xrlowp
xrreftop ref vdd vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit, as xrhighp
xcref ref vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF filters ref against supply and line noise

* wiring
cwgp gp vss 10f $ divider to CTLE switches, about 50 um
cwgn gn vss 10f $ matches cwgp

.ends divider
