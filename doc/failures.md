# Design failures

Each entry is a failure met while the lane was built, with its cause and its fix. Entries marked open are not
fixed in this release and stand on the pending list where they touch a row. Every run named here was a schematic
simulation in ngspice (no layout), except the entries under Logic and Model, which name their own runs.

## Transmitter

Figures in this section come from benches/tx.sp, benches/tx_sst_z.sp and benches/tx_ser4_margin.sp at the corner named, in the development runs of those decks.

**Even/odd UI error in the half-rate mux (fixed).** The first mux2 selected with clocked tri-state inverters. The
nodes between the stacked data and clock devices floated and shared charge from earlier symbols, so the even/odd
UI error was -7.7 ps at tt and -12.8 ps at ss_hot against 10 ps. The select is now two pass gates driven by the
latch outputs, which gives at most 2.1 ps at every corner (benches/tx.sp).

**Serialiser setup margin at the slow corners (fixed).** Minimum pass gates in the load select left 150 ps of setup
margin at ss_cold. Doubling them and the ld inverter gives 178 ps (benches/tx_ser4_margin.sp).

**clk250 late at the slow corners (fixed).** The falling-edge flip-flop put clk250 680 ps after the loading edge at
ss_cold. The output now takes the slave's inner node, with larger slave and master devices (596 ps).

**Clock driver over its power budget (fixed).** A clkdrv with both SST segments drew 24.1 mW at tt against 18 mW,
because a clock always pulls one side up into the load. It now uses the MSB slice only (75 Ω a side, 18.0 mW),
so the forwarded clock swings to about 0.8 of the outer data level.

**SST impedance over the corners (open).** The per-side impedance spans 40.97 to 59.90 Ω at the locked corners
against 50 Ω ±15 % (benches/tx_sst_z.sp). The locked corners pair high-resistance poly with slow transistors and
heat, so every element of the output stage rises from ff_cold to ss_hot. One res_high_po_5p73 of 0.55 µm reads
88.97 Ω at ff_cold and 120.44 Ω at ss_hot, a ratio of 1.354 where ±15 % allows 1.353, and the nfet's on-resistance
moves by a factor of 2.7. Three attempts with a fixed code missed (tx_sst_z through signoff sim at the four corners
and the eight crossings, schematic, on 9c46959, none kept). First, a pull-up of the same pfet and 0.42 µm
n-diffusion strips held 43.66 to 56.04 Ω everywhere, because the strips narrow in the fast corner and the pfet's
on-resistance hardly moves with temperature, but behind a doubled nfet short res_high_po pieces still spanned
42.14 to 58.30 Ω. Second and third, res_xhigh_po pull-downs met the band in a one-unit deck only because ngspice
drops the temperature coefficient that the model card gives its body (about -2.5e-3/K, which puts the unit at
36.65 to 64.93 Ω), and the body's model folds back a few volts across the element, so the driver bench found
false operating points at most corners. Note also that `m=` on res_high_po_5p73 is ignored by ngspice, so
parallel resistors must be separate instances. A fix needs switched parallel legs set by an impedance code, which
the driver's ports do not have yet.

**SST power (open).** The output stage and pre-drivers draw 26.9 mW at tt against 20 mW. The serialisers, muxes
and divider take 0.9 mW, so the two budget lines together (30 mW) still hold.

**Transmitter bench run time (fixed).** benches/tx.sp took 17 CPU-minutes with a 2 ps print step, which also capped
the internal step. A 10 ps maximum step with the 2 ps grid kept for `linearize` brings it to 2 CPU-minutes.

## Pad

Figures in this section come from development runs of the lane bench (benches/lane.py).

**Kit diodes stall the lane transient (fixed).** Every lane deck with the transistor pads stopped in the first
nanosecond with "Timestep too small" at the pw2nd diode. The kit's diode subcircuits default to a sub-nanohm
internal series resistance, which leaves the lane's matrix ill-conditioned. The pad now passes `rs_int=0` to both
diodes, as the kit's own ESD wrappers do. Their capacitance is unchanged.

## Receive front end

Figures in this section come from benches/ctle.sp and from operating-point and power-up decks of the bias and DAC kept outside the repository, in their development runs.

**Bias core did not start (fixed).** The drain of the core device hung on a dangling net, so the core sat at 12 µA.
Tied to the PMOS diode's gate, the core now starts from zero at all four corners.

**Input pair output conductance halved the degeneration (fixed).** At L = 0.15 µm the lvt pair's gds (0.98 mS
against a gm of 13.7 mS) cut the boost to 6.7 dB at tt. The pair moved to W = 80 µm, L = 0.25 µm (gm/ID 12.3).

**Degeneration pole read high by a whole-response fit (fixed).** One fit of one zero and two poles read 2.21 GHz at
tt but moved 10 % with the fit band. Fitting the output impedance for the output pole, and the response divided
by it for the zero and the degeneration pole, read 1.83 GHz at tt and 1.35 GHz at ss_hot, below the 1.5 GHz
limit. R_S was raised to 1.08 kΩ and the load to 500 Ω, and the bank was cut by a quarter (1.71 GHz at ss_hot).

**DC sweep stalled on the precharged slicers (fixed).** With six slicers as load each DC point took about 100
Newton iterations. Bleed resistors on the capacitor bank's free plates and separate operating points for the four
pad levels bring the ctle bench to about 10 CPU seconds.

**Divider flatness against the pair's input capacitance (fixed, with a cost).** The pair's gate capacitance is
bootstrapped below the zero, so no one capacitor value flattens the divider at every corner. 800 fF and 480 fF
give 0.28 to 0.49 dB to 3 GHz, at about 400 fF of extra load a side on the receive pad.

**DAC not monotonic with small ladder switches (fixed).** With W = 2/1 µm switches, code 31 to 32 stepped down by
1.6 mV. Switches of W = 8/4 µm give a smallest step of 3.3 mV.

**vcm_ref pulled off its replica by the DAC string (fixed).** The replica drives vcm_ref through a unity-gain
amplifier now, and vcm_ref follows the CTLE output common mode within 20 mV at every corner.

**CTLE output common mode low and spread (fixed).** The old bias held gm times the load, so the output common mode
moved from 1.07 V (ss_hot) to 1.49 V (ff_cold). The tail current now comes from a loop that holds an eighth-scale
copy of the load, pair and tail at three quarters of vdd, and the output sits at 1.28 to 1.42 V at the four
corners and 1.28 to 1.42 V at the crossings (ctle bench).

**Top-code boost at slow transistors with low-resistance poly (fixed).** At ss, 125 °C and 1.71 V with res and cap
low the top code gave 4.46 dB. The resized pair (60/0.18 µm in four fingers) and R_S of 1.19 kΩ give 6.22 dB there,
with the degeneration pole at 2.29 GHz (ctle bench at that crossing). The margin is thin, and the degeneration pole
at ss_hot (1.549 GHz) keeps only 3 % over its limit.

**CTLE DC gain under its budget (open, not a row).** The DC gain is 0.656 to 0.712 against the planned 0.7 to 1.0,
so the outer level at the slicer input is 180 to 190 mV, not 200 to 300 mV. DC gain times peak boost is set by
gm/ID and the load drop, which the 1.25 to 1.50 V window fixes. Four attempts each lifted the gain only by breaking
another row's margin: a 120 µm pair with a smaller load (output pole 1.82 GHz at ss_hot), a 160 µm pair (1.74 GHz
at tt), a longer R_S with the full bank (degeneration pole 1.500 GHz at ss_hot), and a 72 µm pair with a longer R_S
(gain 0.69 to 0.74, output pole 2.10 GHz at ss_cold).

**CTLE bench lighter than the lane (fixed).** The bench carried 20 fF less route on each output and no evaluating
slicers. The route estimate now lives in one file, circuits/route.sp, which the lane, the ctle bench and the pulse
bench all instantiate, and the ctle bench holds three slicers evaluating. Clocked slicers settle at their balance
point in an operating point, so a 1 kΩ resistor from each output to the rail it decides pins their state.

**DAC span short and its pair off the data's common mode (fixed).** Full scale was 343 mV at ss_cold, and the ±VT
pair's common mode moved by up to 49 mV, because the two half spans were set by vdd - vcm_ref and by vcm_ref. One
current now runs down matched 1.02 kΩ resistors, with a sink loop that holds their midpoint on vcm_ref. Full scale
is 413 to 462 mV at the four corners, and the common-mode error at most 2.3 mV (dac bench).

**DAC common mode at ss_cold after the top bit (fixed).** The pair's common mode moved 6 mV once the top bit
switched, because the ladder switches and the loop amplifier ran short of drive at ss_cold. Wider ladder switches
and a longer, wider amplifier keep it within 2.3 mV.

**vcm_ref low at sf (fixed).** The vcm_ref buffer's input pair was starved at sf, and vcm_ref ran 4 to 7 mV under
the CTLE's output common mode. It now follows within 0.5 mV at every corner and crossing.

## CTLE layout

Figures in this section come from Magic's full DRC run on the GDS of `layout/ctle.py` while it was drawn, from
`signoff run signoff/ctle.toml` (KLayout DRC, LVS and extraction) and from `signoff sim signoff/ctle.toml ctle`
on the extracted netlist, all on the way to commit cc36a81.

**Contacts off the 5 nm grid (fixed).** Contact rows centred on a device snapped each corner on its own, so some
contacts came out 0.165 or 0.175 um wide (licon.1, licon.2, mcon.2). The script now snaps a row's origin and
steps by the pitch.

**Gate contacts too close to p diffusion (fixed).** The gate bar's contacts sat 0.23 um above the pfets'
diffusion against 0.235 um (licon.9 with psdm.5a). The bar moved up by 10 nm on every device.

**MIM plates too close to the next capacitor (fixed).** With 1.5 um between the bank's capm edges, each bottom
plate's 0.2 um margin came 1.3 um from the next capm against 1.34 um (capm.11), and the divider balance
capacitors' top-plate vias sat 0.65 um from their own capm. The bank rows are 1.8 um apart, and those vias moved
1.45 um above the capm.

**Two via2 merged into one (fixed).** The degeneration resistor's riser and the pair's source riser on the same
net overlapped, which KLayout reads as one via2 longer than 0.2 um (via2.1a_b; Magic passed it). The riser moved
to the pair's drain column, where no source riser runs.

**Extraction pulled the degeneration pole under 1.5 GHz (fixed).** On the first extraction the source nodes
carried 77 fF each against the 10 fF estimated in the schematic: 33 fF of met4-to-bank-plate coupling, 16 fF to
ground, and 16 fF to the opposite drain where the pair's source and drain met2 ran side by side over the whole
finger. The degeneration pole fell from 1.56 to 1.447 GHz at ss_hot (limit 1.5), and the output pole from 2.33 to
2.05 GHz. The source and drain met2 now leave the pair at opposite ends (the source-drain coupling fell to
10 fF), and bank bit 2 was cut from 202 to 175 fF (13.2 um plates) to make room for the plate coupling. On the
extraction the pole is then 1.554 GHz at ss_hot and the output pole 2.115 GHz, and the top-code boost is
9.67 dB.

**A schematic fault no longer reached the simulation (fixed).** The circuit fault that gave the degeneration
resistor the wide body patched `circuits/rx/ctle.sp`, but with the drawn CTLE every bench simulates the
extraction, so the boost stayed at 9.7 dB under the fault (a faults-only signoff run on the working tree just before cc36a81). The
same slip is now planted in the drawing (`ctle_degen_body`, 5.16 dB at ss_hot), and the second circuit fault
moved to the clock trim, which is still simulated from its schematic (`clock_trim_msb_units`, span 211 ps at
ss_cold).

## Decision path

Figures in this section come from benches/slicer.sp (20 mismatch samples a corner where a worst sample is named) and benches/rx_digital.sp, in their development runs.

**Current-steering trim far too coarse (fixed).** One minimum steering device moved the threshold by 29 mV. The
trim is now capacitive: identical unit varactors on the integration nodes, switched between vss and vdd.

**Varactor trim off-centre and not monotonic (fixed).** Varactors of different widths fell into different model
bins. Every bit is now built from identical W = 0.42 µm units, and code 16 sits within 0.2 mV of zero.

**Slicer hysteresis (fixed).** Incomplete precharge of the integration nodes, and a NAND latch whose top device
took the slicer output, gave several mV of hysteresis. Wider precharge and equalising devices, and the slicer on
the bottom devices of the NAND stacks, removed it.

**Phase B demultiplexer missed its load (fixed).** The load enable, combined from ck2 and ck4 before sampling,
changed on the clkb edge, and phase B read 12 of 32 symbols wrong. rxdiv now clocks its flip-flops from clk and
clkb directly, and each demux4 samples ck2 and ck4 on its own clock before combining them.

**Grouped varactors drew the mismatch of one unit (fixed).** The kit scales an instance's mismatch by its `mult`
parameter, not by `m`. Every grouped instance now carries `mult` equal to `m`, and the worst trimmed offset over
20 samples fell to 4.6 mV.

**Slicer slow at the lane's common mode (fixed).** Run at the CTLE's real output common mode and impedances, the
old slicer took 289 ps from clock to output at 35 mV at ss_hot, against 250 ps. A tail of 4 µm gave 229 ps, and a
5 µm tail with 3 µm latch devices gives 191 to 196 ps (slicer bench, 20 samples). The offset sigma rose to about
18.5 mV, and at ss_cold the worst sample (48.5 mV) lies just inside the 50.4 mV trim range.

**SR latch too slow for a late decision (fixed).** The minimum-size NAND latch took about 125 ps from input to q at
ss_hot. The latch now drives q and qb directly from both slicer outputs through high-trip inverters with weak
keepers, 55.8 to 59.3 ps at ss_hot against 60 ps (slicer bench).

**Demux A sampled the divider state on its launching edge (fixed).** With demux A clocked from raw ck2 and ck4 the
setup margin was 14.8 ps at ff_cold. A latch in the receive divider, open while clk is low, retimes ck2 and ck4 for
phase A. Without two inverters ahead of it the latch held by only 90 to 92 ps at ff_cold, and with them the
demux hold margin is at least 427 ps with 20 ps of extra clock route (benches/rx_digital.sp at four corners).

**Trim step coarser than planned (open).** The step is 3.2 to 4.6 mV against about 2.6 mV, because the range must
hold 40 mV at ss_cold. Untrimmed sigma is 15.5 mV rather than about 10 mV, set by the four 0.6 µm² input devices.

**Decision-path bench voided at the crossings (fixed).** Run through signoff at the crossed corners, the
decision-path bench gave no figure at any of them, because its walk over the word clock's edges ends on a failed
`tcross` measure, as written, and signoff voids a run with a failed measure that the bench does not list. The
crossings' configuration lists it under `may_fail`, and the bench is met at all eight crossings (make crossings,
a89034b).

**Slicer bench's searches end on few values (open).** Over 200 mismatch samples at tt the slicer bench gave 46
distinct offsets before trim and 6 after trim, 45 samples at 6.152 mV, and 185 of 200 searches changed direction
at most twice in 10 bisection decisions (make slicer-mc, schematic, 26ec5f5). Once a decision flips it tends to
stay, which looks like a memory of a few mV in the bench. Kickback onto the reference pair, which settles through
20 kΩ and 1 pF over a 48 ns run, is a likely cause, not tested yet. Each offset is therefore uncertain by about
the bisection interval where its search stopped turning. A sample also takes 28 to 37 CPU seconds, twice the
15 s assumed in the plan's CI budget.

## Clock path

Figures in this section come from benches/clock.sp, benches/dll_lock.sp and block decks of the clock buffers kept outside the repository, in their development runs, unless an entry names its run.

**Converter too slow (fixed).** A cross-coupled pair fought the slow first-stage edge (211 ps from CML to ck). It
was removed, the first stage widened and the CML tail raised to 800 µA.

**Phase-frequency detector with a static error (fixed).** A 180 ps reset pulse and mismatched pump mirrors left
117 ps of static error at tt. The DLL now uses a bang-bang detector, first a flip-flop (50 ps off, from its
master's setup) and then a symmetric NAND arbiter with a decision latch.

**Loop stuck after start-up (fixed).** A self-biased up current gave nothing near the nfet threshold, so a loop
started at 0 V stayed at 0.34 V. The up source now has a fixed gate, and the pump is off during reset.

**False lock after reset (fixed).** The arbiter toggled twice a cycle far from lock and met the lock sequence at
once. The decision latch now takes a decision only while both inputs are high.

**Untracked clock delay over budget (open).** The clock receiver and converter take 119 to 227 ps against 120 ps,
because the forwarded clock arrives as a 0.49 V sine and the stages slew through their linear range. This spread
moves the mid-code phase to +0.22 UI at ss_cold and -0.13 UI at ff_cold against 0.1 UI (benches/clock.sp).
Raising the CML loads from 1.1 to 1.5 kΩ took ss_cold from 240 to 227 ps. More gain ahead of the converter, or a
tail bias that does not fall when cold, is the fix still to try.

**Deskew loop and duty-cycle corrector not kept (open).** A deskew loop (starved line, attenuator, replica
receiver and converter, arbiter and pump), a falling-edge duty corrector and a quarter-period stage were built to
hold the mid code on the eye centre. The loop's fixed part, with the trim at code 8 in the replica, was over one
period at ss_cold (trim 452 ps, buffers 218 ps, attenuator 47 ps, replica receiver 250 to 370 ps), so it had no
lock point. With the trim out of the replica it locked at tt, but the trim's falling edge spanned only 141 ps, the
plain buffers took 165 to 210 ps against 120 ps, the clock reached the buffers 55 to 66 % high, so a falling-edge
corrector could not reach 50 %, and at tt the code-15 edge did not complete within half a period. At its best
(a doubled quarter-period stage) the path gave 0.035 UI at ss_cold but 0.461 UI at ss_hot, a trim span of 100 to
209 ps and no figures at ff_cold (clock bench). It lost the trim span that the previous path met, so the lane keeps
the DLL-biased trim and buffers, and these blocks are not in this release.

**DLL start-up after a short reset and bias ripple (open).** A reset of 40 ns or less leaves the discharged loop
capacitor at 0.39 to 0.60 V at ss_cold, where the replica makes no edges and the decision latch, which has no
reset, keeps its power-up state, so the loop does not lock within 5 µs. A reset of 80 ns locks there, and at the
stated minimum of 160 ns every corner locks within 668 ns in both power-up states of the latch (`make
dll-startup` on 498433f, schematic, with the seven-stage trim). Once locked, the bias ripples 4.0 to 5.6 mV peak to peak at every corner
against 2 mV, so the pump current still needs cutting.

**Delay trim short of its span at the slow corners (fixed).** The trim had four starved stages with binary MOS
load units (8, 4, 2 and 1 a stage), sized for 250 ps at ss_cold. At ss_hot a heavily loaded starved stage gains
much less delay than its load adds, and the stage after it gives part of that back as its input edge slows, so the
four stages gave 200 ps at their own output, and the clock buffers' two tracked stages of 23 always-on units took
more of the span away. The code walk of benches/clock.sp hid this. It read code 0 on the edge that crossed the pad
3.6 ns into the run, while the converter's coupling capacitors were still settling (at tt the path's delay rose
from 1003 to 1117 ps over the first 8 ns), and read each later code two edges after its change, so it gave 273 to
321 ps. The deck now holds code 0 until 18.59 ns and each later code for 10 ns, averages six edges that enter the
path from the third period after a change and leave it before the next one, and follows each edge through the
trim's third stage, so that a trim longer than a period is read whole. Its codes 0 and 15 then lie within 3 ps of
runs that hold the code for 30 ns (5 ps at ss_cold, where the DLL's dither has a period of about 12 ns), and it
read 241.2, 194.3, 218.1 and 286.0 ps at tt, ss_hot, ss_cold and ff_cold on the four-stage trim.

Larger load units (about 203 ps at ss_hot), p-type load units (197 ps) and a 4 um inverter nfet with larger units
(185 ps) did not reach 250 ps at ss_hot. Transmission-gate switches, and a switch twice as wide with larger units,
gave the DLL's replica no lock point at ss_hot, because the eight units that it holds on at code 8 then slowed it
past its fastest. Six trim stages ahead of the buffers' tracked stages gave 214 to 238 ps. Six stages with plain
buffers and three always-on units a stage, to keep the mid code near the eye centre at tt, gave 284.8 ps at ss_hot,
but at ff_hot_low (ff, 125 °C, 1.71 V) a stage of 18 units did not complete its swing within half a period, the
trim's output swung between 0.65 and 1.73 V, and clk stopped at code 15 (make crossings on b35596a). The trim now
has seven stages with the binary units alone, each unit 0.5 by 0.6 um, and the DLL's replica holds the same units,
so the mid code is seven replica stages. The odd count inverts the clock, and an inverter with a P/N of 3 ahead of
the clock buffers' split inverts it back and sets clk's duty. The buffers keep no starved stage. The deck reads
370.8, 296.2, 326.6, 426.1 and 338.6 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot_low (benches/clock.py outside
signoff on b7f9572, with the CTLE's schematic), and the lane bench at the four corners on b7f9572 trains 8 lanes
and is error-free over 254 bits at each (signoff sim, CTLE extracted). Over the crossings only fs_hot misses,
at 230.7 ps (make crossings on b7f9572). The mid code now sits later at the slow corners and earlier at ff_cold
than with the old buffers (0.206 against 0.168 UI at ss_hot, 0.166 against 0.115 UI at ff_cold, clock.py as
above), since the trim at code 8 is now seven replica stages at every corner, while the old buffers' heavily
loaded stages were relatively shorter at the slow corners. Clock alignment by the slicers remains the fix for
the mid code.

**Duty cycle and clk/clkb skew (open).** With the seven-stage trim and plain clock buffers, clk's duty at the
slicer pins is 50.8, 50.7, 49.2 and 50.3 % at tt, ss_hot, ss_cold and ff_cold, and clkb rises 4.1, 5.3, -3.7 and
11.3 ps after clk falls (benches/clock.py outside signoff on b7f9572, schematic), against 49 to 51 % and 5 ps. Over
the crossings clk's duty spans 49.4 to 54.1 % and the skew -3.3 to 11.1 ps (make crossings on b7f9572). The
unequal edges of the starved stages remain, and the input inverter's threshold sets the duty for tt alone.

**Clock, CTLE, DAC and DLL decks ran with device bypass on (fixed).** The clock bench, the DLL's lock bench, the
ctle bench, the DAC bench and the decision-path bench hold regenerating latches but did not turn ngspice's device
bypass off, as every deck with a latch must. They now set `bypass=0`, and the clock, ctle and DAC figures of the
README were taken again with it.

**Clock alignment by the slicers, not yet released (open).** The tapped DLL, the tap select, the plain clock
buffers, the clock bench that walks every tap, fine and delay code, the model's per-phase sampling instants and
clock alignment in the logic were built on the development branch `clock-alignment`, which was never merged into
main and is not kept on this machine, so its circuits, benches and logic must be built again on main from these
notes. The figures below are development runs of that branch, not of any commit on main. Read at boost code 0, where the logic aligns, and with the delay trim in a cell of its own with
pfet gate loads, the clock bench puts the mid code 0.0185, 0.0186, 0.0382 and 0.0241 UI from the eye centre at tt,
ss_hot, ss_cold and ff_cold, worse of clk and clkb, with the delay trim spanning 360.6, 295.3, 327.8 and 391.2 ps
(schematic with the extracted CTLE; tt and ss_cold by `signoff sim` on 84268ea, ss_hot and ff_cold in the CI run of
14a4af5). In that CI run the transistor lane at ss_hot, at the codes that the logic found, is error-free over 254
bits with an eye of 114.2 mV and 0.766 UI, 407.0 ps of latency and 13.22 pJ/bit, and samples 179 and 178 ps from
the nearer edge of each phase's open span against the model's 164.5 and 160.2 ps. The branch was kept off main
because that CI run ran out of memory with eight benches at once and lost the tt clock bench, and a rerun on as
many cores as the memory holds needs about 140 minutes on this machine. Also open there: the taps spread by up to
29.3 ps over mismatch against 10 ps, the clock bench costs 1319 to 2819 CPU seconds a corner, and the tap select
moves 4.05 to 5.05 ns after its select, longer than a word. A lane run at ff_hot_low read 117 bit errors of 254
because the bench's word alignment searched no negative delay, and its saved waves read 0 errors once the record
was padded (2bdef78).

**Tapped DLL start-up and bias (open).** From a discharged capacitor the tapped DLL locks in 258 to 354 ns at the
four corners and 317 ns at ff, 125 °C and 1.71 V, with a static lock error of 1.0 to 9.5 ps, and its shortest
delay is 442 ps at ff_cold, below the clock's high time (`make dll-startup` on eded7a5, branch
`clock-alignment`, schematic). On the way, the pump's down sources gated from the diode reference took about
400 ns to charge their gates, so nothing lengthened the line after reset (now gated from vbn); whole clock pulses
of 51.4 % duty let the arbiter read early below the high time, so ff_cold locked at its shortest delay with
460 ps of error (equal short pulse generators now feed the arbiter); and the odd taps' transmission-gate polarity
stage put them 35 ps late at tt (now two inverters against an equal dummy). The bias ripples 3.44 mV on vbp and
2.69 mV on vbn at ss_cold against 2 mV, met at the other corners, after three recorded attempts (5.4 pF of
decoupling, a lightly decoupled branch for the line apart from the trims' branch, 11 pF); what remains at
ss_cold is the loop's dither, not kickback. The longest delay, 1988 ps at ss_hot and 1510 ps at ss_cold from a
characterisation deck outside the repository, exceeds T plus the high time, because the floor current that
bounds it falls from ff to ss. Over 20 mismatch samples at tt the worst tap spacing error is 29.3 ps and the gap
from tap 7 to tap 0 spans 105 to 164 ps against 10 ps (`make dll-mc` on 28a8bf1); longer and wider starved devices
are the fix, not tried yet.

**DLL preset from a table of supplies (fixed).** The clock bench and the lane's lock run started the loop
capacitor from a voltage picked by the supply (and, in the clock bench, by a sense diode), which is the lock point
of one locked corner at best. At ff, 125 °C and 1.71 V the table gave the slow corners' 1.055 or 1.121 V against a
lock point of 0.920 V, and the clock bench read the mid-code phase as 0.410 UI and the trim span as 239.9 ps
(make crossings on 30c2a63). Every bench script now bisects the lock point once at its own corner
(`benches/dll_preset.py`): 10 halvings of 0.3 to 0.9 vdd on 5 ns open-loop runs of the replica line with the loop
voltage forced, where a line that does not switch reads as late, then a 60 ns closed-loop run from that voltage
that must set the lock flag and hold the loop voltage's mean within 1 mV over its last 20 ns. The loop dithers
4.3 to 5.1 mV peak to peak about its lock there, so the peak-to-peak swing cannot be held to 1 mV and the mean's
drift is checked instead. The preset takes 40 to 55 CPU seconds a corner, and it moves the clock bench's figures
at the locked corners by at most 0.8 ps of trim span and 0.004 UI of mid-code phase from the CI run of 5498b46
(signoff sim of the clock bench on 0ffd14a and a410ba8, schematic with the CTLE extracted):

| Corner | Bisected (V) | Settled (V) | Trim span (ps) | Mid-code phase (UI) |
|---|---|---|---|---|
| tt | 1.0093 | 1.0092 | 308.3 | 0.028 |
| ss_hot | 1.0547 | 1.0545 | 281.2 | 0.149 |
| ss_cold | 1.1211 | 1.1209 | 274.2 | 0.291 |
| ff_cold | 0.9412 | 0.9416 | 321.4 | 0.113 |
| ff_hot_low | 0.9201 | 0.9204 | 205.7 | 0.131 |

At ff_hot_low, where the table's voltage was wrong by 0.14 V or more, the mid-code phase moved from 0.410 to
0.131 UI and the trim span from 239.9 to 205.7 ps, and code 12's delay now reads 15.7 ps longer than code 15's.
Over the eight crossings the bisected and settled voltages agree within 0.9 mV. The figures moved most at the
hot crossings, where the table was wrong by 0.06 to 0.2 V, and by about 0.01 UI at 1.8 V: the mid-code phase now misses 0.1 UI at 4 crossings instead of 6
(worst 0.248 UI at ss_cold_rclow) and the trim span misses 250 ps at the same 5, worst 163.5 ps at fs_hot where
it was 196.9 ps (signoff sim of the clock bench on 0a28798 against make crossings on 30c2a63). The lane bench at
ff_hot_low now runs through with 0 bit errors of 254, an
eye of 88.7 mV and 0.814 UI, and the model within 7.6 %, at 799.6 CPU seconds and 2087 MB, and misses only the
clock rows above (signoff sim of the lane bench on 4a95ec8, schematic with the CTLE extracted).

## Lane

Figures in this section come from the lane bench (benches/lane.py), in development runs and in the CI run named in the README.

**Lane CPU time (open).** An early lane run without the kit's ngspice start-up settings (`ngbehavior=hsa`) spent
150 s expanding the kit's MOSFET subcircuits before the first time point; with the start-up file that the
sign-off tool writes, expansion takes about 10 s. The lane bench also runs the block benches, the model and
training, and sends the three worst-case patterns after the PRBS. With the logic under Verilator and the shorter
offset ramp it took 940, 899 and 1793 CPU seconds at tt, ss_hot and ff_cold (signoff sim of the lane bench on
a15e800, three corners at once, beside other runs) and 575, 532, 565 and 1342 at tt, ss_hot, ss_cold and ff_cold in
the CI run of e14dc21 (649, 587, 650 and 1257 in that of 370d9fe), against 10 CPU-minutes. The transistor lane's transient alone took 512 to 635
CPU seconds at tt and the slow corners and 1451 at ff_cold. At ss_cold it needs 6293 time points and 4.2 Newton
iterations a point, at ff_cold 7700 points and 10.2 iterations a point, and 80 % of the time is device
evaluation. Three changes to the transient were tried on copies of the lane decks of those runs (ss_cold from 7c1f2cb,
ff_cold from a15e800, schematic) and none was kept:
abstol raised from 1e-9 to 1e-6 A left the iterations unchanged at ss_cold (26664 against 26741); a 40 ps
maximum step in place of 20 ps cut the time points to 4243 and the iterations by 19 %, but moved the opening at
the clock from 90 to 47 mV and the model agreement from 7.2 to 18.9 % at ss_cold, so the 20 ps cap holds the
accuracy; gmin raised to 1e-10 S and vntol raised to 1 mV left ff_cold at 9.5 and 9.1 iterations a point over its
first 20 ns (9.2 as it stands). What makes ff_cold converge slowly was not found. With the DLL's loop voltage
bisected at the corner in place of the old 100 ns lock run, the lane bench took 854.6 CPU seconds at tt with a
peak of 2086 MB, of which the preset took 48.6, while other runs held the machine at a load average of 6 to 7 of
its 8 cores (signoff sim of the lane bench at tt on b7ef761, schematic with the CTLE extracted). That is within
the 1,100 CPU seconds a corner budgeted under CI's load, and the other corners were not run.

**Bench budgets in CI (open at ff_cold).** In the CI run of 707e11d (clean clone, eight benches sharing the 8
cores, flow bench not yet in the configuration) the lane bench took 905.6, 845.3, 884.3 and 1714.6 CPU seconds at
tt, ss_hot, ss_cold and ff_cold with a peak of 2086 MB each, against 1,100 CPU seconds and 2,500 MB a corner, so
ff_cold misses its budget through the rejected time points below. The model bench took 405.3 CPU seconds at tt,
the clock bench 96.8 at ss_cold (300 budgeted for the clock deck), the logic bench 657 (900 budgeted) and the
reset bench 5.0. The 80 slicer mismatch runs took 13.3 to 20.2 CPU seconds each, and two of them (tt sample 11 and
ss_hot sample 20, 20.2 s each) are over the 20 s budgeted. No bench held more than 2086 MB. CI took 2268 s of wall
time and 8307 CPU seconds.

**Bench CPU time read from ngspice's rusage (fixed before use).** ngspice 45 reports its "Total elapsed time" and
"Total analysis time" as wall-clock times: an RC probe deck on a core shared with another process took 121 CPU
seconds and reported 243 s for both. The deck benches therefore take their CPU time and peak resident size from
the simulator's `/proc` entries, through `benches/ngspice_usage.py` called by ngspice's `shell` command. The
script finds the simulator among its own ancestors, because ngspice substitutes a `$` variable on that line (the
shell's `$PPID` reads empty) and takes `>` as a redirection of its own output.

**Rejected time points at ff_cold (open).** The ff_cold lane spends twice the Newton iterations of tt on its
rejected time points, not on slow convergence at every point. Stepped one point at a time from 10 to 12 ns, an
accepted point took 3 to 8 iterations, while each rejected point cost about 105 more, so ngspice apparently gives
a transient point up to 100 iterations before it cuts the step by eight (`itl4=30` changed nothing). Rerun alone on
dab6fd6 (signoff sim of the lane bench at ff_cold, schematic with the CTLE extracted, every lane figure as in the
CI run of 5498b46), the transient took 7664 points, 77828 iterations, 394 rejected points and 1289 s of analysis,
so the rejections hold about half of the iterations. They fall in pairs about 100 ps apart after each edge of clk
and clkb, where that phase's latches, decode and demultiplexers switch while the forwarded-clock driver's
pre-driver switches on the transmit side.

Copies of that deck over its first 8 ns (26 rejected points, 5486 iterations) narrowed the cause without finding
it. At 27 °C with the same ff models and 1.89 V no point was rejected (4.4 iterations a point), and at -40 °C with
1.8 V 16 were, so the cold is what brings the failures. Added capacitance on the nodes that switch in the failing
steps left the count within noise (24 to 28): 3 fF on each slicer output and 4 fF on each latch output in the lane,
10 fF on every node of the SR latch, 5 fF on the slicer's outputs, integration nodes and tail, 5 fF on every node
of the decode, 1 fF on every stack node of the flip-flops and starved inverters, a demultiplexer clock buffer of
twice the width, 5 fF on the DLL's arbiter and decision latch, 3 fF on every node of the receive divider and 5 fF
in the clock converter. All of them at once gave 20. Pad diodes held at 27 °C, standard-threshold devices in place
of the low-threshold ones of the slicers, CTLE, clock receiver and bias (27 each), and constant transmit data (23)
did not help either, while 5 fF on every node of the clock and data drivers (35) and removing their cross-coupled
phase-alignment inverters (32 and 36) made it worse. The loop capacitor preset to 0.80 V, which moves the receive
clock's edges against the transmit side's, gave 16, and 16 again with all the capacitance above. The DLL's arbiter
was balanced in only two of those eight cycles, and a metastability filter after it left the count at 26. The count
appears to follow where the receive clock's edges fall against the transmit clock's rather than any one node.
ngspice records no cause for these failures ("cause unrecorded" when a step at its floor fails), so the device that
stops converging is not known, and no circuit was changed. The decision path alone, driven by the lane's recorded
waveforms, had no rejected point, but the breakpoints of its PWL sources force short steps, so that run proves
nothing. Block decks driven without breakpoints, at -40 °C, are the next step.

**Rejected time points at ff_cold, second attempt (found, change withdrawn).** A rejected point is a Newton failure, not a truncation
error. ngspice raises any transient iteration limit below 100 to 100, which is why each rejected point costs about
105 iterations and `itl4=30` changed nothing. Its iteration loop also skips the node test, the only test that names
a node, in every iteration in which a device has flagged its own non-convergence, so "cause unrecorded" means that
a device's own check kept failing. Both points come from reading the iteration loop in a public copy of ngspice's
source, so the failing device had to be found by bisection.

Copies of the same 8 ns lane deck (ff_cold, schematic with the CTLE extracted, the deck's options and 20 ps step
unchanged) rejected 28 points when rerun unchanged. A block was removed by replacing its subcircuit with 1 MΩ from
every pin to vss, which serves as a diagnostic only.

| Lane copy | Rejected points | Iterations |
|-----------|-----------------|------------|
| Unchanged, every node saved | 28 | 5733 |
| abstol 1e-6 A in place of 1e-9 A | 28 | 5716 |
| 1 MΩ to vss on the 16 switched-off load-unit nodes of the trim and the DLL | 28 | 5733 |
| Demultiplexers and receive divider removed | 27 | 5524 |
| Transmit divider, serialisers and muxes removed, with the receive 125 MHz divider (the same cell) | 27 | 5363 |
| DLL replaced by its locked bias (vbp 0.708 V, vbn 0.906 V) | 30 | 5921 |
| Slicers, SR latches and decode removed | 14 | 4078 |
| SR latches and decode removed | 14 | 4114 |
| Decode removed | 35 | 6392 |
| SR latch keepers removed | 35 | 6353 |

The failures do not come from a leakage-defined node. The abstol row puts the failing current above 1 µA, and the
switched-off load units, the only unswitched floating nodes, stay within 35 mV of vss. Without the SR latches the
first point of each pair, 115 to 130 ps after a receive clock edge, was gone. That is the step in which a latch
flips (phase A's upper latch at 6219 ps takes qb from 1.20 V to 0 V in about 16 ps).

A block deck then reproduced the failure in about 30 CPU seconds. It holds phase A's three slicers, SR latches and
decode at ff and 1.89 V with the lane's options and 20 ps step, clocked by a 1 GHz sine through two inverters and fed
by sine inputs, so that no breakpoint shortens the step. It ran for 40 ns.

| Block deck | Rejected points | Iterations |
|------------|-----------------|------------|
| -40 °C | 54 | 13794 |
| 27 °C | 0 | 7449 |
| Slicers alone, -40 °C | 0 | 6951 |
| Decode removed, -40 °C (also in every row below) | 58 | 13657 |
| Latch pull-ups xpq and xpqb at 2.5 µm in place of 5 µm | 65 | 14371 |
| Latch pull-downs xnq and xnqb without drain and source geometry | 54 | 13262 |
| Latch pull-downs at 4.6 µm | 58 | 13595 |
| Latch pull-downs at 4.0 µm | 43 | 11915 |
| Latch pull-downs at 3.5 µm | 0 | 7612 |
| Latch pull-downs at 2.8 µm | 0 | 7567 |
| Latch pull-downs at 2.25 µm | 0 | 7417 |

The device is the SR latch's pull-down pair, xnq and xnqb at 4.5 µm. Their model bin is not the cause, because 3.5
and 4.5 µm share one bin, and neither is their junction geometry. Why the larger width makes the device's own check
fail at -40 °C only was not found. The pull-downs are now 3.5 µm, and the 8 ns lane copy with them rejected 14 points in 4238 iterations in place of 28
in 5733. In the slicer bench at ss_hot (20 mismatch
samples) input to q is 54.1 to 58.0 ps against 60 ps, and clock to output 190.3 to 196.1 ps. The whole lane bench
then ran error-free (signoff sim of the lane bench at ff_cold and at tt on c90614d with this change, one job each,
schematic with the CTLE extracted). Every row was met except at ff_cold the energy stretch goal (16.38 pJ/bit
against 15) and the mid-code phase (0.1135 UI against 0.1), which were missed in the CI run of 707e11d too. At ff_cold the transient rejected 201
points in place of 394 and took 56701 iterations and 802 s of analysis in place of 77828 and 1289 s (the run on
dab6fd6 above). The bench still took 1212 CPU seconds, over the 1,100 budgeted, and the remaining rejected points
were not examined.

| Figure | tt | ff_cold |
|--------|----|---------|
| Bit errors | 0 | 0 |
| Eye height (mV) | 106.75 | 94.11 |
| Eye width (UI) | 0.820 | 0.824 |
| Opening at the clock (mV) | 97.64 | 88.7 |
| Latency (ps) | 403.4 | 303.9 |
| Energy (pJ/bit) | 13.65 | 16.38 |
| Model agreement (%) | 1.71 | 0.86 |
| Rejected time points | 0 | 201 |
| Bench CPU seconds | 799.8 | 1212 |

The change was withdrawn before release. In the clean-clone CI run of 4791761 the ff_cold lane with the narrower
pull-downs was error-free in 1390.2 CPU seconds with eight benches sharing the cores (1714.6 in the run of 707e11d),
but the lane bench at ss_hot stopped in its aperture bench, whose slicer decisions over the input steps turned
three times from 1 to 0 instead of once, so it gave no lane figure at ss_hot. The lane bench at ss_hot and ss_cold
had not been run with the change. The pull-downs are back at 4.5 µm. The next attempt must make the aperture
bench's reading of the sampling instant hold where a decision near the instant dithers, and run the lane at all
four corners before the pull-downs are narrowed again.

**Eye width read short at the window's edge (fixed).** The eye measurement folded one UI of phases and joined its
two ends as a circle, although the samples at each end belong to different symbols, so an open span that crossed
the window's edge was cut or mislabelled. The fold now reaches half a UI past each edge of the window, each sample
labelled by the symbol it decides, and the width is the longest open run along the eye's own threshold.

**Clock duty cycle at ss_hot (open).** The clock buffers turn the trim's 50 % duty into 41 % on clk with the lane's
load, so clk is high for only about 410 ps, and clkb misses clk's falling edge by up to 12.5 ps. With device
bypass on, the phase A latches fell back at ss_hot (6 errors). With bypass off the lane is error-free there, so
the margin is thin rather than gone. A third starved stage ahead of a balanced split brought the duty to 48.7 %
at ss_hot and the skew within 7.3 ps at every corner in a block deck, but it added 7 to 30 ps of delay and moved
the mid-code phase at ss_cold from 0.22 to 0.28 UI, so it was not kept.

**Threshold references settle slowly at ff_cold (fixed).** The lane's operating point at ff_cold held the DAC at
VT = 1 mV and vcm_ref at 0.925 V, and they took about 40 ns to settle, so the first 36 PRBS symbols saw wrong
thresholds (8 to 9 errors). The bias and the DAC were not the cause: alone, and in the lane with device bypass
off, they land at VT = 126 mV and vcm_ref = 1.489 V. At ff_cold the lane needs ngspice's gmin stepping for its
operating point, and with device bypass on, that step reported a state that was no DC solution (a code inverter
with its input at 0 V gave 0.86 V). The lane now runs with bypass off, at about 45 % more CPU time.

**Sampling edge taken at the wrong side of a flat eye (fixed).** The lane matched each symbol to the clock edge
nearest the eye's best-height phase. In a flat eye that phase can sit at one end of the open span, and at ff_cold,
where clkb is 34 ps off half a period, a symbol then had no edge within half a UI and the latency was not
measured. Each symbol's edge is now taken nearest the middle of the eyes' open spans.

**Phase A errors at ss_cold at the trained delay code (fixed).** At the codes that training found on the model
(boost 1, VT 19, delay 6) the lane made 3 bit errors of 254 at ss_cold. In each, phase A's zero or upper slicer
decided 0 on a symbol that stood more than 45 mV above its threshold at the clk edge, after a lower symbol. The
same deck at delay 5 is error-free and at delay 7 makes 13 errors, although the opening at the clock grows
from 92 to 97 mV (lane runs on 97e8597). The StrongARM integrates its input for a while after the clock edge, so
its effective sampling point lies later than the edge. The model took the sampling phase at the clock edge, so
training centred the delay late. A new bench, `benches/slicer_aperture.sp`, steps the slicer's input across zero
4 ps later each cycle and reads where its decision turns: the slicer samples 49.6 ps after the clock's
half-supply crossing at its pin at tt, 60.2 ps at ss_cold at the CTLE's common mode there (the aperture bench
inside signoff sim of the lane bench, schematic, on a15e800 at tt and 7c1f2cb at ss_cold). The model adds that delay to the sampling instant. Training at ss_cold then chose delay 4, and
the lane there made no error in 254 bits (signoff sim of the lane bench at ss_cold, commit 7c1f2cb).

**Model trained on a failed clock measure (fixed).** At tt and 1.89 V the clock bench
finds no crossing for one delay code, and ngspice keeps a failed measure's old value in the lines that use it, so
the bench printed a trim span of -2929 ps and phases of +1.96 and -3.90 UI. Signoff voided that run, but the
model's own block run read the numbers, and training at 1.89 V chose its codes on them (make sweep on 44c08b5,
signoff sim of the model and lane benches at tt, 1.89 V, schematic with the CTLE extracted). The model now refuses
any block run in which a measure failed. The clock bench's failure itself came from the DLL preset that it took
from a table (0.942 V against a lock point of 0.996 V). With the preset bisected at the corner, the clock bench at
tt and 1.89 V measures every code: trim span 322.8 ps, mid-code phase 0.058 UI (signoff sim of the clock bench
with --at vdd=1.89 on c845aca, schematic with the CTLE extracted).

**Skin-dominated trace (open, a sweep result).** On a 12 mm trace with 1 Ω of DC resistance whose loss is carried
by √f branches to -6 dB at 1 GHz, one CTLE cannot remove the long post-cursor tail. The transistor lane stays
error-free over its 254 bits, but the opening where the slicers sample falls to 12.0 mV, the eye width to
0.484 UI, and the model disagrees with the transistors by 34.8 % against 20 %. The model also scales the pulse by
1.11 to reach the DC level, which suggests that its pulse window misses part of the tail (make sweep, lane at tt,
schematic with the CTLE extracted, doc/sweep.md). The project's trace is fine-line and DC-dominated, so this is
recorded rather than designed for.

**Sampling phase at -40 °C (open, a sweep result).** At tt and -40 °C the transistor lane's phase A samples 0.22 UI
after the eye's best phase, where the nominal lane samples 0.19 UI before it, while the clock deck that the model
reads puts the mid code within 0.009 UI of the eye centre there. The opening at the clock falls to 50.6 mV and the
model's agreement to 19.2 %, and the lane stays error-free over 254 bits (make sweep on b7f9572, lane at tt,
-40 °C). With the four-stage trim the outer eyes narrowed to 0.516 UI there and the agreement fell to 12.3 %. What
moves the lane's phase apart from the deck's at -40 °C was not found. Clock alignment by the slicers, which measures
the phase on the lane's own data, removes this dependence.

## Logic

Figures in this section come from the logic's own Icarus benches (`make rtl-test`) and from the logic bench
(benches/logic.py) on the written typical-corner model case, in their development runs.

**Zero slicers could not be calibrated (fixed).** One `cal` pin both tied the CTLE's gates to ref and switched the
decode to (t2, t0), so the zero slicers' t1 never showed while the input was zero. Centring them on the PRBS eye
instead left 13 of 16 zero slicers more than 1.5 trim steps off (worst 15.4 mV), and a zero slicer 83 mV off went
unflagged. The decode now has its own select pin, `sel`, and the zero slicers are trimmed with cal set and sel
clear by the majority of b1. Every zero slicer now ends within one step, and the one 83 mV off is flagged.

**Receive FIFO lead (fixed).** With reads starting after two words were seen, the lead was 6 to 7 words of 8, which
left one word before an overwrite at one clock phase (FIFO unit bench). Reads now start on the first word seen,
which gives 5 to 6.

**FIFO reset before the last trim change (fixed).** The FIFO could be reset before the delay code had walked to
its final value. It now waits 24 clock cycles after the walk ends.

**Late transmitter left a narrower eye (fixed).** Boost codes scored while the far transmitter still sent zeros
were never searched again, so every lane kept boost 5 with a 9-code VT window, against boost 1 and 13 codes when
the transmitter starts on time (case transmitter_late). The eye search now starts only once a whole point sees
both zero slicers' PRBS streams error-free, stepping the boost code while it waits, under its own time-out
(TIMEOUT_STREAM). The case now trains every lane at boost 1 with a window of 12 to 13 codes.

**Delay centred late where the eye reaches past code 0 (open, a stretch row).** At ss_cold the clock's code 0
samples 0.06 UI after the model's eye centre, so the eye is still open at the first delay code. The delay
bisection then takes code 0 as the early edge and centres between it and the late edge, and lane 0 runs at code
4, 0.25 UI after the centre, where the model's timing margin at 1e-12 is 0.159 UI against 0.331 UI at code 0
(model on the CI run's ss_cold parameters, dbb7c3a). The transistor lane is error-free at code 4. Centring on the
late edge less a stated half-width, where the early edge is out of reach, would recover the margin.

**Register writes right after reset are lost.** A write while the internal reset synchroniser still holds is
dropped. The logic bench waits 200 ns after reset before its first write.

**Clock alignment in the logic (fixed on the branch clock-alignment, not released).** Three faults were met while
the logic's clock alignment was built against the model. A stream seen late in the stream wait was flagged at
once, because the loop time was not restarted when the time-out passed to the alignment's own; it now restarts.
When phase B's tap wrapped below phase A's, B sampled the symbol before A's and symbol alignment never matched, so
after the eye search the logic checks that B's symbols follow A's and moves both phases four taps when only the
whole stream errs. The logic bench's lane word clocks crossed the model's block arrival over the wider reach of the
tap, fine and delay codes, so the lane phases are now drawn from 0.5 to 2.0 ns. With these, its logic bench
passes 17 cases of 17 (9a8efb6, and a39963e after the flow's fixes were merged, model case with assumed taps).

**Setup at the flow's slow corner, flat logic (replaced by the hierarchical flow).** Through the stock OpenROAD flow on sky130hd
the logic misses setup at the slow Liberty corner (ss, 100 °C, 1.60 V). The first three attempts changed only the
flow's settings (the platform's full-adder mapping gave -6.3 ns after placement, adders left to ABC -1.84 ns after
global route, `-noabc` or an ABC target of 4 ns no better, make flow on f701f44). The next three fixed paths at
their source: the transmit 2:1 reads its toggle on the rising edge from a register with a kept copy of its load
select for every four bits, the delay walk compares its codes one word ahead, bit by bit, against registered
neighbours, the error count is checked a word earlier and counted over two registers, and each lane has its own
reset synchroniser in clk and rx_clk125, so no net drives thousands of loads. With these the error count and the
transmit select meet, and the slow corner misses by 1.53 ns after clock-tree synthesis and 1.52 ns after global
route (make flow on 5afbfb8 on two threads, stopped in detailed route), with 2,476 failing endpoints in the timing
of that global route taken one Liberty view at a time: the register read-back from reg_addr to reg_rdata (-1.57 ns,
combinational between the 1.6 ns input and output budgets), about 2,400 sequencer registers behind the stream
wait's time-out compare and its priority chain (-1.26 ns), the walk's step flags (-0.22 to -1.16 ns, beyond the
5 % of endpoints that repair visits) and the delay pins (-0.63 ns, whose clock-tree latency counts against their
1 ns budget). The fast corner met setup by 1.60 ns, and hold held at both (+0.26 and +0.10 ns). A registered
reg_rdata, a time-out flag registered a cycle ahead, registered window compares and a one-hot sequencer state
are the fixes. The first three are in the RTL since dca2fb8, together with flip-flops on both sides of every
signal between the group and the lane blocks that the flow hardens apart. The sequencer's state is still
binary, and that RTL has not been through the flow yet.

**Flow CPU time, flat logic (replaced by the hierarchical flow).** The run of 5afbfb8 took 4,820 CPU seconds through global route and about 195
CPU-minutes in all without finishing, against the 30 budgeted, so the flow bench stays out of the sign-off
configuration. Pin access alone costs about 37 CPU-minutes in global route and 39 again in detailed route, and
detailed route's first iteration took 54 CPU-minutes and left 27,052 violations (15,608 met1 shorts among them),
as many at 30 % utilisation as the 27,077 at 40 % (f701f44), so spreading the cells did not help. The second
iteration stood at 24,154 violations half way through when the run was stopped. The stock flow's
`MAX_REPAIR_TIMING_ITER` is documented but not passed to `repair_timing`, so `flow/repair_bound.tcl` passes it.
Note that signoff gives every command bench `NUM_CORES=1`, so flow/run.sh sets its own thread count (three, or
fewer on a smaller machine). A logic of about 40,000 cells cannot route within the architecture's 30 CPU-minutes
on this flow, so either the budget or the logic's size (a training engine shared between lanes) must change.

**Train bench missed the alignment loop (fixed).** The Icarus train bench switched a lane's far transmitter to the
alignment word only when it read the lane's state as 13 or 14, which lasts one clk cycle a point. With the
registered read-back its poll of 8 lanes took about 19 cycles, close to a fifth of a 96-cycle point, so its phase
against the points hardly drifted and it never caught lanes 1 and 4, which timed out in alignment (`bash tests/rtl/run.sh --train` on dca2fb8). The bench now waits for
the loop field to read 6, as the logic bench does.

The notes below come from the hierarchical flow, in which the lane block is hardened once and the top places it
eight times (runs of `flow/run.sh` and of the flow bench on three threads, slow corner unless named).

**Time-out compare at the lane block's inputs (fixed in the RTL).** On the first split (1111ae8) the block missed
setup by 1.91 ns after clock-tree synthesis, with 363 endpoints failing. The worst path ran from the input
`timeout_cal[3]`, with half the clock period as its input budget, through the loop's time-out compare and the
sequencer's state logic to `train.trims_word[9]` (6.7 ns of logic). With every boundary signal registered and the
compares taken a cycle ahead (dca2fb8), the block's clk paths met, the worst being `train.expired` at +0.08 ns
after global route.

**Repair visited too few endpoints (fixed).** With repair bounded to the worst 5 % of failing endpoints, as for
the flat logic, the walk's `step_down` (-0.17 ns after global route) and the `delay` pins were never visited.
The block and the top are small enough to repair every failing endpoint, so `TNS_END_PERCENT` is 100. The walk
then met after detailed route.

**An antenna violation after detailed route costs a second detailed route (open).** On 1111ae8 detailed route
left one antenna violation in the block, and its repair of one diode ran detailed route again with its pin
access. Detailed route took 1,665 CPU seconds, of which the second pass took about 500. The block now repairs,
after global route, every net within 20 % of the antenna limit (`flow/antenna_margin.tcl`). On dca2fb8 that
placed 4 diodes beside the stock repair's 3, and detailed route ran once and took 1,108 CPU seconds. In the next
run, with the block's word outputs at 1.5 ns and ports buffered with buf_4, detailed route still left three
antenna violations, and its second pass took about 530 of its 1,706 CPU seconds.

**Delay pins against the block's own budget (fixed).** The block's word outputs first had 2.0 ns of output delay,
the top's 1.0 ns and 1.0 ns for the top's clock and wire. `delay[3]` then missed by 0.34 ns in the block's own
routed timing (dca2fb8): 0.87 ns of clock tree, 1.23 ns from the set flip-flop's clock to its output and 0.23 ns
in the port buffer. The same path in the top met by 0.11 ns after clock-tree synthesis, since the port reaches the
block's clock pin in 5 ps and the top's port buffer took 0.47 ns. The block's word outputs now have 1.5 ns.

**Port buffering chose a delay buffer (fixed).** The flow's port buffering put `clkdlybuf4s15_1` on every port,
which took 0.45 ns on the block's `tx_word` pins. Ports are now buffered with `buf_4`.

**Transmit word at the top (open).** After the top's clock-tree synthesis on dca2fb8 the `tx_word` pins missed
their 1.0 ns output budget by up to 1.20 ns (-1.38 ns before repair, 130 endpoints): `tx_clk250` reached the
blocks 1.32 ns after its port (two clkbuf_16 levels across the 2.65 mm core), the block's clock-to-`tx_word`
arc took 2.22 ns and the top's port buffer 0.57 ns. In the flat logic one clock tree stood before the same
flip-flops, and the pins missed by 0.03 ns. With the lanes packed at 50 % utilisation and ports buffered with
buf_4, the miss after clock-tree synthesis fell to 0.35 ns: the clock took 1.21 ns to the blocks, the block's arc
1.74 ns and the port buffer 0.30 ns. The block's own budget on `tx_word` had been eased to 1.5 ns with the `delay`
pins', so its repair left the pin's flip-flop at `dfrtp_1`. The block's `tx_word` now keeps the 1.5 ns that the
top takes (2.5 ns of output delay), so its repair must bring the pin within 1.4 ns of the block's clock. On
6c5e96e the repair sized the port buffer to buf_6 but left the flip-flop at `dfrtp_1` (0.83 ns from clock to
output), so the block's own `tx_word[12]` missed by 0.178 ns after routing, and the top's `tx_word` missed by about
0.13 ns after clock-tree synthesis (0.227 ns in the repair log, which keeps a 0.1 ns margin). Sizing the
flip-flop does not help: with the same 3 fF load at the slow corner, `dfrtp_4` takes 1.01 ns from clock to
output where `dfrtp_1` takes 0.78 ns. On 652f246 the top's `clk` and `tx_clk250` ports were placed in the middle
of the bottom edge and the block's `tx_word` budget was split as 0.9 ns for the top's tree and 0.3 ns for its port
buffer (2.2 ns of output delay in the block). The block then met at +0.109 ns (0.52 ns of its own clock tree,
0.83 ns in `dfrtp_1`, 0.24 ns in its buf_6 port buffer), but the top's `tx_clk250` tree still took 1.29 ns at
35 % utilisation: 0.39 ns in the root clkbuf_16 and 0.77 ns in a second clkbuf_16 that drives a wire of about
1 mm to its four lanes. `tx_word[79]` therefore missed by 0.327 ns after the top's clock-tree synthesis and the
repair log showed -0.535 ns (0.1 ns margin kept) after global route. The arc from the top's clock port through a
lane to its `tx_word` port is 2.95 to 3.23 ns against the 2.9 ns that the 1.0 ns output budget leaves, so the
fix must come from the logic or from the budget: a register of the transmit word in the top beside each lane's
port (one `tx_clk250` period more of transmit latency), or an output budget taken from a simulation of the
serialiser's setup window.

**Top registers balanced against the blocks' insertion delay (fixed).** The top's clock-tree synthesis balanced
the top's registers against the blocks' internal clock latency, so the registers of clk sat 2.3 ns down a tree of
six clkbuf_16 levels. `train_done`, combinational from the lanes' held done flags, then missed its 1.6 ns output
budget by 0.34 ns, and hold repair put 3.1 ns of delay gates on `reg_addr`, so the read-back flip-flops missed
setup by 0.20 ns. The top's trees are now built without the blocks' insertion delay, and the block repairs hold
on its own inputs to 0.2 ns after its clock pin. On 6c5e96e only `tx_word` failed after the top's clock-tree
synthesis, and hold repair placed 3 buffers where it had placed 313.

**Global route of the top at 50 % utilisation (open).** With the lanes packed at 50 % utilisation (core 2.30 mm by
1.15 mm), the channels between the blocks are about 187 µm wide, 107 µm of them outside the halos. The top's
global route on 6c5e96e ran four rounds of 30 extra iterations against overflow, dropping one clock net's
non-default rule at each new round, and was stopped in the fourth after 26.6 minutes (1,732 CPU seconds). At 35 %
utilisation it had routed with no overflow. On 652f246 the top went back to 35 % utilisation, with global route
bounded to the stock 30 iterations against overflow: the overflow cleared after 13 of them, and global route with
its repairs took 177 s of wall time (372 CPU seconds).

**Antenna repair at the top (open).** The top's nets to the blocks' inputs carry only the 0.06 µm² gate area of
the block's antenna copy, so at 35 % utilisation 1,723 nets broke the rule after global route (dca2fb8). The stock
repair's five iterations placed 5,757 diodes and 3,116 jumpers and left 58 nets failing, and the margin repair
placed 2,081 more diodes and was stopped after more than 10 minutes of global route. The margin repair is now
kept to the block. The flat 0.06 µm² was also far below the gates that the block's inputs drive, so the abstract
copy now carries each input's own gate area from the block's final netlist and the kit's cell LEF (0.126 to
0.852 µm², mostly one buf_4 at 0.2475 µm²). On 652f246 the top's nets still broke the rule 1,836 times after global
route, because the wires from the top's ports and registers to the lanes run for millimetres in the channels. The
stock repair's five rounds left 20 after global route. The first detailed route then reached no violation, but
335 antenna violations remained, and the post-route repair's 1,412 diodes gave the second detailed route 19,579
violations to clear. The top now skips the repair after detailed route, and the violations left are counted in
the bench's figures. A margin on the top's repair after global route, so that detailed route leaves fewer, is the
next step.

**Flow bench beyond its time (open).** On 652f246 the bench ran for 54 minutes of wall time and was stopped in
the top's second detailed route (see the antenna repair above), so it printed no figures. The bench's `minutes`
is now 75, so that a run that overruns fails only the flow rows and leaves the rest of the CI run its time, and the
top skips the antenna repair after detailed route, whose first pass had ended 37 minutes into the run. That
setting has not been run yet.

**Hold at the top's input ports at 35 % utilisation (repaired before routing).** At 35 % utilisation the top's `clk` tree
has five clkbuf_16 levels and reaches the top's registers 1.8 to 2.2 ns after the port, so the register inputs
(`reg_wdata`, 0.2 ns of minimum input delay) and the lanes' `tx_data` inputs missed hold by up to 1.79 ns after
clock-tree synthesis on 652f246. The flow's hold repair placed 551 buffers at clock-tree synthesis and 2 after
global route, and met hold with its 0.1 ns margin there. The routed top was not timed.

**The flow bench ran on one thread (fixed).** signoff sets `OMP_NUM_THREADS=1` for every bench, which `nproc`
obeys, so `flow/run.sh` counted one core and the flow's placement ran on one thread. The script now counts the
cores without that variable and passes its own thread count to OpenMP as well.

**Two reset runs in one folder (fixed).** The reset bench wrote to build/runs/reset whatever run started it, so
two signoff runs of it at once shared the simulation file and one stopped on the other's half-written output. It
now works in signoff's run folder.

## Model

Figures in this section come from the pulse bench (benches/pulse.sp) and the model's own runs.

**Outer level read high near the symbol edges (fixed).** The driver's level-3 symbol reaches the slicer about 12 ps
wider than a UI at tt, and a pulse taken as it came put the outer level up to 16 % high near the edges. The model
rebuilds a one-UI pulse that spreads the excess over both edges.

**Slicer offset ramp too short for a slicer beyond trim (fixed).** The offset ramp spanned ±60 mV, so a slicer
whose offset lay past it stopped the model bench instead of being measured, and the fault that breaks a trim bit
went uncaught at ff_cold in the CI run of 0e317b1 (thresholds down to -61 mV there). The ramp now spans ±120 mV,
and the faulted copy then trains no lane at ff_cold (signoff sim of the model bench). It has since been run at 2 mV
a decision rather than 1 mV, which halves its 24 CPU seconds a mismatch sample; the resolution adds 0.6 mV rms to
a sigma of 8 to 10 mV.

**Logic bench CPU time (fixed).** Under Icarus the logic bench took 2776 CPU seconds for its 11 cases (CI run of
0e317b1), and training 8 lanes inside each model and lane bench about 176 CPU seconds, most of it in Icarus:
one lane trained in 28 CPU seconds, eight in 176 (benches/logic/train.py on tests/cases/model_tt.json, model,
commit 7c1f2cb), while the lane model itself takes 88 µs a word. Verilator runs
the same RTL and bench (one cast in the bench's clock plan rewritten, which Verilator 5.046 could not compile)
with identical codes, windows and training times, in 54 CPU seconds of build and about 45 a case: 521 CPU
seconds for the 11 cases (logic bench on the model, tree of a15e800). The reset bench stays on Icarus for its unknown values.

**Start point outside the eye judged against a noisy reference (open, a listed miss).** With the slicer's
aperture in the model case, the start_outside_eye case of the logic bench trains every lane at the same codes as
the normal start, but lane 0 keeps a VT window of 11 to 23 against 10 to 24 in the normal start, and the judge
allows one code less. The model's peak-distortion eye there spans codes 10.1 to 23.7, so codes 10 and 24 sit
within 1.8 mV of its worst-case edges, and whether 64 counted words show an error there depends on the noise
drawn; over the bench's cases the lanes' windows spread from 12 to 14 codes. Icarus gives the same verdict. The
case and its judge stay; `logic_failures` is pending with this reason.

**Pulse of the other boost codes from one transient (open, accuracy).** Only boost code 4 runs in transient, and
the other codes come from the front end's AC transfer ratio. Against direct transients the sum of cursor errors is
1.9 to 6.0 mV (median) at code 0 and 11.9 to 18.1 mV at code 7, up to 47 mV at the worst phase at ss_hot, from the
CTLE's large-signal behaviour. A second transient at code 7 would remove most of it for about 30 CPU seconds.
