* Clock buffers

.subckt clkbuf a vbp vbn clk clkb vdd vss

* tracked stages
* Two trim stages, each with 23 load units switched on, so the DLL tracks them. The load sets the mid-code
* delay on the eye centre, and an even count keeps the starved stages' unequal edges out of the duty cycle.
xstarvep1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as a trim stage
xinvp1 s1 a sp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as a trim stage
xinvn1 s1 a sn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a trim stage
xstarven1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as a trim stage
xswitch1_3 s1 vdd load1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ every load unit on, plus eight more below
xload1_3 vss load1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xswitch1_2 s1 vdd load1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xload1_2 vss load1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xswitch1_1 s1 vdd load1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xload1_1 vss load1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xswitch1_0 s1 vdd load1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1_0 vss load1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch1_x s1 vdd load1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xload1_x vss load1_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
cws1 s1 vss 2f $ stage to stage wiring
xstarvep2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the first stage
xinvp2 s s1 sp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the first stage
xinvn2 s s1 sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the first stage
xstarven2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the first stage
xswitch2_3 s vdd load2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xload2_3 vss load2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xswitch2_2 s vdd load2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xload2_2 vss load2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xswitch2_1 s vdd load2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xload2_1 vss load2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xswitch2_0 s vdd load2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2_0 vss load2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch2_x s vdd load2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xload2_x vss load2_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
cws s vss 2f $ stage to split wiring

* split buffer
* The starved node s is buffered before the split because it cannot overdrive the skew keeper below.
xbp b s vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ P/N of 6 balances the clkb phase error over the corners, the slow starved edge makes this sensitive
xbn b s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwb b vss 2f $ local wiring

* true path, a pass gate in place of an inversion
xpassn c vdd b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the delay of xinvtn and xinvtp
xpassp c vss b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on
xdrvcp clk c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fan-out near 4 into three slicers, the divider and the demuxes
xdrvcn clk c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P/N of 2

* complement path, two inversions
xinvtp t b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pass gate's drive
xinvtn t b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P/N of 2
xdrvtp clkb t vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xdrvcp
xdrvtn clkb t vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xdrvcn

* skew keeper
* Weak cross-coupled inverters between c and t pull the two paths' edges together.
xkeepp1 c t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xinvtp
xkeepn1 c t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P/N of 2
xkeepp2 t c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xkeepp1
xkeepn2 t c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xkeepn1
cwc c vss 2f $ local wiring
cwt t vss 2f $ matches cwc

* output wiring
cwclk clk vss 10f $ driver to the slicer row, about 60 um
cwclkb clkb vss 10f $ matches cwclk

.ends clkbuf
