* Pulse response at the slicer input

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/tx/sst.sp
.include ../circuits/pad/pad.sp
.include ../channel/trace12mm.sp
.include ../circuits/bias/bias.sp
.include ../circuits/rx/term.sp
.include ../circuits/rx/divider.sp
.include ../circuits/rx/ctle.sp
.include ../circuits/rx/dac.sp
.include ../circuits/rx/slicer.sp
.include ../circuits/route.sp

.options bypass=0

* supplies
vddtx vddtx 0 {vdd}
vddrx vddrx 0 {vdd}

* driver inputs
* Level index 2*b1 + b0: level 0, then one symbol of level 3 from 1 ns to 1.5 ns. Edges of 30 ps through 400 ohm
* stand for the mux2's output inverter.
vb1 b1src 0 pwl(0 0 0.985n 0 1.015n {vdd} 1.485n {vdd} 1.515n 0)
vb0 b0src 0 pwl(0 0 0.985n 0 1.015n {vdd} 1.485n {vdd} 1.515n 0)
rb1 b1src b1 400 $ mux2 output nfet w=2
rb0 b0src b0 400 $ mux2 output nfet w=2

* driver, pads and package trace
* iinjp and iinjn carry no current in the transient and inject the differential stimulus of the AC runs into
* the driver's outputs, beside its own output impedance.
xsst b1 b0 b1b b0b sstp sstn vddtx 0 sst
iinjp 0 sstp dc 0 ac 0.5m
iinjn 0 sstn dc 0 ac -0.5m
xpad_txp padtxp sstp vddtx 0 pad
xpad_txn padtxn sstn vddtx 0 pad
xchan padtxp padtxn padrxp padrxn trace12mm
xpad_rxp padrxp rxp vddrx 0 pad
xpad_rxn padrxn rxn vddrx 0 pad

* front end, as in the lane
xbias nb_ctle nb_clkrx vcm_ref vddrx 0 bias
xterm rxp rxn vddrx 0 term
xdivider rxp rxn gp gn ref vddrx 0 divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vddrx 0 ctle
xroute outp outn vtp vtn vzp vzn 0 route

* control inputs, CMOS levels through 1 kohm
vcal calsrc 0 0
rcal calsrc cal 1k
vbst2 bst2src 0 0
rbst2 bst2src bst2 1k
vbst1 bst1src 0 0
rbst1 bst1src bst1 1k
vbst0 bst0src 0 0
rbst0 bst0src bst0 1k

* slicer load
* Six slicers held in precharge with the clock low and the trims at mid code, the DAC at code 24 on their
* reference pairs, as the ctle bench loads the front end.
vclk clksrc 0 0
rclk clksrc clk 100
vtrimhi trimhisrc 0 {vdd}
rtrimhi trimhisrc trimhi 1k
vtrimlo trimlosrc 0 0
rtrimlo trimlosrc trimlo 1k
rcodehi trimhisrc codehi 1k
rcodelo trimlosrc codelo 1k
xdac codelo codehi codehi codelo codelo codelo vcm_ref vtp vtn vzp vzn vddrx 0 dac
xsl1 outp outn vtp vtn clk trimhi trimlo trimlo trimlo trimlo sl1p sl1n vddrx 0 slicer
xsl2 outp outn vzp vzn clk trimhi trimlo trimlo trimlo trimlo sl2p sl2n vddrx 0 slicer
xsl3 outp outn vtn vtp clk trimhi trimlo trimlo trimlo trimlo sl3p sl3n vddrx 0 slicer
xsl4 outp outn vtp vtn clk trimhi trimlo trimlo trimlo trimlo sl4p sl4n vddrx 0 slicer
xsl5 outp outn vzp vzn clk trimhi trimlo trimlo trimlo trimlo sl5p sl5n vddrx 0 slicer
xsl6 outp outn vtn vtp clk trimhi trimlo trimlo trimlo trimlo sl6p sl6n vddrx 0 slicer

.control
set wr_singlescale
set wr_vecnames
let supply = @vddrx[dc]
let code = 0
let high2 = 0
let high1 = 0
let high0 = 0

* pulse at the reference boost code 4
* The step is held at 5 ps, where the pulse agrees with a 2 ps run within 2 mV.
alter vbst2 dc = $&supply
echo pulse bench: transient at boost code 4
tran 5p 8n 0 5p
linearize v(outp) v(outn)
let vout = 1000*(v(outp) - v(outn))
wrdata pulse_tran.dat vout
destroy all
setplot const

* DC levels 0 to 3
echo pulse bench: DC levels
let level = 0
while level < 4
  let b1level = floor(level/2) * supply
  let b0level = (level - 2*floor(level/2)) * supply
  alter @vb1[pwl] = [ 0 $&b1level 1n $&b1level ]
  alter @vb0[pwl] = [ 0 $&b0level 1n $&b0level ]
  op
  let value = 1000*(v(outp) - v(outn))
  let middle = (v(outp) + v(outn))/2
  set levelname = "$&const.level"
  echo level{$levelname}_mv = $&value
  echo level{$levelname}_cm_v = $&middle
  destroy all
  setplot const
  let level = level + 1
end

* small-signal transfer at each boost code, at level 0
* The model carries the pulse to the other codes by the ratio of these transfers to that of code 4.
alter @vb1[pwl] = [ 0 0 1n 0 ]
alter @vb0[pwl] = [ 0 0 1n 0 ]
while code < 8
  let high2 = floor(code/4) * supply
  let high1 = (floor(code/2) - 2*floor(code/4)) * supply
  let high0 = (code - 2*floor(code/2)) * supply
  alter vbst2 dc = $&high2
  alter vbst1 dc = $&high1
  alter vbst0 dc = $&high0
  set name = "$&code"
  echo pulse bench: AC at boost code $name
  ac dec 25 10meg 40g
  let hre = real(v(outp) - v(outn))
  let him = imag(v(outp) - v(outn))
  wrdata ac_code{$name}.dat hre him
  destroy all
  setplot const
  let code = code + 1
end

* output noise at the top code, the widest band
echo pulse bench: noise at boost code 7
noise v(outp,outn) iinjp dec 20 10meg 20g
let noise_mv = 1000*onoise_total
echo ctle_noise_mv = $&noise_mv
echo pulse bench: done
.endc

.end
