* Slicer offset by a slow input ramp

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/rx/slicer.sp
.include ../circuits/rx/srlatch.sp

.options bypass=0

* input common mode, the CTLE's output common mode at the corner
.param cm = 1.35

* supplies
vdd vdd 0 {vdd}

* data input through the CTLE's output resistance
* The differential input ramps from -120 mV to +120 mV over 120 clock cycles, 2 mV a decision, starting 1 ns
* in. The span reaches past the trim range, so that an offset which no trim code cancels is still measured.
vcm cmsrc 0 {cm}
vdp sp cmsrc pwl(0 -60m 1n -60m 121n 60m)
vdn sn cmsrc pwl(0 60m 1n 60m 121n -60m)
rsp sp inp 500 $ CTLE output resistance
rsn sn inn 500 $ CTLE output resistance
cwinp inp 0 120f $ the other five slicers' inputs and the route
cwinn inn 0 120f $ the other five slicers' inputs and the route

* reference pair at zero through the DAC's output resistance
rrp cmsrc refp 1k $ DAC output resistance
rrn cmsrc refn 1k $ DAC output resistance
cwrefp refp 0 10f $ route to the zero slicers
cwrefn refn 0 10f $ route to the zero slicers

* 1 GHz clock with 30 ps edges, rising at 0.5 ns + k ns
vck cksrc 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
rck cksrc clk 100 $ clock buffer output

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
echo slicer offset bench: ramp
tran 10p 122n
linearize v(q)
let decision = v(q)
wrdata slicer_ramp.dat decision
echo slicer offset bench: done
.endc

.end
