# iwashi-pam

iwashi-pam is a low-latency PAM4 die-to-die lane IP for chiplets on an organic package, built on SKY130 at
1.8 V. Each differential lane runs at 2 GBd (4 Gb/s) with a forwarded 1 GHz clock at half rate. The receiver
equalises with one source-degenerated CTLE stage and decides with six four-input StrongARM slicers, three per
clock phase, with no DFE and no clock recovery. The receive latency is therefore one CTLE, half a symbol of
sampling delay and one latch decision.

```
 TX word      transistors                          package           transistors                                       RX word
 16b@250M -> 4x ser4 -> 2x mux2 -> SST -> pad == 12 mm trace == pad -> term -> divider -> CTLE -+-> 3 slicers (clk)  -> SR -> decode -> 1:4 -> 16b@250M
   (MSB, LSB even/odd)  (1 GHz)   (2:1)                                                         +-> 3 slicers (clkb) -> SR -> decode -> 1:4 ->
 1 GHz -> txdiv, replica mux2 -> SST slice -> pad == 12 mm trace == pad -> clock rx -> CML-to-CMOS -> trim (4b) -> buffers -> clk, clkb
                                                                           delay-locked bias -------^
                                                          R-2R DAC (6b): 0, +VT, -VT to the slicers' reference pairs
```

The forwarded clock's delay trim is six current-starved stages biased by a delay-locked replica of the 1 ns clock
period, so the sampling phase moves as a fixed fraction of the UI rather than with the CMOS gate delay of the
corner. Plain CMOS buffers after it split the trimmed clock into clk and clkb. The CTLE's gates sit on a
compensated divider from each pad to vdd, which halves the swing and lifts the lvt pair's common mode clear of its
threshold at the slow cold corner. A res_high_po replica of the CTLE's load sets its tail current, so its output
common mode holds at 1.28 to 1.42 V over the corners, and the threshold DAC centres both half spans on a copy of
that common mode.

Every block is one hand-written SPICE subcircuit in `circuits/`, sized from the gm/ID and gate-delay tables in
`sizing/tables/`, with the reason for each size beside the device. The lane netlist `circuits/lane.sp` connects
them, and `circuits/route.sp` holds the one route estimate of the receive front end. The 12 mm package trace is
the project's own RLGC ladder in `channel/`. The training logic for 8 lanes is SystemVerilog in `rtl/`
(`doc/logic.md`), and the statistical model is Python in `model/`. The lane bench trains 8 lanes on the model at
the corner and then runs the transistor lane at the codes that the logic found.

## Results

The CTLE is simulated from its extracted layout (Magic, capacitance only, see Drawn CTLE below) in every lane,
CTLE, model, slicer and clock bench, and every other block from its transistor schematic in ngspice. Rows marked
"extracted CTLE" depend on the CTLE's drawing directly. signoff's own table (`spec/table.md`) calls these
figures schematic, because the configuration is of kind models and the other blocks are schematics; the netlist
that it simulates for the CTLE is the extraction (`build/signoff/iwashi/netlists/ctle.spice`, "extracted by
Magic"). Training, timing margin and model agreement come from the model with the logic. Every figure below comes
from `signoff run signoff/iwashi.toml` in `.ci/run` on a clean clone of commit 0f15ceb (HOME empty), and
`doc/datasheet.md` is generated from the same run. The lane runs at lane 0's trained codes and counts the 127
PRBS7 symbols (254 bits) of one transistor run, which proves no low error rate. The slicers sample their input
43 to 64 ps after the clock's edge (the aperture bench at each corner), and training on the model takes that into
account. Figures in bold miss their limit. Those of required rows stand in `signoff/pending`.
The energy counts the transmit, receive and clock supplies of the IP, and leaves out the charge that the bench's
1 GHz transmit clock source puts into the clock inputs of the divider, serialisers and muxes.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors over 254 bits | 0 | 0 | 0 | 0 | 0 | lane, extracted CTLE |
| Eye height, worst of three (mV) | 110.1 | 113.9 | 109.7 | 93.3 | at least 70 (slow corners) | lane, extracted CTLE |
| Opening about the trained thresholds where the slicers sample (mV) | 100.0 | 104.9 | 101.3 | 81.2 | reported | lane, extracted CTLE |
| Eye width, worst of three (UI) | 0.820 | 0.826 | 0.806 | 0.828 | at least 0.35 (slow corners) | lane, extracted CTLE |
| Latency, worst symbol (ps) | 381.9 | 496.8 | 487.3 | 330.4 | at most 750 (slow corners) | lane |
| Energy (pJ/bit) | 13.61 | 11.57 | 11.18 | 17.59 | at most 30 at tt, stretch 15 | lane |
| Energy by supply, transmit / receive / clock (pJ/bit) | 6.01 / 2.28 / 5.33 | 4.87 / 1.91 / 4.78 | 4.88 / 1.86 / 4.43 | 7.52 / 2.73 / 7.34 | | lane |
| Inner-eye opening, peak distortion against transistors (%) | 1.92 | 3.11 | 4.99 | 9.58 | at most 20 | lane, extracted CTLE |
| Lane bench CPU time, model and training included (s) | 629 | 593 | 609 | **1259** | 1,100 budgeted with eight benches sharing the cores | lane |
| Lane bench peak memory (MB) | 2094 | 2094 | 2094 | 2094 | 2,500 budgeted | lane |
| Training of 8 lanes (µs) | 111.8 | 104.2 | 103.5 | 117.7 | at most 200 | model, in the lane bench |
| Lanes trained and unflagged | 8 | 8 | 8 | 8 | 8 | model, in the lane bench |
| Timing margin at an estimated BER of 1e-12 (UI) | 0.352 | 0.210 | 0.234 | 0.367 | stretch 0.2 | model, in the lane bench |
| Codes found for lane 0 (boost, VT, delay) | 1, 17, 7 | 1, 19, 5 | 1, 19, 4 | 1, 15, 9 | | model |
| CTLE boost at the top code (dB) | 8.57 | 9.67 | 10.11 | 6.83 | at least 6 (slow corners) | ctle, extracted CTLE |
| CTLE boost at code 0 (dB) | 1.07 | 1.62 | 1.55 | 0.62 | at most 2 (slow corners) | ctle, extracted CTLE |
| CTLE zero at the top code (MHz) | 332 | 253 | 271 | 448 | near 330, reported | ctle, extracted CTLE |
| CTLE degeneration pole (GHz) | 2.48 | 1.55 | 2.40 | 3.76 | at least 1.5 | ctle, extracted CTLE |
| CTLE output pole (GHz) | 2.46 | 2.12 | 2.11 | 2.88 | at least 2.0 | ctle, extracted CTLE |
| Front-end RLM | 0.992 | 0.994 | 0.993 | 0.991 | at least 0.95 | ctle, extracted CTLE |
| CTLE output common mode (V) | 1.350 | 1.280 | 1.285 | 1.419 | 1.25 to 1.50 (budget) | ctle, extracted CTLE |
| DAC full scale (mV) | 440 | 420 | 413 | 462 | at least 400 (budget) | dac |
| Slicer offset after trim, worst of 20 samples (mV) | 6.15 | 6.15 | 4.79 | 6.15 | at most 12 | slicer |
| Slicer offset before trim, sigma of 20 samples (mV) | 17.9 | | | | reported | slicer |
| Slicer trim range, nominal sample (mV) | 76.2 | 63.7 | 50.4 | 87.9 | at least 40 | slicer |
| Slicer clock to output at 35 mV, 20 samples (ps) | | 190.8 to 196.1 | | | at most 250 (budget) | slicer |
| Clock trim span (ps) | 370.4 | 296.5 | 326.2 | 425.8 | at least 250 | clock deck, in the lane bench |
| Mid-code sampling phase error, worse of clk and clkb (UI) | 0.024 | **0.199** | **0.235** | **0.171** | at most 0.1 | clock deck, in the lane bench |
| DLL loop voltage, bisected and settled (V) | 0.9914, 0.9917 | 1.0294, 1.0293 | 1.1041, 1.1041 | 0.9245, 0.9256 | | lane |

The delay trim is seven current-starved stages whose load units match the DLL's replica, and the clock
buffers after it are plain CMOS. The clock deck holds each delay code until the path has settled before it reads
the code, and the trim spans 296.5 to 425.8 ps over the locked corners. The four-stage trim that it replaced
spanned 194.3 to 286.0 ps once read in the same way, short of 250 ps at tt and at both slow corners
(`doc/failures.md`). The mid code now sits later at the slow corners and earlier at ff_cold than it did, and it
stays in `signoff/pending` there. The training and clock rows are taken from the lane bench, so the model bench
runs only at tt and the clock bench only at ss_hot, where the span is smallest, for their faults. That CI run took
2400 s of wall time and 9625 CPU seconds on 8 cores with the flow bench in it, while a fresh-clone `make lane` shared
the machine for its first 12 minutes. The lane benches took 593 to 629 CPU seconds at tt and the slow corners and
1259 at ff_cold, where the transistor transient rejects 413 time points (`doc/failures.md`), so ff_cold misses
its budget of 1,100 and stands in `signoff/pending`.

Two stretch rows are printed. The energy is 13.61 pJ/bit at tt, within the 15 pJ/bit stretch, but ff_cold takes
17.59 pJ/bit, and the clock supply alone takes 5.33 pJ/bit at tt for a clock path that is counted against one
lane. Shared over the 8 lanes of a group, the clock driver, receiver and DLL would leave about 9 pJ/bit
(`doc/datasheet.md`). The timing margin at 1e-12 meets 0.2 UI at the four locked corners, with 0.210 UI at
ss_hot its smallest.

`signoff run signoff/ctle.toml` in the same CI run passes (SIGNOFF PASS): no DRC error in Magic or KLayout, an
LVS match of 35 devices and 12 ports, the top-code boost on the extracted CTLE alone (9.67 dB at ss_hot and
10.11 dB at ss_cold against at least 6) and its layout fault.

The logic bench (`benches/logic.py`) runs 11 cases of the logic closed around the model for 8 lanes on the written
typical-corner case (`tests/cases/model_tt.json`) under Verilator, in 394 CPU seconds in the same CI run. Ten
pass, and start_outside_eye misses its judge by one code of VT window (`doc/logic.md`), so `logic_failures` is 1
and stands in `signoff/pending`. The bench lists that case as its one known miss and prints the failures outside
it (0), which the project row `logic_failures_unlisted` holds at 0. The reset bench checks 801 output bits with
none unknown. The logic is one lane block, `iwashi_lane`, placed eight times by the top `iwashi_logic`, with every
signal between them registered on both sides and the register read-back registered (`doc/logic.md`). `make rtl`
maps the whole group to 40,438 sky130_fd_sc_hd cells and one lane block alone to 4,766 (commit dca2fb8). All five
faults were caught (four in `signoff/iwashi.toml`, one in `signoff/ctle.toml`).

The logic's stock OpenROAD flow (`make flow`, `doc/logic.md`) hardens the lane block once and places it eight
times in the top, and it is a bench of the sign-off configuration. Each input of the block carries, in the top's
copy of its abstract, the gate area that it drives inside the block. In the clean-clone CI run of 4791761 the
block routed with no violation and met setup and hold at both corners, and the top met hold at both corners
(+0.017 ns at the fast corner) and setup at the fast corner. The top's transmit word misses its 1.0 ns output
budget at the slow corner by 0.610 ns, because the top's 250 MHz clock takes about 1.3 ns to reach the blocks, and
its detailed route ends with 335 antenna violations on the long wires between the blocks, so flow_setup_slow and
flow_violations stand in `signoff/pending`. The flow took 5,856 CPU seconds and 49 minutes of wall time there, on
three threads of a crowded machine.

Crossed corners (slow and cold with low-resistance poly, fast and hot at low supply, sf, fs, and the resistor
corners crossed with the transistors') are run outside CI by `make crossings`, which runs the block benches
through `signoff sim benches/crossings.toml`. That configuration includes `signoff/iwashi.toml` and adds the
crossings, the transmitter and decision-path benches and the architecture's block budgets as rows, and
`doc/crossings.md` holds signoff's figures and verdicts there (run on b7f9572, the CTLE extracted). The clock path
misses its mid-code phase at three crossings with clk and four with clkb, its trim span at fs_hot alone (230.7
ps), clk's duty at four, clkb's duty at five and the clkb skew at five, the SST impedance misses at one and the
CTLE's planned DC gain at seven, and the slicer, decision path, transmitter and DAC pass at all eight.

`make sweep` moves the supply, the temperature and the channel at tt (`doc/sweep.md`, run on b7f9572). The
transistor lane is error-free over its 254 bits at every end, and the model agrees with it within 20 % except on
the skin-dominated trace (23.0 %). The delay trim spans 331.1 to 387.6 ps over the supply and temperature ends.
The model's timing margin meets the 0.2 UI stretch at every point except the skin-dominated trace (0.079 UI). At
-40 °C phase A samples 0.22 UI after the eye's best phase, where the nominal lane samples 0.19 UI before it, so
the opening at the clock falls to 50.6 mV and the model's agreement to 19.2 % (`doc/failures.md`). `make
slicer-mc` gives the slicer's offset over 200 mismatch samples at each corner (`doc/slicer_mc.md`, schematic,
commit 26ec5f5, tt and ss_cold run from 19:44 UTC and ss_hot and ff_cold again from 21:59 on the same commit). The
sigma before trim is 15.4 to 16.5 mV, no sample is offset by more than 6.15 mV after trim, and the smallest trim
range of any sample is 47.3 mV (ss_cold), against the 12 mV and 40 mV rows. The bench's searches end on a few
values only (46 distinct offsets before trim at tt), which suggests a memory of a few mV in the bench
(`doc/failures.md`).

## Using the IP

You need ngspice 45, Icarus Verilog, Verilator 5.036 or newer (5.046 here), Yosys, Python 3 with the packages of `requirements.txt` (numpy, scipy,
matplotlib, pytest, cocotb and gdstk), Magic, netgen and KLayout for the CTLE's layout, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, the project's
sign-off tool. On a fresh machine, these two commands run the main job and the tests:

```
make lane            # train on the model, then the transistor lane at tt (CORNER=ss_hot, ss_cold, ff_cold, or ss for both slow corners)
make test            # the unit tests of the measurement code, the model and the logic benches' judges
```

`make lane` runs the lane bench through `signoff sim`, fails when a lane row fails, and writes the eye at the
slicer input to `doc/eye_<corner>.png`. `make lane VIEW=behavioural` runs the lane on the behavioural views in
`benches/behavioural/` at the hand-set codes of `benches/lane_codes.toml`, with no PDK and no training.

| Target | What it runs |
|---|---|
| `make ctle`, `make dac`, `make clock` | The block benches at `CORNER` through `signoff sim` |
| `make budget` | The peak-distortion budget of the three eyes at `CORNER`, from the pulse bench |
| `make train` | 8 lanes trained on the model under cocotb, and `doc/training_trace.png` |
| `make rtl`, `make reset`, `make rtl-test` | Synthesis of the logic with its cell count, the reset bench, the logic's own unit benches |
| `make flow` | The lane block and then the top through the stock OpenROAD flow on sky130hd, each timed at the slow and fast Liberty corners (`doc/logic.md`) |
| `make replay` | The slicers, latches and decode at reltol 1e-4 on the inputs recorded by a lane run |
| `make crossings` | Every block bench at the eight crossed corners through `signoff sim benches/crossings.toml`, into `doc/crossings.md` |
| `make slicer-mc` | The slicer bench with 200 mismatch samples at each corner, into `doc/slicer_mc.md` and its histogram |
| `make sweep` | Supply, temperature, channel length and a skin-dominated trace on the model, the transistor lane at the ends, and the margin scan over VT and delay codes, into `doc/sweep.md` |
| `make datasheet` | `doc/datasheet.md` from the last `signoff run signoff/iwashi.toml` (`DATASHEET_RUN` names another run folder) |
| `make dll-startup` | The DLL from a discharged loop capacitor at the four corners after the minimum reset, into `doc/dll_startup.md` |
| `make ctle-gds`, `make ctle-plot` | The CTLE's layout with its DRC, LVS and extraction, and the plot of the drawing |
| `make channel`, `make sizing` | The channel check and its plot, and the sizing tables |

The project is signed off by `signoff run signoff/iwashi.toml`, which CI (`.ci/run`) runs after the tests.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

Every bench prints its CPU time (`cpu_s`) and the peak resident size of its largest simulator process
(`peak_mb`). A command bench takes both from its own and its children's resource usage. A deck bench (ctle, dac,
slicer) calls `benches/ngspice_usage.py` at the end of its control block, which reads them from the calling
ngspice in `/proc`, and its post step (`benches/run_usage.py`) fails the run when either is missing. ngspice's own
`rusage` times are wall-clock times, so they are not used. CI lists both figures for every bench run folder and
their total, ahead of its own wall and CPU time.

## Lane bench

The lane bench (`benches/lane.py`) serves two benches of the sign-off. As bench `model` it runs the block benches
at the corner (the pulse bench `benches/pulse.sp`, the clock, slicer and DAC benches, the slicer's aperture bench
`benches/slicer_aperture.sp`, and seeded mismatch runs of `benches/slicer_offset.sp`), builds the model's parameters from them, and trains 8 lanes on the model with the
logic under cocotb and Verilator (seed 1). Lane 0 carries the transistor slicers' own offset, and the other lanes
draw theirs from the measured sigma. It prints the training time, the lanes trained and the model's timing margin
at lane 0's codes, with the noise and jitter that margin assumes.

Before any of these decks, the script finds the DLL's loop voltage at its lock point at the corner
(`benches/dll_preset.py`), and every deck of the run starts its loop capacitor there. The voltage is bisected in
10 steps on short open-loop runs of the replica line with the loop voltage forced (`benches/dll_line.sp`), until
the replica's edge meets the reference edge at the phase detector. The closed loop then runs 60 ns from that
voltage (`benches/dll_lock.sp`), and the bench stops unless the lock flag is set and the loop voltage's mean moves
at most 1 mV over the last 20 ns. That settled voltage is the preset. The clock bench (`benches/clock.py`) finds it
in the same way before it runs the clock deck `benches/clock.sp`.

As bench `lane` it does the same, then starts the whole transistor lane from its operating point at lane 0's
codes. It sends a short preamble, 127 Gray-coded PRBS7
symbols, the model's worst-case pattern of each eye (12 symbols each) and a tail, samples the 16 receive outputs
2.5 ns after each rising edge of the receive word clock, and compares received with sent symbols by position at
the delay that an alignment search finds. It then measures:

| Figure | Definition |
|---|---|
| `bit_errors`, `bits_compared` | Gray bits in error over the 127 PRBS symbols, and the bits of the symbols received and judged |
| `eye_height_mv` | Smallest of the three eye heights at the slicer input, all taken at one common sampling phase |
| `opening_at_clock_mv` | Smallest opening about the trained thresholds where the slicers sample: each clk or clkb edge plus the aperture delay that the aperture bench measured at the corner |
| `eye_width_ui` | Smallest of the three eye widths, each taken along its own slicer threshold (+VT, 0 or -VT) |
| `latency_ps` | Largest delay from the receive-pad crossing to the 50 % point of the StrongARM output, over symbols at least 35 mV from their threshold |
| `energy_pj_per_bit` | Charge from the transmit, receive and clock supplies over the PRBS symbols, times vdd, over 254 bits |
| `energy_vdd_tx_pj_per_bit`, `energy_vdd_rx_pj_per_bit`, `energy_vdd_ck_pj_per_bit` | The same for each supply alone |
| `lane0_boost`, `lane0_vt`, `lane0_delay` | The codes that training found for lane 0, at which the transistor lane runs |
| `pda_error_pct` | Largest difference, over the three eyes, between the inner-eye opening that the model gives on its worst-case pattern and the transistors' on the same symbols, both where the slicers sample, relative to the transistors' |
| `dll_bisected_v`, `dll_settled_v`, `dll_preset_cpu_s` | The DLL's loop voltage bisected on the open line and settled in the closed loop, and the CPU time of finding it |
| `cpu_s` | The bench's own CPU time, ngspice, training and model included |
| `peak_mb` | Peak resident size of the largest ngspice process of the bench |

## Drawn CTLE

The CTLE of `circuits/rx/ctle.sp` is drawn by `layout/ctle.py`, a gdstk script, on 60.0 by 89.7 µm
(5382 µm²). The input pair is four ABBA strips of two 15 µm lvt fingers, and the split tails share one diffusion
with their drains in the order P N N P P N N P, so both are common-centroid along x. The MIM bank stands in a
column on each side with its switches between, and the six 50 µm bleeders run under the bank. Devices are wired
in met1, and the wiring between them runs in met2 vertically and met3 horizontally, so no two nets cross on one
layer. Met4 carries the MIM top plates and the two source trunks. Wells and substrate are tied inside, and every
port is labelled on metal in the top cell.

`make ctle-gds` writes `build/gds/ctle.gds` and runs the DRC, LVS and extraction of `signoff/ctle.toml`.
`signoff run signoff/ctle.toml` adds the CTLE bench on the extracted netlist at the four corners, with the locked
boost row at the slow corners, and a layout fault. Every lane, ctle and model bench of `signoff/iwashi.toml`
simulates the same extraction (Magic, capacitance only), so the CTLE's estimated wire loads are gone from the
schematic. The extraction holds 381.6 fF of wiring (`signoff run signoff/ctle.toml` on cc36a81):

| Net, each side | Extracted capacitance (fF) | Schematic estimate before the drawing (fF) |
|---|---|---|
| Pair source (`srcp`, `srcn`) | 66.0, 64.9 | 10 |
| Pair gate (`gatep`, `gaten`) | 34.6, 35.6 | 5 |
| Output (`outp`, `outn`) | 18.1, 18.7 | none |
| Divider input (`gp`, `gn`) | 31.5, 31.0 | none |

Half of each source node's load is coupling to the bank's plates and to the opposite drain. Bank bit 2 was cut
from 202 to 175 fF to keep the degeneration pole above 1.5 GHz at ss_hot with it (`doc/failures.md`).
`doc/ctle_layout.png` shows the drawing (`make ctle-plot`, which needs KLayout's Python module, as in
`$PYTHON_EXE`).

## Pins of the lane

| Pin | Direction | Function |
|---|---|---|
| `msb_even[3:0]`, `msb_odd[3:0]`, `lsb_even[3:0]`, `lsb_odd[3:0]` | in | Transmit word of 8 symbols, loaded every 4 ns. Symbol 2j is (`msb_even[j]`, `lsb_even[j]`) and symbol 2j+1 is (`msb_odd[j]`, `lsb_odd[j]`) as (b1, b0), with j = 0 first on the line |
| `ck`, `ckb` | in | 1 GHz transmit clock |
| `rst_tx`, `rst_rx` | in | Resets, active high. Hold `rst_rx` high for at least 160 ns once `vdd_ck` is up, because it also charges the DLL's loop capacitor from 0 V to where the replica switches (80 ns locks at ss_cold and 40 ns does not, schematic, `make dll-startup` on 498433f) |
| `bst[2:0]` | in | CTLE boost code |
| `vt[5:0]` | in | Threshold DAC code, one 63rd of the DAC full scale in the results (6.6 to 7.3 mV a step at the locked corners) |
| `delay[3:0]` | in | Forwarded-clock delay trim |
| `trim_{a,b}{p,z,n}[4:0]` | in | Slicer offset trims, code 16 centred |
| `cal` | in | Offset calibration, ties the CTLE's gates to ref |
| `sel` | in | Decode calibration select, (t2, t0) on (b1, b0) |
| `rx_{a,b}_{msb,lsb}[3:0]` | out | Receive word of 8 symbols, per clock phase and bit. Symbol 2j is (`rx_a_msb[j]`, `rx_a_lsb[j]`), sampled by clk, and symbol 2j+1 is (`rx_b_msb[j]`, `rx_b_lsb[j]`), sampled by clkb, as (b1, b0), with j = 0 the earliest. Which transmit symbol each lands on depends on the trained clock, and the logic's symbol alignment at the end of training finds that rotation |
| `clk250`, `clk250_tx` | out | Receive and transmit word clocks |
| `clk125_rx` | out | Common receive 125 MHz clock, divided from the forwarded clock ahead of the trims |
| `dll_lock` | out | Lock of the delay-locked bias |
| `vdd_tx`, `vdd_rx`, `vdd_ck`, `vss` | supply | Transmit, receive and clock-path supplies |

## Documents

- `doc/design_review.rst`: the plan's reviews, each failing case with its fix, test and state.
- `doc/failures.md`: the design failures met so far, with cause and fix.
- `doc/logic.md`: the lane logic, its ports, registers, training sequence and benches.
- `doc/datasheet.md`: pins, registers, operating conditions, results, energy by supply and open items (generated by `make datasheet`).
- `doc/crossings.md`: the block benches at the crossed corners (generated by `make crossings`).
- `doc/sweep.md` and `doc/margin_scan.png`: the lane's sensitivities and the model's margin over VT and delay codes (generated by `make sweep`).
- `doc/slicer_mc.md` and `doc/slicer_mc.png`: the slicer's offset over 200 mismatch samples a corner (generated by `make slicer-mc`).
- `doc/dll_startup.md`: the DLL's start-up from a discharged capacitor (generated by `make dll-startup`).
- `doc/ctle_layout.png`: the drawn CTLE with its area and extracted wiring (`make ctle-plot` after `signoff run signoff/ctle.toml` on cc36a81, whose shapes every later commit keeps).
- `doc/channel_loss.png`: Sdd21 of the trace model (`make channel`).
- `doc/eye_tt.png`: the eye at the slicer input from the lane bench at tt on the extracted CTLE (`signoff sim` on commit b7f9572).
- `doc/training_trace.png`: the codes of 8 lanes during training on the model (`make train`).
- `doc/bathtub_tt.png`: the model's bathtub at tt at the codes that training found (model, on pulses from the schematic of e7a70bd, before the CTLE was drawn).
