* Transmitter testbench

* Supplies, split for the power figures
vser vser 0 {vdd}
vsst vsst 0 {vdd}
vclk vclk 0 {vdd}
vlog vlog 0 {vdd}
vmid vmid 0 {vdd/2}

* Clock, 1 GHz through 100 ohm
vck sck 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb sckb 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
rck sck ck 100
rckb sckb ckb 100

* Reset, released 0.25 ns after the ck edge at 0.5 ns
vrst srst 0 pwl(0 {vdd} 0.725n {vdd} 0.775n 0)
rrst srst rst 1k

* Data words
* Symbols in time order: 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 1 2 3 0 3 2 1 3 3 2 3 1 3 0 2
* The first 17 are a de Bruijn sequence holding all 16 level transitions. The last word
* mirrors the first, so every d input toggles. Words change 2 ns after each loading edge.
vdme3 sdme3 0 pwl(0 {vdd} 14.5n {vdd} 14.55n 0)
rdme3 sdme3 dme3 1k
vdme2 sdme2 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
rdme2 sdme2 dme2 1k
vdme1 sdme1 0 pwl(0 0 10.5n 0 10.55n {vdd})
rdme1 sdme1 dme1 1k
vdme0 sdme0 0 pwl(0 0 14.5n 0 14.55n {vdd})
rdme0 sdme0 dme0 1k
vdmo3 sdmo3 0 pwl(0 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd})
rdmo3 sdmo3 dmo3 1k
vdmo2 sdmo2 0 pwl(0 0 6.5n 0 6.55n {vdd})
rdmo2 sdmo2 dmo2 1k
vdmo1 sdmo1 0 pwl(0 0 6.5n 0 6.55n {vdd})
rdmo1 sdmo1 dmo1 1k
vdmo0 sdmo0 0 pwl(0 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd})
rdmo0 sdmo0 dmo0 1k
vdle3 sdle3 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
rdle3 sdle3 dle3 1k
vdle2 sdle2 0 pwl(0 0 14.5n 0 14.55n {vdd})
rdle2 sdle2 dle2 1k
vdle1 sdle1 0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
rdle1 sdle1 dle1 1k
vdle0 sdle0 0 pwl(0 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd})
rdle0 sdle0 dle0 1k
vdlo3 sdlo3 0 pwl(0 {vdd} 14.5n {vdd} 14.55n 0)
rdlo3 sdlo3 dlo3 1k
vdlo2 sdlo2 0 pwl(0 0 10.5n 0 10.55n {vdd})
rdlo2 sdlo2 dlo2 1k
vdlo1 sdlo1 0 pwl(0 0 6.5n 0 6.55n {vdd})
rdlo1 sdlo1 dlo1 1k
vdlo0 sdlo0 0 pwl(0 0 10.5n 0 10.55n {vdd})
rdlo0 sdlo0 dlo0 1k

* Transmitter
xdiv ck ckb rst ld clk250 clk125 vser 0 txdiv
xsme dme3 dme2 dme1 dme0 ld ck ckb qme vser 0 ser4
xsmo dmo3 dmo2 dmo1 dmo0 ld ck ckb qmo vser 0 ser4
xsle dle3 dle2 dle1 dle0 ld ck ckb qle vser 0 ser4
xslo dlo3 dlo2 dlo1 dlo0 ld ck ckb qlo vser 0 ser4
xmux1 qme qmo ck ckb b1 vser 0 mux2
xmux0 qle qlo ck ckb b0 vser 0 mux2
xsst b1 b0 b1b b0b txp txn vsst 0 sst

* Data line, pads at both ends, 50 ohm to mid-rail
xpadtp linep txp vsst 0 pad
xpadrp linep rxp vsst 0 pad
rtermp rxp vmid 50
xpadtn linen txn vsst 0 pad
xpadrn linen rxn vsst 0 pad
rtermn rxn vmid 50

* Forwarded clock and its line
xclk ck ckb ctxp ctxn vclk 0 clkdrv
xpadctp clinep ctxp vclk 0 pad
xpadcrp clinep crxp vclk 0 pad
rtermcp crxp vmid 50
xpadctn clinen ctxn vclk 0 pad
xpadcrn clinen crxn vclk 0 pad
rtermcn crxn vmid 50

* Logic inputs on the word clocks
xl250n l250 clk250 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl250p l250 clk250 vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl125n l125 clk125 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl125p l125 clk125 vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.include ../circuits/tx/txdiv.sp
.include ../circuits/tx/ser4.sp
.include ../circuits/tx/mux2.sp
.include ../circuits/tx/sst.sp
.include ../circuits/tx/clkdrv.sp
.include ../circuits/pad/pad.sp

.control
* Keep the 2 ps output grid for timing and let the step grow to 20 ps between edges.
* Against a 10 ps step this moves the timing figures by under 2 ps and halves the run time.
tran 2p 22.2n 0 20p
linearize v(b1) v(b0) v(rxp) v(rxn) v(crxp) v(crxn) v(vmid) v(ld) v(clk250) v(clk125) vser#branch vsst#branch vclk#branch

* Set up pattern and time base
* Symbol g starts on the ck edge at 5.5 ns + g * 0.5 ns, even symbols on rising edges.
compose sym values 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 1 2 3 0 3 2 1 3 3 2 3 1 3 0 2
let nsym = length(sym)
let b1s = floor(sym/2)
let b0s = sym - 2*b1s
let dt = time[1] - time[0]
let t0 = time[0]
let vh = mean(v(vmid))
let vd = 2*vh
let tfirst = 5.5e-9
let bad = 0

* Time mux outputs against ck edges
let uierr = vector(2)
let bit = 0
while bit lt 2
  if bit eq 0
    let x = v(b0)
    let bb = b0s
  else
    let x = v(b1)
    let bb = b1s
  end
  let sums = vector(4)*0
  let nums = vector(4)*0
  let g = 1
  while g lt nsym
    if bb[g] ne bb[g-1]
      let te = tfirst + 0.5e-9*g
      let i0 = floor((te + 20e-12 - t0)/dt)
      let i1 = floor((te + 400e-12 - t0)/dt)
      let w = x[i0,i1]
      let nw = length(w)
      let up = bb[g] gt bb[g-1]
      let below = w lt vh
      let nb = mean(below)*nw
      let changes = mean(abs(below[1,nw-1] - below[0,nw-2]))*(nw-1)
      if changes ne 1
        let bad = bad + 1
      end
      if up
        let i = i0 + nb - 1
      else
        let i = i0 + nw - nb - 1
      end
      let tc = time[i] + (vh - x[i])/(x[i+1] - x[i])*dt
      let group = 2*(g - 2*floor(g/2)) + (1 - up)
      let sums[group] = sums[group] + tc - te
      let nums[group] = nums[group] + 1
    end
    let g = g + 1
  end
  if vecmin(nums) lt 1
    echo "error: mux output of bit $&bit lacks an edge group"
    let bad = bad + 1
    let nums = nums + 1
  end
  let delay = sums/nums
  let uierr[bit] = (delay[2] - delay[0]) + (delay[3] - delay[1])
  let bit = bit + 1
end

* Time data and clock crossings on the line
let xd = v(rxp) - v(rxn)
let sumd = 0
let numd = 0
let g = 1
while g lt nsym
  if sym[g] + sym[g-1] eq 3
    let te = tfirst + 0.5e-9*g
    let i0 = floor((te + 150e-12 - t0)/dt)
    let i1 = floor((te + 650e-12 - t0)/dt)
    let w = xd[i0,i1]
    let nw = length(w)
    let up = sym[g] gt sym[g-1]
    let below = w lt 0
    let nb = mean(below)*nw
    let changes = mean(abs(below[1,nw-1] - below[0,nw-2]))*(nw-1)
    if changes ne 1
      let bad = bad + 1
    end
    if up
      let i = i0 + nb - 1
    else
      let i = i0 + nw - nb - 1
    end
    let tc = time[i] + (0 - xd[i])/(xd[i+1] - xd[i])*dt
    let sumd = sumd + tc - te
    let numd = numd + 1
  end
  let g = g + 1
end
let xc = v(crxp) - v(crxn)
let sumc = 0
let numc = 0
let k = 0
while k lt nsym
  let te = tfirst + 0.5e-9*k
  let i0 = floor((te + 150e-12 - t0)/dt)
  let i1 = floor((te + 650e-12 - t0)/dt)
  let w = xc[i0,i1]
  let nw = length(w)
  let up = 1 - (k - 2*floor(k/2))
  let below = w lt 0
  let nb = mean(below)*nw
  let changes = mean(abs(below[1,nw-1] - below[0,nw-2]))*(nw-1)
  if changes ne 1
    let bad = bad + 1
  end
  if up
    let i = i0 + nb - 1
  else
    let i = i0 + nw - nb - 1
  end
  let tc = time[i] + (0 - xc[i])/(xc[i+1] - xc[i])*dt
  let sumc = sumc + tc - te
  let numc = numc + 1
  let k = k + 1
end
let dline = sumd/numd
let skew = sumc/numc - dline

* Sample levels at symbol centres
let lsum = vector(4)*0
let lmin = vector(4)*0 + 10
let lmax = vector(4)*0 - 10
let lnum = vector(4)*0
let psum = vector(4)*0
let errors = 0
let g = 0
while g lt nsym
  let i = floor((tfirst + 0.5e-9*g + dline + 250e-12 - t0)/dt)
  let s = sym[g]
  let val = xd[i]
  let lsum[s] = lsum[s] + val
  let psum[s] = psum[s] + v(rxp)[i]
  let lnum[s] = lnum[s] + 1
  if val lt lmin[s]
    let lmin[s] = val
  end
  if val gt lmax[s]
    let lmax[s] = val
  end
  let decided = (val gt -vd/3) + (val gt 0) + (val gt vd/3)
  if decided ne s
    let errors = errors + 1
  end
  let g = g + 1
end
let lev = lsum/lnum
let vp = psum/lnum
let steps = vector(3)
let steps[0] = lev[1] - lev[0]
let steps[1] = lev[2] - lev[1]
let steps[2] = lev[3] - lev[2]
let rlm = 3*vecmin(steps)/(lev[3] - lev[0])
let spread = vecmax(lmax - lmin)
let zup = 50*(vd - vp[3])/(vp[3] - vh)
let zdown = 50*vp[0]/(vh - vp[0])

* Check divider timing
* Each window must hold exactly one crossing, otherwise the count of samples on one side is no edge time.
let xl = v(ld)
let xw = v(clk250)
let xh = v(clk125)
let edges = vector(5)
let wstart = vector(5)
let wstart[0] = 3.5e-9
let wstart[1] = 4.5e-9
let wstart[2] = 4.5e-9
let wstart[3] = 8.5e-9
let wstart[4] = 8.5e-9
let k = 0
while k lt 5
  let il0 = floor((wstart[k] - t0)/dt)
  let il1 = floor((wstart[k] + 0.9e-9 - t0)/dt)
  if k eq 0
    let w = xl[il0,il1]
  end
  if k eq 1
    let w = vd - xl[il0,il1]
  end
  if (k eq 2) or (k eq 3)
    let w = xw[il0,il1]
  end
  if k eq 4
    let w = xh[il0,il1]
    if w[0] gt vh
      let w = vd - w
    end
  end
  let nw = length(w)
  let below = w lt vh
  let changes = mean(abs(below[1,nw-1] - below[0,nw-2]))*(nw-1)
  if changes ne 1
    let bad = bad + 1
  end
  let edges[k] = time[il0 + mean(below)*nw] - wstart[k]
  let k = k + 1
end
let ldrise = edges[0]
let ldfall = edges[1]
let wdelay = edges[2]
let wdelay2 = edges[3]
let hdelay = edges[4]

* Check that clk125 toggles once a word
let toggles = 0
let k = 1
while k lt 4
  let ia = floor((6e-9 + 4e-9*(k - 1) - t0)/dt)
  let ib = floor((6e-9 + 4e-9*k - t0)/dt)
  let toggles = toggles + ((xh[ia] gt vh) ne (xh[ib] gt vh))
  let k = k + 1
end

* Sample clock amplitude at half-period centres
let csum = 0
let k = 0
while k lt nsym
  let i = floor((tfirst + 0.5e-9*k + dline + 250e-12 - t0)/dt)
  let csum = csum + abs(xc[i])
  let k = k + 1
end
let cswing = csum/nsym

* Average supply currents over the 32 symbols
let ia = floor((tfirst + dline - t0)/dt)
let ib = floor((tfirst + 16e-9 + dline - t0)/dt)
let iser = -mean(vser#branch[ia,ib])
let isst = -mean(vsst#branch[ia,ib])
let iclk = -mean(vclk#branch[ia,ib])

* Print figures
let l0 = 1e3*lev[0]
let l1 = 1e3*lev[1]
let l2 = 1e3*lev[2]
let l3 = 1e3*lev[3]
echo "level0_mv = $&l0"
echo "level1_mv = $&l1"
echo "level2_mv = $&l2"
echo "level3_mv = $&l3"
let out = 1e3*spread
echo "level_spread_mv = $&out"
echo "rlm = $&rlm"
echo "symbol_errors = $&errors"
echo "zout_up_ohm = $&zup"
echo "zout_down_ohm = $&zdown"
let ui1 = 1e12*uierr[1]
let ui0 = 1e12*uierr[0]
echo "ui_error_b1_ps = $&ui1"
echo "ui_error_b0_ps = $&ui0"
let out = 1e12*skew
echo "clock_skew_ps = $&out"
let out = 1e3*cswing
echo "clock_level_mv = $&out"
let out = 1e12*dline
echo "line_delay_ps = $&out"
let out = 1e12*ldrise
echo "ld_rise_ps = $&out"
let out = 1e12*ldfall
echo "ld_fall_ps = $&out"
let out = 1e12*wdelay
echo "clk250_delay_ps = $&out"
let out = 1e12*wdelay2
echo "clk250_delay2_ps = $&out"
echo "clk125_toggles = $&toggles"
let out = 1e12*hdelay
echo "clk125_delay_ps = $&out"
let out = 1e3*isst
echo "i_sst_ma = $&out"
let out = 1e3*iser
echo "i_ser_ma = $&out"
let out = 1e3*iclk
echo "i_clk_ma = $&out"
let out = 1e3*vd*isst
echo "p_sst_mw = $&out"
let out = 1e3*vd*iser
echo "p_ser_mw = $&out"
let out = 1e3*vd*iclk
echo "p_clk_mw = $&out"
let out = 1e3*vd*(isst + iser + iclk)
echo "p_tx_mw = $&out"
echo "crossing_failures = $&bad"
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
