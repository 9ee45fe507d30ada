* Receive decision path testbench

.include circuits/rx/slicer.sp
.include circuits/rx/srlatch.sp
.include circuits/rx/decode.sp
.include circuits/rx/demux4.sp
.include circuits/rx/rxdiv.sp

* Device bypass stays off, because the deck holds regenerating latches.
.options bypass=0

* supplies
vdd vdd 0 {vdd}

* clocks from the buffers, clk rising at 0.2 ns + k ns
vck ckd 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
vckb ckbd 0 pulse({vdd} 0 0.2n 30p 30p 470p 1n)
rck ckd clk 100
rckb ckbd clkb 100

* demux clocks, on their own route
* The hold check runs once as drawn and once with 20 ps of extra route on the demux clocks.
.param demux_delay=0
vckm ckmd 0 pulse(0 {vdd} {0.2n + demux_delay} 30p 30p 470p 1n)
vckbm ckbmd 0 pulse({vdd} 0 {0.2n + demux_delay} 30p 30p 470p 1n)
rckm ckmd clkm 100
rckbm ckbmd clkbm 100

* asynchronous reset, released between clock edges
vrst rstd 0 pwl(0 {vdd} 3.45n {vdd} 3.5n 0)
rrst rstd rst 1k

* slicer input through the CTLE output resistance
* 88 symbols of levels -150, -50, 50 and 150 mV, one every 500 ps centred on the sampling edges, 50 ps transitions.
* The level sequence is Python's random.seed(7) followed by 88 calls of randrange(4).
vcm cm 0 1.4
vdp sp cm pwl(
+ 0.000n 0.025 0.425n 0.025 0.475n -0.025 0.925n -0.025 0.975n 0.075 1.425n 0.075 1.475n -0.075 1.925n -0.075
+ 1.975n -0.075 2.425n -0.075 2.475n -0.075 2.925n -0.075 2.975n 0.025 3.425n 0.025 3.475n -0.075 3.925n -0.075
+ 3.975n -0.025 4.425n -0.025 4.475n -0.075 4.925n -0.075 4.975n -0.075 5.425n -0.075 5.475n 0.075 5.925n 0.075
+ 5.975n 0.075 6.425n 0.075 6.475n -0.075 6.925n -0.075 6.975n -0.025 7.425n -0.025 7.475n -0.075 7.925n -0.075
+ 7.975n 0.075 8.425n 0.075 8.475n -0.075 8.925n -0.075 8.975n -0.075 9.425n -0.075 9.475n -0.025 9.925n -0.025
+ 9.975n -0.075 10.425n -0.075 10.475n 0.075 10.925n 0.075 10.975n -0.075 11.425n -0.075 11.475n -0.025 11.925n -0.025
+ 11.975n -0.075 12.425n -0.075 12.475n -0.025 12.925n -0.025 12.975n 0.025 13.425n 0.025 13.475n 0.075 13.925n 0.075
+ 13.975n -0.025 14.425n -0.025 14.475n -0.075 14.925n -0.075 14.975n 0.025 15.425n 0.025 15.475n -0.025 15.925n -0.025
+ 15.975n -0.075 16.425n -0.075 16.475n -0.025 16.925n -0.025 16.975n 0.025 17.425n 0.025 17.475n -0.075 17.925n -0.075
+ 17.975n -0.075 18.425n -0.075 18.475n -0.075 18.925n -0.075 18.975n -0.025 19.425n -0.025 19.475n 0.075 19.925n 0.075
+ 19.975n 0.075 20.425n 0.075 20.475n 0.025 20.925n 0.025 20.975n 0.075 21.425n 0.075 21.475n 0.075 21.925n 0.075
+ 21.975n 0.025 22.425n 0.025 22.475n 0.025 22.925n 0.025 22.975n -0.025 23.425n -0.025 23.475n -0.025 23.925n -0.025
+ 23.975n -0.025 24.425n -0.025 24.475n -0.075 24.925n -0.075 24.975n 0.025 25.425n 0.025 25.475n 0.075 25.925n 0.075
+ 25.975n 0.025 26.425n 0.025 26.475n 0.075 26.925n 0.075 26.975n 0.025 27.425n 0.025 27.475n -0.075 27.925n -0.075
+ 27.975n -0.075 28.425n -0.075 28.475n 0.075 28.925n 0.075 28.975n -0.025 29.425n -0.025 29.475n 0.025 29.925n 0.025
+ 29.975n -0.025 30.425n -0.025 30.475n 0.075 30.925n 0.075 30.975n 0.075 31.425n 0.075 31.475n -0.075 31.925n -0.075
+ 31.975n -0.075 32.425n -0.075 32.475n 0.025 32.925n 0.025 32.975n 0.025 33.425n 0.025 33.475n 0.025 33.925n 0.025
+ 33.975n 0.075 34.425n 0.075 34.475n 0.075 34.925n 0.075 34.975n -0.075 35.425n -0.075 35.475n -0.075 35.925n -0.075
+ 35.975n 0.025 36.425n 0.025 36.475n 0.075 36.925n 0.075 36.975n -0.075 37.425n -0.075 37.475n -0.075 37.925n -0.075
+ 37.975n 0.025 38.425n 0.025 38.475n 0.075 38.925n 0.075 38.975n 0.025 39.425n 0.025 39.475n 0.075 39.925n 0.075
+ 39.975n 0.025 40.425n 0.025 40.475n -0.075 40.925n -0.075 40.975n 0.075 41.425n 0.075 41.475n 0.025 41.925n 0.025
+ 41.975n -0.025 42.425n -0.025 42.475n -0.075 42.925n -0.075 42.975n 0.075 43.425n 0.075 43.475n -0.075 45.200n -0.075
+ )
vdn sn cm pwl(
+ 0.000n -0.025 0.425n -0.025 0.475n 0.025 0.925n 0.025 0.975n -0.075 1.425n -0.075 1.475n 0.075 1.925n 0.075
+ 1.975n 0.075 2.425n 0.075 2.475n 0.075 2.925n 0.075 2.975n -0.025 3.425n -0.025 3.475n 0.075 3.925n 0.075
+ 3.975n 0.025 4.425n 0.025 4.475n 0.075 4.925n 0.075 4.975n 0.075 5.425n 0.075 5.475n -0.075 5.925n -0.075
+ 5.975n -0.075 6.425n -0.075 6.475n 0.075 6.925n 0.075 6.975n 0.025 7.425n 0.025 7.475n 0.075 7.925n 0.075
+ 7.975n -0.075 8.425n -0.075 8.475n 0.075 8.925n 0.075 8.975n 0.075 9.425n 0.075 9.475n 0.025 9.925n 0.025
+ 9.975n 0.075 10.425n 0.075 10.475n -0.075 10.925n -0.075 10.975n 0.075 11.425n 0.075 11.475n 0.025 11.925n 0.025
+ 11.975n 0.075 12.425n 0.075 12.475n 0.025 12.925n 0.025 12.975n -0.025 13.425n -0.025 13.475n -0.075 13.925n -0.075
+ 13.975n 0.025 14.425n 0.025 14.475n 0.075 14.925n 0.075 14.975n -0.025 15.425n -0.025 15.475n 0.025 15.925n 0.025
+ 15.975n 0.075 16.425n 0.075 16.475n 0.025 16.925n 0.025 16.975n -0.025 17.425n -0.025 17.475n 0.075 17.925n 0.075
+ 17.975n 0.075 18.425n 0.075 18.475n 0.075 18.925n 0.075 18.975n 0.025 19.425n 0.025 19.475n -0.075 19.925n -0.075
+ 19.975n -0.075 20.425n -0.075 20.475n -0.025 20.925n -0.025 20.975n -0.075 21.425n -0.075 21.475n -0.075 21.925n -0.075
+ 21.975n -0.025 22.425n -0.025 22.475n -0.025 22.925n -0.025 22.975n 0.025 23.425n 0.025 23.475n 0.025 23.925n 0.025
+ 23.975n 0.025 24.425n 0.025 24.475n 0.075 24.925n 0.075 24.975n -0.025 25.425n -0.025 25.475n -0.075 25.925n -0.075
+ 25.975n -0.025 26.425n -0.025 26.475n -0.075 26.925n -0.075 26.975n -0.025 27.425n -0.025 27.475n 0.075 27.925n 0.075
+ 27.975n 0.075 28.425n 0.075 28.475n -0.075 28.925n -0.075 28.975n 0.025 29.425n 0.025 29.475n -0.025 29.925n -0.025
+ 29.975n 0.025 30.425n 0.025 30.475n -0.075 30.925n -0.075 30.975n -0.075 31.425n -0.075 31.475n 0.075 31.925n 0.075
+ 31.975n 0.075 32.425n 0.075 32.475n -0.025 32.925n -0.025 32.975n -0.025 33.425n -0.025 33.475n -0.025 33.925n -0.025
+ 33.975n -0.075 34.425n -0.075 34.475n -0.075 34.925n -0.075 34.975n 0.075 35.425n 0.075 35.475n 0.075 35.925n 0.075
+ 35.975n -0.025 36.425n -0.025 36.475n -0.075 36.925n -0.075 36.975n 0.075 37.425n 0.075 37.475n 0.075 37.925n 0.075
+ 37.975n -0.025 38.425n -0.025 38.475n -0.075 38.925n -0.075 38.975n -0.025 39.425n -0.025 39.475n -0.075 39.925n -0.075
+ 39.975n -0.025 40.425n -0.025 40.475n 0.075 40.925n 0.075 40.975n -0.075 41.425n -0.075 41.475n -0.025 41.925n -0.025
+ 41.975n 0.025 42.425n 0.025 42.475n 0.075 42.925n 0.075 42.975n -0.075 43.425n -0.075 43.475n 0.075 45.200n 0.075
+ )
rsp sp inp 230
rsn sn inn 230
cwinp inp 0 250f
cwinn inn 0 250f

* thresholds from the DAC, VT = 100 mV
vtpd vtpd 0 1.45
vtnd vtnd 0 1.35
rtp vtpd vtp 1k
rtn vtnd vtn 1k
rzp cm vzp 1k
rzn cm vzn 1k
cwvtp vtp 0 50f
cwvtn vtn 0 50f
cwvzp vzp 0 50f
cwvzn vzn 0 50f

* trim at code 16 and normal mode
vhi hi 0 {vdd}
vlo lo 0 0

* phase A slicers and latches
xsa2 inp inn vtp vtn clk hi lo lo lo lo oa2p oa2n vdd 0 slicer
xsa1 inp inn vzp vzn clk hi lo lo lo lo oa1p oa1n vdd 0 slicer
xsa0 inp inn vtn vtp clk hi lo lo lo lo oa0p oa0n vdd 0 slicer
xla2 oa2n oa2p ta2 ta2b vdd 0 srlatch
xla1 oa1n oa1p ta1 ta1b vdd 0 srlatch
xla0 oa0n oa0p ta0 ta0b vdd 0 srlatch

* phase B slicers and latches
xsb2 inp inn vtp vtn clkb hi lo lo lo lo ob2p ob2n vdd 0 slicer
xsb1 inp inn vzp vzn clkb hi lo lo lo lo ob1p ob1n vdd 0 slicer
xsb0 inp inn vtn vtp clkb hi lo lo lo lo ob0p ob0n vdd 0 slicer
xlb2 ob2n ob2p tb2 tb2b vdd 0 srlatch
xlb1 ob1n ob1p tb1 tb1b vdd 0 srlatch
xlb0 ob0n ob0p tb0 tb0b vdd 0 srlatch

* slicer to latch wires
cwoa2p oa2p 0 3f
cwoa2n oa2n 0 3f
cwoa1p oa1p 0 3f
cwoa1n oa1n 0 3f
cwoa0p oa0p 0 3f
cwoa0n oa0n 0 3f
cwob2p ob2p 0 3f
cwob2n ob2n 0 3f
cwob1p ob1p 0 3f
cwob1n ob1n 0 3f
cwob0p ob0p 0 3f
cwob0n ob0n 0 3f

* decode
xda ta2 ta1 ta0 lo ab1 ab0 vdd 0 decode
xdb tb2 tb1 tb0 lo bb1 bb0 vdd 0 decode

* divider and demultiplexers
xdiv clk clkb rst ck2 ck4 ck2a ck4a clk250 vdd 0 rxdiv
xma1 ab1 clkm ck2a ck4a qa13 qa12 qa11 qa10 vdd 0 demux4
xma0 ab0 clkm ck2a ck4a qa03 qa02 qa01 qa00 vdd 0 demux4
xmb1 bb1 clkbm ck2 ck4 qb13 qb12 qb11 qb10 vdd 0 demux4
xmb0 bb0 clkbm ck2 ck4 qb03 qb02 qb01 qb00 vdd 0 demux4

* receive logic inputs and their wires
cwclk250 clk250 0 20f
cwqa13 qa13 0 5f
cwqa12 qa12 0 5f
cwqa11 qa11 0 5f
cwqa10 qa10 0 5f
cwqa03 qa03 0 5f
cwqa02 qa02 0 5f
cwqa01 qa01 0 5f
cwqa00 qa00 0 5f
cwqb13 qb13 0 5f
cwqb12 qb12 0 5f
cwqb11 qb11 0 5f
cwqb10 qb10 0 5f
cwqb03 qb03 0 5f
cwqb02 qb02 0 5f
cwqb01 qb01 0 5f
cwqb00 qb00 0 5f

.control
* Every vector is made here, before the first analysis, so that it lives in the const plot.
let bad = 0
let done = 0
let words = 0
let checked = 0
let errors = 0
let unstable = 0
let edge = 0
let last = 0
let tedge = 0
let sample = 0
let k = 0
let j = 0
let tsym = 0
let vp = 0
let vn = 0
let diff = 0
let expect = 0
let got = 0
let early = 0
let mid = 0
let late = 0
let bit1 = 0
let bit0 = 0
let hold = 0
let setup = 0
let retime = 0
let tchange = 0
let tfirst = 0
let tsample = 0
let n = 0

foreach delay 0 20e-12
  set suffix = ""
  if $delay > 0
    set suffix = "_late"
  end
  echo rx digital bench: demux clock delay $delay s, transient to 31 ns
  alterparam demux_delay = $delay
  reset
  let bad = 0
  let done = 0
  let words = 0
  let checked = 0
  let errors = 0
  let unstable = 0
  let last = 0
  tran 20p 31n

* walk the clk250 rising edges
  let edge = 1
  while edge le 10
    if done eq 0
      meas tran tcross when v(clk250)=0.9 rise=$&edge
      let tedge = tcross
      if tedge le last
        let done = 1
      end
    end
    if done eq 0
      let last = tedge
      if tedge gt 10e-9
        if tedge lt 27.4e-9
          echo rx digital bench: word at clk250 edge $&edge
          let words = words + 1

* Each output must hold one value from 1.5 ns to 3.5 ns after the edge.
          foreach node qa13 qa12 qa11 qa10 qa03 qa02 qa01 qa00 qb13 qb12 qb11 qb10 qb03 qb02 qb01 qb00
            let sample = tedge + 1.5e-9
            meas tran early find v($node) at=$&sample
            let sample = tedge + 2.5e-9
            meas tran mid find v($node) at=$&sample
            let sample = tedge + 3.5e-9
            meas tran late find v($node) at=$&sample
            if (early gt 0.9) ne (mid gt 0.9)
              let unstable = unstable + 1
            end
            if (late gt 0.9) ne (mid gt 0.9)
              let unstable = unstable + 1
            end
            if abs(mid - 0.9) lt 0.6
              let unstable = unstable + 1
            end
          end

* The word holds the eight symbols sampled from 3.5 ns to 0 ns before the clk edge that precedes clk250.
          let j = 0
          while j lt 8
            let k = floor(j / 2)
            let tsym = floor((tedge - 0.2e-9) / 1e-9) * 1e-9 + 0.2e-9 - 3.5e-9 + j * 0.5e-9 + 20e-12
            meas tran vp find v(inp) at=$&tsym
            meas tran vn find v(inn) at=$&tsym
            let diff = vp - vn
            let expect = (diff gt 0.1) + (diff gt 0) + (diff gt -0.1)
            let sample = tedge + 2.5e-9
            if j - 2 * k eq 0
              meas tran bit1 find v(qb1$&k) at=$&sample
              meas tran bit0 find v(qb0$&k) at=$&sample
            else
              meas tran bit1 find v(qa1$&k) at=$&sample
              meas tran bit0 find v(qa0$&k) at=$&sample
            end
            let got = 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
            let checked = checked + 1
            if got ne expect
              let errors = errors + 1
              echo rx digital bench: symbol $&j of the word at $&tedge expected $&expect got $&got
            end
            let j = j + 1
          end
        end
      end
    end
    let edge = edge + 1
  end

* hold and setup of the demux flip-flops that sample the divider state
* Every change of the state between 5 ns and 28 ns is set against the rising edge of the demux's local clock
* before it (hold) and after it (setup). The clock is periodic, so those edges follow from the first one.
  let hold = 1
  let setup = 1
  foreach pair 1 2 3 4
    set sampler = xma1.ckp
    set state = ck2a
    if $pair = 2
      set state = ck4a
    end
    if $pair = 3
      set sampler = xmb1.ckp
      set state = ck2
    end
    if $pair = 4
      set sampler = xmb1.ckp
      set state = ck4
    end
    let tfirst = -1
    meas tran tfirst when v($sampler)=0.9 rise=2
    if tfirst lt 0
      let bad = 1
    end
    let n = 1
    let tchange = 0
    while tchange lt 28e-9
      let tchange = 1
      meas tran tchange when v($state)=0.9 cross=$&n
      if tchange gt 5e-9
        if tchange lt 28e-9
          let tsample = tfirst + floor((tchange - tfirst) / 1e-9) * 1e-9
          if tchange - tsample lt hold
            let hold = tchange - tsample
          end
          if tsample + 1e-9 - tchange lt setup
            let setup = tsample + 1e-9 - tchange
          end
        end
      end
      let n = n + 1
      if n gt 40
        let tchange = 1
      end
    end
  end

* hold of the retiming latches at their inputs, which they hold from clk's rise
  let retime = 1
  let tfirst = -1
  meas tran tfirst when v(clk)=0.9 rise=2
  foreach state xdiv.a2d2 xdiv.a4d2
    let n = 1
    let tchange = 0
    while tchange lt 28e-9
      let tchange = 1
      meas tran tchange when v($state)=0.9 cross=$&n
      if tchange gt 5e-9
        if tchange lt 28e-9
          let tsample = tfirst + floor((tchange - tfirst) / 1e-9) * 1e-9
          if tchange - tsample lt retime
            let retime = tchange - tsample
          end
        end
      end
      let n = n + 1
      if n gt 40
        let tchange = 1
      end
    end
  end
  let hold = hold * 1e12
  let setup = setup * 1e12
  let retime = retime * 1e12

  if words lt 3
    echo rx digital bench: fewer than three words found, no figures printed
  else
    if bad gt 0
      echo rx digital bench: a clock edge was not found, no figures printed
    else
      echo words_checked$suffix = $&words
      echo symbols_checked$suffix = $&checked
      echo symbol_errors$suffix = $&errors
      echo outputs_unstable_in_window$suffix = $&unstable
      echo demux_hold_margin_ps$suffix = $&hold
      echo demux_setup_margin_ps$suffix = $&setup
      echo retime_hold_margin_ps$suffix = $&retime
    end
  end
end
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
