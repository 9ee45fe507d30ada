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
                                                                           delay-locked bias -------^---------------^
                                                          R-2R DAC (6b): 0, +VT, -VT to the slicers' reference pairs
```

The forwarded clock's delay trim and buffers are current-starved stages biased by a delay-locked replica of the
1 ns clock period, so the sampling phase moves as a fixed fraction of the UI rather than with the CMOS gate
delay of the corner. The CTLE's gates sit on a compensated divider from each pad to vdd, which halves the swing
and lifts the lvt pair's common mode clear of its threshold at the slow cold corner.

Every block is one hand-written SPICE subcircuit in `circuits/`, sized from the gm/ID and gate-delay tables in
`sizing/tables/`, with the reason for each size beside the device. The lane netlist `circuits/lane.sp` connects
them. The 12 mm package trace is the project's own RLGC ladder in `channel/`. The training logic and the
statistical model are not built yet, so the lane runs at hand-set codes (`benches/lane_codes.toml`).

## Results

Every figure below comes from a schematic simulation in ngspice (no layout has been drawn and no model
exists yet), from the CI run `signoff run signoff/iwashi.toml` of commit 6a004eb on a clean clone. The lane
figures count the 127 PRBS7 symbols (254 bits) of one transistor run at the hand-set codes, which proves no
low error rate. Figures in bold miss their limit and stand in `signoff/pending`. The energy counts the
transmit, receive and clock supplies of the IP. The charge that the bench's 1 GHz transmit clock source puts
into the clock inputs of the divider, serialisers and muxes is not counted.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors over 254 bits | 0 | 0 | 0 | 0 | 0 | lane |
| Eye height, worst of three (mV) | 119.6 | 149.3 | 119.7 | 95.9 | at least 70 (slow corners) | lane |
| Eye width, worst of three (UI) | 0.786 | 0.776 | 0.770 | 0.784 | at least 0.35 (slow corners) | lane |
| Latency, worst symbol (ps) | 451.2 | 564.4 | 576.6 | 345.2 | at most 750 (slow corners) | lane |
| Energy (pJ/bit) | 13.59 | 11.75 | 10.93 | 16.02 | at most 30 at tt, stretch 15 | lane |
| Lane CPU time (s) | 478 | 464 | 475 | **816** | 480 budgeted | lane |
| CTLE boost at the top code (dB) | 8.47 | 8.47 | 10.10 | 6.70 | at least 6 (slow corners) | ctle |
| CTLE boost at code 0 (dB) | 0.80 | 0.92 | 1.23 | 0.48 | at most 2 (slow corners) | ctle |
| CTLE zero at the top code (MHz) | 344 | 308 | 271 | 459 | near 330, reported | ctle |
| CTLE degeneration pole (GHz) | 2.32 | 1.71 | 1.92 | 3.08 | at least 1.5 | ctle |
| CTLE output pole (GHz) | 3.01 | 2.42 | 2.60 | 3.71 | at least 2.0 | ctle |
| Front-end RLM | 0.992 | 0.995 | 0.991 | 0.990 | at least 0.95 | ctle |
| Slicer offset after trim, worst of 20 samples (mV) | 3.81 | 3.81 | 3.61 | 4.59 | at most 12 | slicer |
| Slicer offset before trim, sigma of 20 samples (mV) | 14.5 | 14.5 | 14.9 | 14.4 | reported | slicer |
| Slicer trim range, smallest sample (mV) | 61.1 | 53.9 | 47.3 | 66.8 | at least 40 | slicer |
| Clock trim span (ps) | 314.6 | 274.4 | 276.8 | 343.1 | at least 250 | clock |
| Mid-code sampling phase error (UI) | 0.042 | 0.065 | **0.217** | **0.125** | at most 0.1 | clock |

## Using the IP

You need ngspice 45, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and
the `signoff` command, the project's sign-off tool. On a fresh machine, these two commands run the main job and
the tests:

```
make lane            # the transistor lane at tt (CORNER=ss_hot, ss_cold or ff_cold for the others)
make test            # the unit tests of the measurement code
```

`make lane` runs the lane bench through `signoff sim` and writes the eye at the slicer input to
`doc/eye_<corner>.png`. `make lane VIEW=behavioural` runs the same lane on the behavioural views in
`benches/behavioural/`, which need no PDK. `make ctle`, `make clock` and `make channel` run the block benches,
and `make sizing` regenerates the sizing tables.

The project is signed off by `signoff run signoff/iwashi.toml`, which CI (`.ci/run`) runs after the tests.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet, with a reason for each row.

## Lane bench

The lane bench (`benches/lane.py`) measures the DLL's loop voltage with `benches/dll_lock.sp` at the corner, then
starts the whole transistor lane from its operating point with the loop capacitor at that voltage. It sends a
short preamble, 127 Gray-coded PRBS7 symbols and a tail, samples the 16 receive outputs 2.5 ns after each rising
edge of the receive word clock, and compares received with sent symbols by position at the delay that an
alignment search finds. It then measures, over the PRBS symbols:

| Figure | Definition |
|---|---|
| `bit_errors`, `bits_compared` | Gray bits in error over the 127 PRBS symbols |
| `eye_height_mv` | Smallest of the three eye heights at the slicer input, all taken at one common sampling phase |
| `eye_width_ui` | Smallest of the three eye widths, each taken along its own slicer threshold (+VT, 0 or -VT) |
| `latency_ps` | Largest delay from the receive-pad crossing to the 50 % point of the StrongARM output, over symbols at least 35 mV from their threshold |
| `energy_pj_per_bit` | Charge from the transmit, receive and clock supplies over the PRBS symbols, times vdd, over 254 bits |
| `cpu_s` | The bench's own CPU time, ngspice included |

## Pins of the lane

| Pin | Direction | Function |
|---|---|---|
| `msb_even[3:0]`, `msb_odd[3:0]`, `lsb_even[3:0]`, `lsb_odd[3:0]` | in | Transmit word, loaded every 4 ns |
| `ck`, `ckb` | in | 1 GHz transmit clock |
| `rst_tx`, `rst_rx` | in | Resets, active high |
| `bst[2:0]` | in | CTLE boost code |
| `vt[5:0]` | in | Threshold DAC code, 6.3 mV a step |
| `delay[3:0]` | in | Forwarded-clock delay trim |
| `trim_{a,b}{p,z,n}[4:0]` | in | Slicer offset trims, code 16 centred |
| `cal` | in | Offset calibration, ties the CTLE's gates to ref |
| `sel` | in | Decode calibration select, (t2, t0) on (b1, b0) |
| `rx_{a,b}_{msb,lsb}[3:0]` | out | Receive word, per clock phase and bit |
| `clk250`, `clk250_tx` | out | Receive and transmit word clocks |
| `vdd_tx`, `vdd_rx`, `vdd_ck`, `vss` | supply | Transmit, receive and clock-path supplies |

## Documents

- `doc/design_review.rst`: the plan's review, each failing case with its fix, test and state.
- `doc/failures.md`: the design failures met so far, with cause and fix.
- `doc/logic.md`: the rules that the lane logic, not written yet, must follow.
- `doc/channel_loss.png`: Sdd21 of the trace model (`make channel`).
- `doc/eye_tt.png`: the eye at the slicer input from `make lane` at tt.
