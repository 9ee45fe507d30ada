* Quarter-period stage

.subckt quarter a vbp vbn y vdd vss

* stage 1
* Two trim stages with fixed loads, biased by the DLL, move the code-8 edge from the data crossing to the eye
* centre. With the trim at code 8 they make up a whole number of half periods plus a quarter period, plus the
* attenuator's and the CTLE's delay at tt.
xstarvep1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice a trim stage's, so the edges stay sharp behind the trim at code 15
xinvp1 q1 a sp1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ loads the trim as the buffers' duty stage loads the replica trim
xinvn1 q1 a sn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P/N of 2
xstarven1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice a trim stage's
xswitch1 q1 vdd load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 $ trim load units, always on
xload1 vss load1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40 $ sets the stage's delay
cwq1 q1 vss 2f $ stage to stage wiring

* stage 2
xstarvep2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches stage 1
xinvp2 y q1 sp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches stage 1
xinvn2 y q1 sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches stage 1
xstarven2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches stage 1
xswitch2 y vss load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 $ a trim stage at code 0, so the buffers see an edge like the line's
xload2 vss load2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
cwy y vss 2f $ matches stage 1

.ends quarter
