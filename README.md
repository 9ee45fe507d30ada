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

Every block is one hand-written SPICE subcircuit in `circuits/`, sized from the gm/ID and gate-delay tables in
`sizing/tables/`, with the reason for each size beside the device. The lane netlist `circuits/lane.sp` connects
them. The 12 mm package trace is the project's own RLGC ladder in `channel/`. The training logic and the
statistical model are not built yet, so the lane runs at hand-set codes (`benches/lane_codes.toml`).

## Results

Every figure below comes from a schematic simulation in ngspice (no layout has been drawn and no model
exists yet), run by the sign-off tool at the corner named. The lane figures count the 127 PRBS7 symbols
(254 bits) of one transistor run, which proves no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
RESULTS_TABLE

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
| `cal` | in | Offset calibration mode |
| `rx_{a,b}_{msb,lsb}[3:0]` | out | Receive word, per clock phase and bit |
| `clk250`, `clk250_tx` | out | Receive and transmit word clocks |
| `vdd_tx`, `vdd_rx`, `vdd_ck`, `vss` | supply | Transmit, receive and clock-path supplies |

## Documents

- `doc/design_review.rst`: the plan's review, each failing case with its fix, test and state.
- `doc/failures.md`: the design failures met so far, with cause and fix.
- `doc/channel_loss.png`: Sdd21 of the trace model (`make channel`).
- `doc/eye_tt.png`: the eye at the slicer input from `make lane` at tt.
