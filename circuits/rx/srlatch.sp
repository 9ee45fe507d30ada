* NAND SR latch

.subckt srlatch sb rb q qb vdd vss

* set side, q = nand(sb, qb)
* The slicer inputs drive the bottom devices of both stacks, so their channels are on in either held state and the slicer sees
* the same load on outp and outn whatever the last decision was. With the inputs on top the load follows the state and
* the slicer shows several mV of hysteresis.
xpsq q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q follows outn in about 100 ps at tt into the decode and demux load
xpfq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds q through precharge
xnfq q qb nq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, twice the unit width
xnsq nq sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, twice the unit width

* reset side, qb = nand(rb, q)
xprqb qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xpsq
xpfqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xpfq
xnfqb qb q nqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of xnfq
xnrqb nqb rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of xnsq

* estimated wire loads
cwq q vss 1f
cwqb qb vss 1f

.ends srlatch
