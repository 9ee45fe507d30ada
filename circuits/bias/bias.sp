* Receive bias reference

.subckt bias nb_ctle nb_clkrx vcm_ref vdd vss

* beta-multiplier core
xcore1 core1 core1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the nb unit at 50 uA, so its gate sits at the nb level
xcore2 pgate core1 degen vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xcore1, so the resistor takes half of xcore1's overdrive
xrdegen degen vss vss sky130_fd_pr__res_high_po_0p69 l=7.4 $ 4.0 kohm, 50 uA core current at tt
xpcore1 core1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the stack inside 1.71 V at ss_cold
xpcore2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcore1
cwcore pgate vss 5f $ local wiring of the mirror gate

* start-up
xstart1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so it leaks under 1 uA once the core runs
xstart2 kick core1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low while core1 is up
xstart3 pgate kick core1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down from the zero-current state

* CTLE bias leg
xpctle nb_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xpcore1, 100 uA
xnctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nb unit, W=4 L=1 at 100 uA
cwctle nb_ctle vss 20f $ route to the CTLE tails

* clock receiver bias leg
xpclkrx nb_clkrx pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xpcore1, 100 uA
xnclkrx nb_clkrx nb_clkrx vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nb unit, W=4 L=1 at 100 uA
cwclkrx nb_clkrx vss 20f $ route to the clock receiver

* output common-mode replica
* An eighth-scale copy of the CTLE load and tail: eight load resistors in series carry an eighth of one tail
* current, so vcmrep follows vdd minus the tail current times the load resistance over process, supply and
* temperature.
xrrep1 vdd rep1 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep2 rep1 rep2 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep3 rep2 rep3 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep4 rep3 rep4 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep5 rep4 rep5 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep6 rep5 rep6 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep7 rep6 rep7 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep8 rep7 vcmrep vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xnrep vcmrep nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=1 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ an eighth of the CTLE tail, trimmed up 2 % so vcm_ref lands on the CTLE output at tt
xcrep vcmrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF filters the replica

* vcm_ref buffer
* The DAC's reference string hangs its midpoint on vcm_ref and pushes or pulls current as its own midpoint (a fixed
* fraction of vdd) parts from the replica over the corners, so the replica drives vcm_ref through a two-stage
* amplifier in unity gain instead of directly.
xbufa bufd vcm_ref buft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail room with vcm_ref at 1.05 V (ss_hot)
xbufb bufx vcmrep buft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbufa
xbufpa bufd bufd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load at 10 uA
xbufpb bufx bufd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbufpa
xbuftail buft nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ a fifth of the nb unit, 20 uA
xbufout vcm_ref bufx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, so it stays saturated with 0.35 V across it at ss_cold
xbufsink vcm_ref nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two nb units, 200 uA, room for the DAC string's push
xbufcc bufx vcm_ref sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF Miller capacitor, sets the dominant pole against the 1.8 pF on vcm_ref
xcout vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds vcm_ref against DAC switching

.ends bias
