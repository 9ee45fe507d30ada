* Forwarded-clock driver

.subckt clkdrv ck ckb txp txn vdd vss

* Replica mux2, even tied high and odd tied low
* Every device of the data path's mux2 is kept, so the clock edge leaves through the same select and output delay.

* Buffer odd input
* The inverter keeps the even and odd paths at the same polarity, because odd passes two latches.
xmon1 oin vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
xmop1 oin vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1

* Latch even while ck is high
xmetn vdd ckb ex vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a cycle to settle
xmetp vdd ck ex vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
xmein ey ex vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the output inverter through the select gate
xmeip ey ex vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2:1
xmefp1 mef1 ey vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmefp2 ex ckb mef1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmefn2 ex ck mef2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmefn1 mef2 ey vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
cw_ex ex vss 1f $ estimated local wire
cw_ey ey vss 2f $ estimated local wire

* Latch odd while ck is high
xmatn oin ckb ax vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the even latch
xmatp oin ck ax vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the even latch
xmain ay ax vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one latch only
xmaip ay ax vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
xmafp1 maf1 ay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmafp2 ax ckb maf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmafn2 ax ck maf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmafn1 maf2 ay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
cw_ax ax vss 1f $ estimated local wire
cw_ay ay vss 2f $ estimated local wire

* Latch odd again while ck is low
xmbtn ay ck bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the even latch
xmbtp ay ckb bx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the even latch
xmbin by bx vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the even latch output
xmbip by bx vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as the even latch output
xmbfp1 mbf1 by vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmbfp2 bx ck mbf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmbfn2 bx ckb mbf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmbfn1 mbf2 by vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
cw_bx bx vss 1f $ estimated local wire
cw_by by vss 2f $ estimated local wire

* Select even while ck is high
* Pass gates keep the select node driven by a latch at all times, so no floating stack node
* carries charge from earlier symbols into the next edge.
xmsen ey ck sel vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the latch inverter, about 25 ps into the output inverter
xmsep ey ckb sel vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2:1

* Select odd while ck is low
xmson by ckb sel vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the even select
xmsop by ck sel vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as the even select
cw_sel sel vss 2f $ estimated local wire

* Drive output
xmqn cq sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of pre-driver input and wire in about 30 ps
xmqp cq sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1
cw_q cq vss 2f $ estimated local wire

* MSB slice of the SST
* The slice copies the data driver's MSB segment and its pre-driver, so the clock leaves with the data's delay.
* Its 75 ohm source per side keeps the static current, and with it the clock driver's power, within budget.
cw_b1 cq vss 10f $ estimated wire, as the data run

* MSB pre-driver, txp path
xm1pn1 m1p1 cq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the data driver
xm1pp1 m1p1 cq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the data driver
xm1pn2 m1p2 m1p1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4
xm1pp2 m1p2 m1p1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 4
xm1pn3 m1pg m1p2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fanout 4
xm1pp3 m1pg m1p2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fanout 4
cw_m1pg m1pg vss 20f $ estimated gate wire across the output stage

* MSB pre-driver, txn path
xm1tn cq vdd m1nt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate in place of the first inverter keeps txn in step with txp
xm1tp cq vss m1nt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first inverter
xm1nn2 m1n2 m1nt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the txp path
xm1np2 m1n2 m1nt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the txp path
xm1nn3 m1ng m1n2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the txp path
xm1np3 m1ng m1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as the txp path
cw_m1ng m1ng vss 20f $ estimated gate wire across the output stage

* MSB phase alignment
xm1kn1 m1nt m1p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the two paths' first crossings together
xm1kp1 m1nt m1p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
xm1kn2 m1p1 m1nt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xm1kp2 m1p1 m1nt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak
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

* Output routing
cw_txp txp vss 20f $ estimated wire to the pad
cw_txn txn vss 20f $ estimated wire to the pad

.ends clkdrv
