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

* CTLE output common-mode target
* Four equal units put target at three quarters of vdd, the level that the input divider gives the CTLE's gates.
xrtarget1 vdd target vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrtarget2 target tap2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrtarget3 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrtarget4 tap3 vss vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xctarget target vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF filters supply noise on the target

* load replica
* An eighth-scale copy of one CTLE half: eight load resistors in series, an eighth-width pair device and an
* eighth-width tail on nb_ctle. The pair device's gate sits on its drain at about the CTLE's gate level, so the tail
* copy works at the real tail's Vds and the two currents match.
xrrep1 vdd rep1 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep2 rep1 rep2 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep3 rep2 rep3 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep4 rep3 rep4 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep5 rep4 rep5 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep6 rep5 rep6 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep7 rep6 rep7 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xrrep8 rep7 vcmrep vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ equal to the CTLE load resistor
xprep vcmrep vcmrep srcrep vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.18 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ an eighth of the CTLE pair device
xnrep srcrep nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ an eighth of the CTLE tail
cwrep vcmrep vss 5f $ local wiring of the replica

* tail current loop
* The amplifier moves nb_ctle until the replica's drop equals vdd - target, so the tails carry a quarter of vdd over the
* load resistance at every corner. Its first stage output carries the dominant pole.
xampa ampd target ampt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail room with target at 1.3 V
xampb ampx vcmrep ampt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xampa
xamppa ampd ampd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load at 5 uA
xamppb ampx ampd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xamppa
xamptail ampt core1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about a fifth of xcore1, 10 uA keeps the loop slow
xampcc ampx vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, dominant pole of the loop
xampout nb_ctle ampx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twenty times xamppb, about 100 uA into the nb unit
xnctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nb unit, keeps nb_ctle a low-impedance node for the tails
cwctle nb_ctle vss 20f $ route to the CTLE tails

* clock receiver bias leg
xpclkrx nb_clkrx pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xpcore1, 100 uA
xnclkrx nb_clkrx nb_clkrx vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nb unit, W=4 L=1 at 100 uA
cwclkrx nb_clkrx vss 20f $ route to the clock receiver

* vcm_ref buffer
* The DAC's ladders hang their idle legs on vcm_ref, so the replica drives it through a two-stage amplifier in
* unity gain. The output stage runs ten times the first stage's branch current, as its size ratio gives, so the
* buffer has no systematic offset.
xbufa bufd vcm_ref buft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail room with vcm_ref at 1.28 V, long for gain
xbufb bufx vcmrep buft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbufa
xbufpa bufd bufd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load at 9 uA, wide so that its drop leaves the input pair in saturation
xbufpb bufx bufd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xbufpa
xbuftail buft nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ a fifth of the nb unit, 18 uA
xbufout vcm_ref bufx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ten fingers of xbufpb, 90 uA
xbufsink vcm_ref nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nb unit, 90 uA
xbufcc bufx vcm_ref sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF Miller capacitor, sets the dominant pole against the 1.8 pF on vcm_ref
xcout vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds vcm_ref against DAC switching

.ends bias
