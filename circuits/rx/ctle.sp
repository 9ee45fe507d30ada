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
xpairp outn gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 ad=15 as=16.2 pd=62 ps=92.16 $ four 15 um fingers on two shared drains, small so that Cgs stays small against the bank and the output pole clears 2 GHz
xpairn outp gaten srcn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 ad=15 as=16.2 pd=62 ps=92.16 $ matches xpairp

* loads
xloadp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ 500 ohm, a DC gain near 0.7 against the degeneration and an output pole above 2 GHz at ss_hot
xloadn vdd outn vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ matches xloadp

* split tails
xtailp srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight fingers of the replica tail in the bias, so the two match
xtailn srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xtailp

* degeneration resistor
xdegen srcp srcn vss sky130_fd_pr__res_high_po_1p41 l=4.0 $ 1.19 kohm, a degeneration factor near 6 keeps the degeneration pole above 1.5 GHz at ss_hot

* degeneration capacitor bank
* Each bit is a pair of MIM capacitors of twice its weight with an NMOS switch between their free plates. The free
* plates rest at vss through the bleeders below, so the switch sees the full gate drive.
xcfix srcp srcn sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ 24 fF fixed part, keeps the code-0 zero above 1 GHz
xcb0p srcp bank0p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 101 fF, bit 0 adds 50 fF
xcb0n srcn bank0n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ matches xcb0p
xsw0 bank0p bst0 bank0n vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ width follows the bit, so every bit has the same series time constant
xcb1p srcp bank1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, bit 1 adds 100 fF
xcb1n srcn bank1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcb1p
xsw1 bank1p bst1 bank1n vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.2 as=2.2 pd=15.78 ps=15.78 $ twice xsw0
xcb2p srcp bank2p sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ 350 fF, bit 2 adds 175 fF, short of binary to make room for the drawn bank's plate coupling under the degeneration pole
xcb2n srcn bank2n sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ matches xcb2p
xsw2 bank2p bst2 bank2n vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 ad=4.41 as=4.41 pd=30.98 ps=30.98 $ twice xsw1

* bank plate bleeders
* The free plates otherwise hang on junction leakage alone, which stalls the DC solution.
xbleed0p bank0p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 kohm, far above the plates' reactance at the zero
xbleed0n bank0n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed1p bank1p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed1n bank1n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed2p bank2p vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p
xbleed2n bank2n vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches xbleed0p

* divider balance
* The input divider's upper capacitor was sized with a larger pair's gate behind the switches. These make up the
* difference on gp and gn, ahead of the switches so that the gate droop does not grow, and keep the divider flat
* within 0.5 dB to 3 GHz.
xcbalp gp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, the gate capacitance that the narrower pair gave up
xcbaln gn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcbalp

.ends ctle
