* Receive CTLE

.subckt ctle gp gn ref cal outp outn bst2 bst1 bst0 nbias vdd vss

* calibration select inverter
xcalinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xcalinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive

* series switches from the divider
xsigpp gp cal gatep vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ carries the 1.3 V gate level, wide so that the droop at the pair's gate stays under 1.5 dB at 3 GHz
xsigpn gp calb gatep vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ helps only at the low end of the gate swing
xsignp gn cal gaten vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches xsigpp
xsignn gn calb gaten vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsigpn

* calibration switches to ref
xrefpp ref calb gatep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static path, small to keep the gate load low
xrefpn ref cal gatep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static path
xrefnp ref calb gaten vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrefpp
xrefnn ref cal gaten vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xrefpn

* input pair
xpairp outn gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 12.5 uA/um gives gm/ID 12 at 1 mA, L=0.25 keeps gds under a quarter of gm
xpairn outp gaten srcn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xpairp

* loads
xloadp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ 500 ohm, sets a DC gain near 0.75 against the degeneration, 0.5 V drop
xloadn vdd outn vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ matches xloadp

* split tails
xtailp srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ten nb units, 1 mA
xtailn srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xtailp

* degeneration resistor
xdegen srcp srcn vss sky130_fd_pr__res_high_po_1p41 l=3.48 $ 1.08 kohm, degeneration factor of about 7 with the pair's gm

* degeneration capacitor bank
* Each bit is a pair of MIM capacitors of twice its weight with an NMOS switch between their free plates. The free
* plates rest at vss through the bleeders below, so the switch sees the full gate drive.
xcfix srcp srcn sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ 24 fF fixed part, keeps the code-0 zero above 1 GHz
xcb0p srcp bank0p sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 $ 106 fF, bit 0 adds 53 fF
xcb0n srcn bank0n sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 $ matches xcb0p
xsw0 bank0p bst0 bank0n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width follows the bit, so every bit has the same series time constant
xcb1p srcp bank1p sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ 212 fF, bit 1 adds 106 fF
xcb1n srcn bank1n sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ matches xcb1p
xsw1 bank1p bst1 bank1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xsw0
xcb2p srcp bank2p sky130_fd_pr__cap_mim_m3_1 w=14.56 l=14.56 $ 424 fF, bit 2 adds 212 fF
xcb2n srcn bank2n sky130_fd_pr__cap_mim_m3_1 w=14.56 l=14.56 $ matches xcb2p
xsw2 bank2p bst2 bank2n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xsw1

* bank plate bleeders
* The free plates otherwise hang on junction leakage alone, which stalls the DC solution.
xbleed0p bank0p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 kohm, far above the plates' reactance at the zero
xbleed0n bank0n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed1p bank1p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed1n bank1n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed2p bank2p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed2n bank2n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p

* wiring
cwgatep gatep vss 5f $ switch to pair gate
cwgaten gaten vss 5f $ matches cwgatep
cwsrcp srcp vss 10f $ pair, tail and bank on the source node
cwsrcn srcn vss 10f $ matches cwsrcp
cwoutp outp vss 20f $ route to the six slicers, about 100 um
cwoutn outn vss 20f $ matches cwoutp

.ends ctle
