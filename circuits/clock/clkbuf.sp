* Clock buffers

.subckt clkbuf a clk clkb vdd vss

* input inverter
* The trim's starved output is inverted back to the clock's sense and buffered before the split, because it
* cannot overdrive the skew keeper below.
xinp ai a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P/N of 3 puts the threshold where the trim's slow edges give clk 50 % duty at tt
xinn ai a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwai ai vss 2f $ local wiring

* split buffer
xbp b ai vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P/N of 3 as the input inverter
xbn b ai vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
