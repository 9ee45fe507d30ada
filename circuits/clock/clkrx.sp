* Forwarded-clock receiver

.subckt clkrx inp inn ckp ckn nbias vdd vss

* termination
xterm1 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.77 $ four 400 ohm legs as on the data lane, 100 ohm with heads
xterm2 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.77 $ matches xterm1
xterm3 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.77 $ matches xterm1
xterm4 inp inn vss sky130_fd_pr__res_high_po_5p73 l=5.77 $ matches xterm1

* input divider, positive half
xrlowp inp gp vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5.2 kohm, the data lane's divider unit
xrhighp gp vdd vss sky130_fd_pr__res_high_po_0p69 l=10 $ equal to xrlowp, so gp = (inp + vdd)/2
xclowp inp gp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 242 fF, the high-frequency half of the divider
xchighp gp vdd sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ 212 fF plus the pair's gate and wire load on gp equals xclowp

* input divider, negative half
xrlown inn gn vss sky130_fd_pr__res_high_po_0p69 l=10 $ matches xrlowp
xrhighn gn vdd vss sky130_fd_pr__res_high_po_0p69 l=10 $ matches xrhighp
xclown inn gn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches xclowp
xchighn gn vdd sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ matches xchighp
cwgp gp vss 5f $ divider to pair, about 25 um
cwgn gn vss 5f $ matches cwgp

* CML stage
xpairp ckn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID near 10 at 400 uA, gain near 3 into the converter
xpairn ckp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpairp
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight nb units, 800 uA for bandwidth
xloadp vdd ckp vss sky130_fd_pr__res_high_po_1p41 l=5.2 $ 1.5 kohm, the swing stays near 0.68 V differential at the slow cold corner
xloadn vdd ckn vss sky130_fd_pr__res_high_po_1p41 l=5.2 $ matches xloadp
cwtail tail vss 3f $ pair sources to tail drain
cwckp ckp vss 3f $ loads to converter input
cwckn ckn vss 3f $ matches cwckp

.ends clkrx
