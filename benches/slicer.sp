* StrongARM slicer testbench

.include circuits/bias/bias.sp
.include circuits/rx/term.sp
.include circuits/rx/divider.sp
.include circuits/rx/ctle.sp
.include circuits/rx/dac.sp
.include circuits/rx/slicer.sp
.include circuits/rx/srlatch.sp
.include circuits/rx/decode.sp

.options bypass=0

* The front end (termination, divider, CTLE at boost code 0, bias and DAC at VT code 24) sits at rest beside the
* slicer. An operating point and an AC run read the CTLE's output common mode, the zero pair's voltage and the
* impedance of each, and the slicer is then driven from those voltages through those impedances. Driving it from
* the front end itself would cost more than a mismatch sample's 15 CPU seconds.

* supplies
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* front end at rest, line at its common mode through 50 ohm a side
vlinecm linecm 0 {vdd/2}
rlinep linecm rxp 50
rlinen linecm rxn 50
xbias nb_ctle nb_clkrx vcm_ref vdd 0 bias
xterm rxp rxn vdd 0 term
xdiv rxp rxn gp gn ref vdd 0 divider
xctle gp gn ref lo outp outn lo lo lo nb_ctle vdd 0 ctle
xdac lo hi hi lo lo lo vcm_ref vtp vtn vzp vzn vdd 0 dac

* differential test currents for the AC run
iprobep 0 outp dc 0 ac 1
iproben 0 outn dc 0 ac -1
iprobezp 0 vzp dc 0 ac 1
iprobezn 0 vzn dc 0 ac -1

* data input through the CTLE's output impedance
* The 70 fF per side stand for the lane's 20 fF of route and the gates of the other five slicers.
vcm datasrc 0 1.3
vdp sp datasrc dc 0
vdn sn datasrc dc 0
rsp sp inp 500
rsn sn inn 500
cinp inp 0 100f
cinn inn 0 100f
cwinp inp 0 70f
cwinn inn 0 70f

* zero pair through the DAC's output impedance
* The 17 fF per side stand for the lane's 10 fF of route and the gates of the phase B zero slicer.
vref zerosrc 0 1.3
rrp zerosrc refp 20k
rrn zerosrc refn 20k
crefp refp 0 1p
crefn refn 0 1p
cwrefp refp 0 17f
cwrefn refn 0 17f

* clock, rising at 0.2 ns + k ns at the source
* clk comes through a copy of the clock buffer's output stage (16/8 um) into the slicer, its 10 fF wire, and the
* gates of two more slicers (about 18 fF each), the divider and two demux clock inverters (about 26 fF).
vck cksrc 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rck cksrc cka 100
xprep ckc cka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpren ckc cka 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp clk ckc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrvn clk ckc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwclk clk 0 72f

* trim code from the logic
vt4 tr4 0 {vdd}
vt3 tr3 0 0
vt2 tr2 0 0
vt1 tr1 0 0
vt0 tr0 0 0
rt4 tr4 trim4 1k
rt3 tr3 trim3 1k
rt2 tr2 trim2 1k
rt1 tr1 trim1 1k
rt0 tr0 trim0 1k

* slicer, decision latch and decode
* The +VT and -VT decisions sit at the levels of a mid symbol, so the decode passes t1 on to b1.
xdut inp inn refp refn clk trim4 trim3 trim2 trim1 trim0 slp sln vdd 0 slicer
cwslp slp 0 3f $ slicer to latch wire
cwsln sln 0 3f
xlatch sln slp q qb vdd 0 srlatch
cwqb qb 0 2f $ unused latch output, local wire
xdec lo q hi lo b1 b0 vdd 0 decode
cwb1 b1 0 9f $ route and one demux data pin
cwb0 b0 0 9f

.control
* Every vector is made here, before the first analysis, so that it lives in the const plot.
let bad = 0
let supply = @vdd[dc]
let halfsupply = supply / 2
let omega = 2 * 3.14159265 * 1e9
let cmdata = 0
let cmref = 0
let rdata = 0
let cdata = 0
let rref = 0
let cref = 0
let searches = 10 + 5 + 10 + 8 + 8
let cycles = searches + 6
let m = 0
let n = 0
let k = 0
let tstop = 0
let tread = 0
let tend = 0
let code = 16
let trial = 16
let weight = 16
let x = 0
let half = 0
let nhalf = 0
let lower = 0
let upper = 0
let decision = 0
let thr16 = 0
let thrtrim = 0
let thr0 = 0
let thr31 = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let tq = 0
let tl = 0
let tm = 1
let offset_untrimmed = 0
let offset_trimmed = 0
let range = 0
let step = 0
let tqps = 0
let tlps = 0
let tmps = 0

* front end operating point and impedances
echo slicer bench: front end at rest
op
let cmdata = (v(outp) + v(outn)) / 2
let cmref = (v(vzp) + v(vzn)) / 2
ac lin 1 1meg 1meg
let rdata = 1 / real(1 / v(outp))
let rref = 1 / real(1 / v(vzp))
ac lin 1 1g 1g
let cdata = imag(1 / v(outp)) / omega
let cref = imag(1 / v(vzp)) / omega
echo slicer bench: data at $&cmdata V through $&rdata ohm and $&cdata F, zero pair at $&cmref V through $&rref ohm and $&cref F
if rdata lt 10
  let bad = 1
end
if cdata lt 1e-15
  let bad = 1
end
if rref lt 10
  let bad = 1
end
if cref lt 1e-15
  let bad = 1
end
alter vcm dc = $&cmdata
alter vref dc = $&cmref
alter rsp = $&rdata
alter rsn = $&rdata
alter cinp = $&cdata
alter cinn = $&cdata
alter rrp = $&rref
alter rrn = $&rref
alter crefp = $&cref
alter crefn = $&cref

* searches
* One transient makes every decision. It stops 350 ps before each sampling edge, reads the latched decision of the
* edge before, sets the input or the trim code for the next edge, and resumes. Edges 1 to 10 search the threshold
* at code 16, 11 to 15 set the trim with the input shorted, and the rest search the threshold at the found code,
* code 0 and code 31. The last six edges see 35 mV of overdrive of alternating sign, then 25 mV.
echo slicer bench: $&cycles sampling edges in one transient
let tend = (cycles + 1.2) * 1e-9
let lower = -0.1
let upper = 0.1
let x = 0
let tstop = 0.85e-9
stop when time = $&tstop
tran 20p $&tend

let m = 1
while m le cycles

* read the decision of the edge before
  let n = m - 1
  if n gt 0
    let tread = tstop - 20e-12
    let decision = -1
    meas tran vo find v(q) at=$&tread
    let decision = vo
    if decision lt -0.5
      let bad = 1
    end
  end

* bisection and trim steps
  if n gt 0
    if n lt 11
      if decision gt halfsupply
        let upper = x
      else
        let lower = x
      end
    end
    if n gt 15
      if decision gt halfsupply
        let upper = x
      else
        let lower = x
      end
    end
    if n gt 10
      if n lt 16
        if decision gt halfsupply
          let code = trial
        end
        let weight = weight / 2
      end
    end
  end

* search results
  if n eq 10
    let thr16 = 1000 * (lower + upper) / 2
    echo slicer bench: code 16 threshold $&thr16 mV
    let code = 0
    let weight = 16
  end
  if n eq 15
    echo slicer bench: trim code $&code
    let lower = -0.1
    let upper = 0.1
  end
  if n eq 25
    let thrtrim = 1000 * (lower + upper) / 2
    echo slicer bench: threshold at code $&code $&thrtrim mV
    let lower = thr16 / 1000 - 0.1
    let upper = thr16 / 1000 + 0.1
  end
  if n eq 33
    let thr0 = 1000 * (lower + upper) / 2
    echo slicer bench: code 0 threshold $&thr0 mV
    let lower = thr16 / 1000 - 0.1
    let upper = thr16 / 1000 + 0.1
  end
  if n eq 41
    let thr31 = 1000 * (lower + upper) / 2
    echo slicer bench: code 31 threshold $&thr31 mV
  end

* trim code for edge m
  let trial = -1
  if m gt 10
    if m lt 16
      let trial = code + weight
    end
  end
  if m eq 16
    let trial = code
  end
  if m eq 26
    let trial = 0
  end
  if m eq 34
    let trial = 31
  end
  if m eq 42
    let trial = code
  end
  if trial ge 0
    let bit4 = floor(trial / 16)
    let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
    let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
    let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
    let bit0 = trial - 2 * floor(trial / 2)
    alter vt4 dc = bit4 * supply
    alter vt3 dc = bit3 * supply
    alter vt2 dc = bit2 * supply
    alter vt1 dc = bit1 * supply
    alter vt0 dc = bit0 * supply
  end

* input for edge m
  let x = (lower + upper) / 2
  if m gt 10
    if m lt 16
      let x = 0
    end
  end
  if m gt searches
    let k = m - searches
    let x = thrtrim / 1000 - 0.035 * (2 * (k - 2 * floor(k / 2)) - 1)
    if k gt 4
      let x = thrtrim / 1000 - 0.025 * (2 * (k - 2 * floor(k / 2)) - 1)
    end
  end
  let half = x / 2
  let nhalf = -half
  alter vdp dc = $&half
  alter vdn dc = $&nhalf

  let m = m + 1
  if m le cycles
    let tstop = tstop + 1e-9
    stop when time = $&tstop
  end
  resume
end

* clock to output, latch delay and decision margin over the last six edges, each from its clock rise to its fall
let n = 0
foreach index 2 3 4 5 6
  let n = searches + $index
  let tread = n * 1e-9 + 0.1e-9
  let tc = -1
  let to = -1
  let tlq = -1
  let tf = -1
  meas tran tc when v(clk)=$&halfsupply rise=1 from=$&tread
  meas tran tf when v(clk)=$&halfsupply fall=1 from=$&tread
  if $index - 2 * floor($index / 2) eq 0
    meas tran to when v(sln)=$&halfsupply fall=1 from=$&tread
    meas tran tlq when v(q)=$&halfsupply rise=1 from=$&tread
  else
    meas tran to when v(slp)=$&halfsupply fall=1 from=$&tread
    meas tran tlq when v(q)=$&halfsupply fall=1 from=$&tread
  end
  if tc lt 0
    let bad = 1
  end
  if to lt tc
    let bad = 1
  end
  if tlq lt to
    let bad = 1
  end
  if tf lt tc
    let bad = 1
  end
  if $index lt 5
    if to - tc gt tq
      let tq = to - tc
    end
    if tlq - to gt tl
      let tl = tlq - to
    end
  else
    if tf - tlq lt tm
      let tm = tf - tlq
    end
  end
end

* figures
let offset_untrimmed = thr16
let offset_trimmed = abs(thrtrim)
* The range is counted from the code 16 threshold, so that it describes the trim alone and not the sample's own offset.
let range = thr16 - thr0
if thr31 - thr16 lt range
  let range = thr31 - thr16
end
let step = (thr31 - thr0) / 31
let tqps = tq * 1e12
let tlps = tl * 1e12
let tmps = tm * 1e12
if bad gt 0
  echo slicer bench: a decision, impedance or timing measure failed, no figures printed
else
  echo slicer_input_cm_v = $&cmdata
  echo offset_untrimmed_mv = $&offset_untrimmed
  echo offset_trimmed_mv = $&offset_trimmed
  echo trim_code = $&code
  echo trim_range_mv = $&range
  echo trim_step_mv = $&step
  echo clk_to_q_ps = $&tqps
  echo latch_delay_ps = $&tlps
  echo decision_margin_ps = $&tmps
end
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
