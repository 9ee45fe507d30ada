* StrongARM slicer testbench

.include circuits/rx/slicer.sp
.include circuits/rx/srlatch.sp

* supplies
vdd vdd 0 {vdd}

* data input through the CTLE output resistance
* The 250 fF per side stands for the other five slicers and the wire on the CTLE outputs.
vcm cm 0 1.4
vdp sp cm pwl(0 0 10n 0)
vdn sn cm pwl(0 0 10n 0)
rsp sp inp 230
rsn sn inn 230
cwinp inp 0 250f
cwinn inn 0 250f

* reference pair through the DAC output resistance
vrp rp cm 0
vrn rn cm 0
rrp rp refp 1k
rrn rn refn 1k
cwrefp refp 0 50f
cwrefn refn 0 50f

* 1 GHz clock from a buffer, rising at 0.2 ns and 1.2 ns
vck ckd 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rck ckd clk 100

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

* slicer, SR latch and their loads
xdut inp inn refp refn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 slicer
xlatch outn outp q qb vdd 0 srlatch
cwoutp outp 0 3f
cwoutn outn 0 3f
cwq q 0 4f
cwqb qb 0 2f

.control
* Every vector is made here, before the first analysis, so that it lives in the const plot and stays visible after each tran.
let bad = 0
let supply = @vdd[dc]
let halfsupply = supply / 2
let code = 16
let vin = 0
let lo = 0
let hi = 0
let half = 0
let k = 0
let decision = 0
let weight = 16
let trial = 0
let target = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let thr16 = 0
let thrtrim = 0
let thr0 = 0
let thr31 = 0
let up = 0
let down = 0
let nup = 0
let ndown = 0
let tq = 0
let offset_untrimmed = 0
let offset_trimmed = 0
let range = 0
let step = 0
let tqps = 0

* threshold at the centre code
echo slicer bench: input search at code 16
let lo = -0.1
let hi = 0.1
let k = 0
while k lt 10
  let vin = (lo + hi) / 2
  let half = vin / 2
  alter @vdp[pwl] = [ 0 $&half 10n $&half ]
  let half = -vin / 2
  alter @vdn[pwl] = [ 0 $&half 10n $&half ]
  tran 10p 2.05n
  let decision = -1
  meas tran vo find v(q) at=2.0n
  let decision = vo
  destroy all
  if decision lt -0.5
    let bad = 1
  end
  if decision gt halfsupply
    let hi = vin
  else
    let lo = vin
  end
  let k = k + 1
end
let thr16 = 1000 * (lo + hi) / 2
echo slicer bench: code 16 threshold $&thr16 mV

* successive approximation of the trim with the input shorted
echo slicer bench: trim search
alter @vdp[pwl] = [ 0 0 10n 0 ]
alter @vdn[pwl] = [ 0 0 10n 0 ]
let code = 0
let weight = 16
while weight ge 1
  let trial = code + weight
  let b4 = floor(trial / 16)
  let b3 = floor(trial / 8) - 2 * floor(trial / 16)
  let b2 = floor(trial / 4) - 2 * floor(trial / 8)
  let b1 = floor(trial / 2) - 2 * floor(trial / 4)
  let b0 = trial - 2 * floor(trial / 2)
  alter vt4 dc = b4 * supply
  alter vt3 dc = b3 * supply
  alter vt2 dc = b2 * supply
  alter vt1 dc = b1 * supply
  alter vt0 dc = b0 * supply
  tran 10p 2.05n
  let decision = -1
  meas tran vo find v(q) at=2.0n
  let decision = vo
  destroy all
  if decision lt -0.5
    let bad = 1
  end
  if decision gt halfsupply
    let code = trial
  end
  let weight = weight / 2
end
echo slicer bench: trim code $&code

* threshold at the found code, code 0 and code 31
foreach index 1 2 3
  let target = $index
  if target = 1
    let trial = code
  end
  if target = 2
    let trial = 0
  end
  if target = 3
    let trial = 31
  end
  let b4 = floor(trial / 16)
  let b3 = floor(trial / 8) - 2 * floor(trial / 16)
  let b2 = floor(trial / 4) - 2 * floor(trial / 8)
  let b1 = floor(trial / 2) - 2 * floor(trial / 4)
  let b0 = trial - 2 * floor(trial / 2)
  alter vt4 dc = b4 * supply
  alter vt3 dc = b3 * supply
  alter vt2 dc = b2 * supply
  alter vt1 dc = b1 * supply
  alter vt0 dc = b0 * supply
  echo slicer bench: input search at code $&trial
  let lo = -0.1
  let hi = 0.1
  let k = 0
  while k lt 10
    let vin = (lo + hi) / 2
    let half = vin / 2
    alter @vdp[pwl] = [ 0 $&half 10n $&half ]
    let half = -vin / 2
    alter @vdn[pwl] = [ 0 $&half 10n $&half ]
    tran 10p 2.05n
    let decision = -1
    meas tran vo find v(q) at=2.0n
    let decision = vo
    destroy all
    if decision lt -0.5
      let bad = 1
    end
    if decision gt halfsupply
      let hi = vin
    else
      let lo = vin
    end
    let k = k + 1
  end
  if target = 1
    let thrtrim = 1000 * (lo + hi) / 2
  end
  if target = 2
    let thr0 = 1000 * (lo + hi) / 2
  end
  if target = 3
    let thr31 = 1000 * (lo + hi) / 2
  end
end

* clock to output at 35 mV overdrive, alternating sign, at the found code
echo slicer bench: clock to output
let b4 = floor(code / 16)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b0 = code - 2 * floor(code / 2)
alter vt4 dc = b4 * supply
alter vt3 dc = b3 * supply
alter vt2 dc = b2 * supply
alter vt1 dc = b1 * supply
alter vt0 dc = b0 * supply
let up = (thrtrim / 1000 + 0.035) / 2
let down = (thrtrim / 1000 - 0.035) / 2
let nup = -up
let ndown = -down
alter @vdp[pwl] = [ 0 $&up 0.65n $&up 0.7n $&down 1.65n $&down 1.7n $&up 2.65n $&up 2.7n $&down 10n $&down ]
alter @vdn[pwl] = [ 0 $&nup 0.65n $&nup 0.7n $&ndown 1.65n $&ndown 1.7n $&nup 2.65n $&nup 2.7n $&ndown 10n $&ndown ]
tran 2p 4.05n
let tq1 = -1
let tq2 = -1
let tq3 = -1
meas tran tq1 trig v(clk) val=$&halfsupply rise=2 targ v(outp) val=$&halfsupply fall=1
meas tran tq2 trig v(clk) val=$&halfsupply rise=3 targ v(outn) val=$&halfsupply fall=2
meas tran tq3 trig v(clk) val=$&halfsupply rise=4 targ v(outp) val=$&halfsupply fall=2
if tq1 lt 0
  let bad = 1
end
if tq2 lt 0
  let bad = 1
end
if tq3 lt 0
  let bad = 1
end
let tq = tq1
if tq2 gt tq
  let tq = tq2
end
if tq3 gt tq
  let tq = tq3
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
if bad gt 0
  echo slicer bench: a decision or timing measure failed, no figures printed
else
  echo offset_untrimmed_mv = $&offset_untrimmed
  echo offset_trimmed_mv = $&offset_trimmed
  echo trim_code = $&code
  echo trim_range_mv = $&range
  echo trim_step_mv = $&step
  echo clk_to_q_ps = $&tqps
end
.endc

.end
