* SR latch after the slicer

.subckt srlatch sb rb q qb vdd vss

* input inverters
* Each slicer output drives one pull-up and one inverter, both alike on either side, so the slicer sees the same load
* on outp and outn whatever the last decision was. The inverters trip high so the pull-downs start early in the
* slicer's slow falling edge.
xisp sbi sb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.653 as=1.305 pd=5.08 ps=10.16 $ two fingers, shared drain, ten times the NMOS, trips near 1 V
xisn sbi sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only resets sbi in precharge
xirp rbi rb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.653 as=1.305 pd=5.08 ps=10.16 $ two fingers, shared drain, matches xisp
xirn rbi rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xisn

* set drivers
* A falling sb pulls q up and, through its inverter, qb down, so neither output waits on the other.
xpq q sb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ two fingers, shared drain, q rises within 60 ps at ss_hot into the decode and its wire
xnqb qb sbi vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=0.653 as=1.305 pd=5.08 ps=10.16 $ two fingers, shared drain, single device, matches the rise of q

* reset drivers
xpqb qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ two fingers, shared drain, matches xpq
xnq q rbi vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=0.653 as=1.305 pd=5.08 ps=10.16 $ two fingers, shared drain, matches xnqb

* keeper
* Cross-coupled inverters hold the decision while the slicer precharges and every driver is off.
xkpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a tenth of the drivers
xknq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xkpq
xknqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xknq

* estimated wire loads
cwq q vss 1f
cwqb qb vss 1f
cwsbi sbi vss 0.5f
cwrbi rbi vss 0.5f

.ends srlatch
