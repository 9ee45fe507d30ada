* Clock buffers

.subckt clkbuf a fall clk clkb vdd vss

* duty stage
* fall starves the pull-down alone, so it moves only x's falling edge, which is clk's rising edge, and leaves
* clk's falling edge, clkb's sampling edge, where it is. The starved stages reach the buffers with a long high
* time, which the DCC shortens to half a period. The replica buffers take the same fall, so the deskew loop puts
* the real rising edge back where it was.
xdutyp x a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fan-out near 2 into the split
xdutyn x a xs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P/N of 2
xdutys xs fall vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so with fall high it adds little to the edge
xdutyf xs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps x falling with fall low after power-up, so the loop never holds a dead clock
cwx x vss 2f $ local wiring

* split
* clk passes a pass gate and clkb an inverter of the same delay, then equal drivers.
xpassn c vdd x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, matches the delay of xinvtn and xinvtp
xpassp c vss x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on
xinvtp t x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the pass gate's drive
xinvtn t x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P/N of 2

* skew keeper
* Weak cross-coupled inverters between c and t pull the two paths' edges together.
xkeepp1 c t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it never slows the split
xkeepn1 c t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xkeepp2 t c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeepp1
xkeepn2 t c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeepn1
cwc c vss 2f $ local wiring
cwt t vss 2f $ matches cwc

* drivers
xdrvtp clkb t vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ fan-out near 2 into three slicers, the divider and the demuxes
xdrvtn clkb t vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ P/N of 2
xdrvcp clk c vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xdrvtp
xdrvcn clk c vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xdrvtn

* output wiring
cwclk clk vss 10f $ driver to the slicer row, about 60 um
cwclkb clkb vss 10f $ matches cwclk

.ends clkbuf
