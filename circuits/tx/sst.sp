* SST PAM4 driver

* The complements b1b and b0b are made here, by the first pre-driver stage of each
* bit, and leave on their own ports as test points. The lane drives b1 and b0 only and
* must never drive b1b or b0b.

.subckt sst b1 b0 b1b b0b txp txn vdd vss

* Input routing
cw_b1 b1 vss 10f $ estimated wire from the b1 mux2
cw_b0 b0 vss 10f $ estimated wire from the b0 mux2

* MSB pre-driver, txp path
xm1pn1 b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twice the LSB, keeps the mux2 load near 20 fF
xm1pp1 b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 for equal edges
xm1pn2 m1p2 b1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4, 75 ps a stage at tt (inverter_delay table)
xm1pp2 m1p2 b1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 4
xm1pn3 m1pg m1p2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fanout 4
xm1pp3 m1pg m1p2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fanout 4
cw_m1pg m1pg vss 20f $ estimated gate wire across the output stage

* MSB pre-driver, txn path
xm1tn b1 vdd m1nt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate in place of the first inverter keeps txn in step with txp
xm1tp b1 vss m1nt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first inverter
xm1nn2 m1n2 m1nt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the txp path
xm1np2 m1n2 m1nt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the txp path
xm1nn3 m1ng m1n2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the txp path
xm1np3 m1ng m1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as the txp path
cw_m1ng m1ng vss 20f $ estimated gate wire across the output stage

* MSB phase alignment
xm1kn1 m1nt b1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the two paths' first crossings together
xm1kp1 m1nt b1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
xm1kn2 b1b m1nt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xm1kp2 b1b m1nt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
xm1kn3 m1n2 m1p2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of stage 2
xm1kp3 m1n2 m1p2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of stage 2
xm1kn4 m1p2 m1n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of stage 2
xm1kp4 m1p2 m1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of stage 2

* MSB output, txp side (2 units)
xm1pu m1pu m1pg vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 18 ohm of the 75 ohm pair, the pfet tracks the resistor over the corners
xm1pd m1pd m1pg vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 7 ohm of the pair, kept small because the nfet moves most over the corners
xr1pua m1pu txp vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ 103 ohm with heads, sets the pull-up unit to 150 ohm at mid-swing
xr1pub m1pu txp vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ second unit
xr1pda m1pd txp vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ 136 ohm with heads, sets the pull-down unit to 150 ohm at mid-swing
xr1pdb m1pd txp vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ second unit

* MSB output, txn side (2 units)
xm1nu m1nu m1ng vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ as the txp side
xm1nd m1nd m1ng vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as the txp side
xr1nua m1nu txn vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as the txp side
xr1nub m1nu txn vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as the txp side
xr1nda m1nd txn vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ as the txp side
xr1ndb m1nd txn vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ as the txp side

* LSB pre-driver, txp path
xm0pn1 b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the MSB, same delay
xm0pp1 b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the MSB
xm0pn2 m0p2 b0b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the MSB
xm0pp2 m0p2 b0b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the MSB
xm0pn3 m0pg m0p2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the MSB
xm0pp3 m0pg m0p2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half the MSB
cw_m0pg m0pg vss 10f $ estimated gate wire, half the MSB run

* LSB pre-driver, txn path
xm0tn b0 vdd m0nt vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the MSB
xm0tp b0 vss m0nt vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the MSB
xm0nn2 m0n2 m0nt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the MSB
xm0np2 m0n2 m0nt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the MSB
xm0nn3 m0ng m0n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the MSB
xm0np3 m0ng m0n2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half the MSB
cw_m0ng m0ng vss 10f $ estimated gate wire, half the MSB run

* LSB dummy input load
* Match the b1 input load, so the two mux2 outputs switch together and the segments stay in step.
xm0dn m0dy1 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copies the first inverter
xm0dp m0dy1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the first inverter
xm0dtn b0 vdd m0dy2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copies the pass gate
xm0dtp b0 vss m0dy2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the pass gate
cw_m0dy1 m0dy1 vss 6f $ stands in for the stage-2 gates
cw_m0dy2 m0dy2 vss 6f $ stands in for the stage-2 gates

* LSB phase alignment
xm0kn1 m0nt b0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the MSB, already minimum
xm0kp1 m0nt b0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the MSB
xm0kn2 b0b m0nt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the MSB, already minimum
xm0kp2 b0b m0nt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the MSB
xm0kn3 m0n2 m0p2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the MSB
xm0kp3 m0n2 m0p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the MSB
xm0kn4 m0p2 m0n2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the MSB
xm0kp4 m0p2 m0n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the MSB

* LSB output, txp side (1 unit)
xm0pu m0pu m0pg vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ one unit
xm0pd m0pd m0pg vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ one unit
xr0pu m0pu txp vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ one unit
xr0pd m0pd txp vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ one unit

* LSB output, txn side (1 unit)
xm0nu m0nu m0ng vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ one unit
xm0nd m0nd m0ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ one unit
xr0nu m0nu txn vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ one unit
xr0nd m0nd txn vss sky130_fd_pr__res_high_po_5p73 l=1.11 $ one unit

* Output routing
cw_txp txp vss 20f $ estimated wire to the pad
cw_txn txn vss 20f $ estimated wire to the pad

.ends sst
