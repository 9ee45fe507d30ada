* Slicer aperture: where the StrongARM samples its input against the clock edge at its pin

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/rx/slicer.sp
.include ../circuits/rx/srlatch.sp

.options bypass=0

* input common mode, the CTLE's output common mode at the corner
.param cm = 1.35

* Each 1 ns cycle the differential input steps from 50 mV below the slicer's threshold to 50 mV above it, once,
* at a time that moves 4 ps later each
* cycle, from 60 ps before the clock source's edge to 180 ps after it (61 cycles). It falls back to -50 mV half a
* period after the edge, once the decision is held. A step that arrives before the slicer samples gives a 1, a
* later one a 0; the runner reads the input's zero crossing at the slicer pins and the clock's half-supply
* crossing at its pin, and takes the sampling instant half way between the last 1 and the first 0.
.param first_ns = 1.2
.param offset0_ps = -60
.param offset_step_ps = 4
.param cycles = 61
.param swing = 25m
.param threshold_mv = 0

* supplies
vdd vdd 0 {vdd}

* data input through the CTLE's output resistance
vcm cmsrc 0 {cm}
* ncycle holds the cycle's number as a voltage, nlocal the time from its clock source edge in ps
bcycle ncycle 0 v = floor((time - first_ns * 1n + 0.5n) / 1n)
blocal nlocal 0 v = (time - first_ns * 1n - v(ncycle) * 1n) * 1e12
bdata sd cmsrc v = threshold_mv * 0.5m + ((v(ncycle) >= 0 && v(ncycle) < cycles && v(nlocal) >= offset0_ps + offset_step_ps * v(ncycle)) ? swing : -swing)
esp sp cmsrc sd cmsrc 1
esn sn cmsrc sd cmsrc -1
rsp sp inp 500 $ CTLE output resistance
rsn sn inn 500 $ CTLE output resistance
cinp inp 0 170f $ the lane's route and the other five slicers' gates, as in benches/slicer.sp
cinn inn 0 170f $ the lane's route and the other five slicers' gates, as in benches/slicer.sp

* reference pair at zero through the DAC's output impedance
rrp cmsrc refp 20k $ DAC output resistance
rrn cmsrc refn 20k $ DAC output resistance
crefp refp 0 1p $ DAC output capacitance
crefn refn 0 1p $ DAC output capacitance

* 1 GHz clock rising at first_ns + k ns at the source, through a copy of the clock buffer's output stage into
* the slicer, its wire, and the gates of two more slicers, the divider and two demux clock inputs, as in
* benches/slicer.sp
vck cksrc 0 pulse(0 {vdd} {first_ns * 1n - 15p} 30p 30p 470p 1n)
rck cksrc cka 100
xprep ckc cka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpren ckc cka 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp clk ckc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrvn clk ckc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwclk clk 0 72f

* trim code 16 from the logic
vhi hisrc 0 {vdd}
vlo losrc 0 0
rt4 hisrc trim4 1k
rt3 losrc trim3 1k
rt2 losrc trim2 1k
rt1 losrc trim1 1k
rt0 losrc trim0 1k

* slicer and its SR latch
xdut inp inn refp refn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 slicer
xlatch outn outp q qb vdd 0 srlatch
cwq q 0 4f $ decode and demux input
cwqb qb 0 2f $ local wire

.control
set wr_singlescale
set wr_vecnames
echo slicer aperture bench: steps
tran 5p 63n 0 5p
linearize v(q) v(inp) v(inn) v(clk)
let decision = v(q)
let vin = v(inp) - v(inn)
let vclk = v(clk)
wrdata slicer_aperture.dat decision vin vclk
echo slicer aperture bench: done
.endc

.end
