* CML-to-CMOS clock converter

.subckt c2c ckp ckn ck ckb vdd vss

* AC coupling
* Each side slices its own coupled input at its own trip point, which a resistor holds at the input's mean, so a
* symmetric clock comes out at 50 % duty whatever the CML common mode and the inverter's trip point.
xcacp ckp xp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, about five times the first gate
xcacn ckn xn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xcacp
cwxp xp vss 2f $ coupling cap to gate
cwxn xn vss 2f $ matches cwxp

* self-biased first stage
xp1p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for gm, the input is a 0.3 V sine a side
xn1p yp xp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P/N of 2 in every stage gives one trip point
xrfbp yp xp vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, biases xp at the trip point, high-pass corner near 60 MHz
xp1n yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xp1p
xn1n yn xn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xn1p
xrfbn yn xn vss sky130_fd_pr__res_high_po_0p35 l=20 $ matches xrfbp

* second stage
xp2p zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the first stage keeps its load light
xn2p zp yp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio
xp2n zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xp2p
xn2n zn yn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xn2p
cwzp zp vss 2f $ local wiring
cwzn zn vss 2f $ matches cwzp

* output drivers
* ck is taken from the negative side, three inversions of ckn, so it follows ckp - ckn.
xp3n ck zn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fan-out of three, drives trim and DLL replica
xn3n ck zn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same ratio
xp3p ckb zp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xp3n
xn3p ckb zp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xn3n

.ends c2c
