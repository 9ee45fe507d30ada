# Lane logic

The lane logic trains and runs a group of 8 lanes. It is synthesisable SystemVerilog in `rtl/`, with the top
module `iwashi_logic` and the parameter `LANES = 8`. The top holds the register block, the group sequencer and
the transmit PRBS7, and places one lane block, `iwashi_lane`, for each lane. A lane block holds the lane's
transmit pattern select and 2:1 to the serialisers, its receive FIFO, barrel shift, Gray decode and PRBS
checker, its delay trim walk and its own training sequencer, so every lane trains at once with its own loop
state.

| File | Contents |
|---|---|
| `rtl/iwashi_logic.sv` | Top level, register block, lock wait, group control and the transmit PRBS7 |
| `rtl/iwashi_lane.sv` | Lane block: transmit slice, receive, training, trim walk and the lane's resets |
| `rtl/iwashi_train_lane.sv` | Training sequencer of one lane |
| `rtl/iwashi_rx_lane.sv` | Receive FIFO, barrel shift, Gray decode, PRBS checker and the meter |
| `rtl/iwashi_rx_fifo.sv` | 8-entry FIFO with Gray pointers |
| `rtl/iwashi_tx.sv` | PRBS7 generator, and each lane's pattern select, Gray mapping and 2:1 |
| `rtl/iwashi_trim_walk.sv` | Delay trim walk in the lane's word clock |
| `rtl/iwashi_sync.sv` | Bit, reset and code synchronisers |
| `rtl/iwashi_pkg.sv` | Alignment word, PRBS7, Gray and rotation functions |

## Ports

Lane l of a flat vector sits at bits [l*W +: W], with W the width per lane.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk | in | 1 | | 125 MHz logic clock |
| rst | in | 1 | asynchronous | reset, active high |
| tx_clk250 | in | 1 | | 250 MHz transmit word clock, rising with clk |
| rx_clk125 | in | 1 | | common receive clock, divided from the forwarded clock ahead of the trims |
| rx_clk250 | in | LANES | | each lane's receive word clock |
| dll_lock | in | 1 | asynchronous | the lane's DLL lock flag |
| deskew_lock, deskew_rail | in | 1 each | asynchronous | status of a deskew loop, which the lane does not have: tie deskew_lock high and deskew_rail low |
| tx_word | out | LANES×16 | tx_clk250 | transmit word to the serialisers |
| rx_word | in | LANES×16 | rx_clk250[l] | receive word from the demuxes |
| bst | out | LANES×3 | clk | boost code |
| vt | out | LANES×6 | clk | threshold DAC code |
| delay | out | LANES×4 | rx_clk250[l] | delay trim code |
| trim | out | LANES×30 | clk | slicer trims ap [4:0], az [9:5], an [14:10], bp [19:15], bz [24:20], bn [29:25] |
| cal | out | LANES | clk | CTLE calibration, gates tied to ref |
| sel | out | LANES | clk | decode calibration select, (t2, t0) on (b1, b0) |
| tx_data | in | LANES×32 | clk | user word, low half first on the line |
| rx_data | out | LANES×32 | rx_clk125 | received user word |
| rx_valid | out | LANES | rx_clk125 | lane trained and aligned |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 8, 32, 1, 32 | clk | register block; reg_rdata is registered and follows reg_addr by one clk cycle |
| train_done | out | 1 | clk | every lane trained or flagged |
| lane_ok, lane_flag | out | LANES each | clk | lane trained and unflagged, lane flagged |

Word packing follows the lane: bits [2k+1:2k] of a 16-bit word are (b1, b0) of symbol k, symbol 0 first.

## Rules

These rules are requirements on the logic, its bench and the model.

- The logic runs at 125 MHz for 8 lanes. Each lane's 16-bit receive word at 250 MHz is written into an 8-entry
  FIFO with Gray pointers from that lane's receive word clock, which follows the lane's delay trim.
- The common receive 125 MHz clock that reads every FIFO must be divided from the forwarded clock ahead of the
  lane trims. It must never be the receiving die's own transmit clock, because the two dies need not share a
  reference, and a 100 ppm offset would use up a half-full FIFO in about 160 µs. The logic bench must run with
  the local transmit clock offset in frequency from the forwarded clock.
- The trim code moves one LSB per word, retimed to the trimmed clock, so that a change never makes a runt. The
  FIFO is reset after the last trim change.
- Training starts once the DLL reports lock. Offset calibration sets VT to 0, closes the CTLE's calibration
  switches and binary-searches each trim over 64 words a step. The zero slicers are trimmed first in normal
  mode, then the outer slicers in calibration mode, where the decode passes (t2, t0) on (b1, b0). A slicer whose
  output keeps its sign at both end codes is flagged. The CTLE's switches and the decode's mode therefore have
  pins of their own, `cal` and `sel`.
- The eye search tests its start point before each bisection and falls back to a coarse VT scan (codes 8 to 56
  in steps of 8) when the start point has errors. A lane with an empty window at every boost code is flagged.
- The PRBS checker seeds itself from the received bits. It must count an error whenever seven successive
  received bits are zero, which PRBS7 never holds, so that a transmitter that holds its data at zero while its
  clock runs cannot train a lane. Such a lane waits, and is flagged when its time-out runs out.
- A PRBS cannot set the word boundary. Transmit word N starts at PRBS7 phase 32N mod 127, and since
  32 × 24 = 6 × 127 + 6, a stream that starts three symbols late is itself a valid PRBS stream, so every barrel
  shift passes the checker. Alignment must therefore send, after the PRBS, a word that differs from each of its
  symbol rotations, and set each lane's barrel shift from it. The logic bench must check arbitrary user words
  from every starting state of the receive divider.

## Clocks and resets

You drive five clocks. `clk` runs the registers, the sequencer and the 32-bit transmit side. `tx_clk250` comes
from the same source with its rising edges on clk's, and clocks `tx_word`. `rx_clk125` is the common receive
clock, divided from the forwarded clock ahead of the trims, and reads every lane's FIFO. Each `rx_clk250[l]`
is lane l's word clock from its trimmed clock, and writes that lane's FIFO and steps its delay walk.

`rst` is asserted asynchronously and released by a two-flip-flop synchroniser in each domain. Every lane block
has its own synchronisers in `clk`, `tx_clk250` and `rx_clk125`, released on the same edges as the group's, so
no reset net reaches more than one lane's flip-flops. The FIFO of a lane also resets from the sequencer, through the same kind of
synchroniser on both its sides.

| Crossing | From | To | How |
|---|---|---|---|
| Lock, deskew lock, rail | pins | clk | two flip-flops each |
| Receive words | rx_clk250[l] | rx_clk125 | 8-entry FIFO, write pointer in Gray code through two flip-flops |
| Delay target | clk | rx_clk250[l] | two flip-flops, taken only when two successive samples agree |
| Barrel shift | clk | rx_clk125 | as the delay target |
| Meter request and answer | clk, rx_clk125 | each other | toggle through two flip-flops; the counts stay still until the next request |
| 32-bit transmit word | clk | tx_clk250 | clk's toggle sampled on tx_clk250's rising edge, its change marking the load edge two edges later, word taken 4 ns after it changed |

The FIFO's read side starts on the first word it sees written and then reads a pair of words every cycle. The
write pointer reaches it two cycles late, so the first read already finds four or more words. Since the lane
clock and the common clock have the same frequency, the read side keeps the lead it started with. The unit test
measured five or six words of the eight just ahead of each read, at four lane clock phases. A read pointer that
the synchronised write pointer shows to be ahead sets the lane's `slip` bit.

## Lane block

The top places `iwashi_lane` once for each lane, so the physical design flow can harden one block and place it
eight times. Every signal between the top's logic and a lane block leaves one side from a flip-flop and is taken
by a flip-flop on the other. This covers the group control, the microsecond tick, VT_START and the time-outs,
the register writes, each lane's TX_PATTERN field and the PRBS word on the way in, and the lane's register
words, its trained, flagged and done flags and its FIFO slip on the way out. The lane's word and code pins, its
clocks and `rst` pass from the top's ports straight to the block. Inside the block the loop's time-out compare
and the window search's edge and width compares are taken a cycle ahead into flip-flops, and each point's
result is judged as the meter's counts are taken, so no compare drives the sequencer's priority chain in the
same cycle.

The added flip-flops make these events later than in a flat group:

| Event | clk cycles later |
|---|---|
| A write to a lane's CODES or TRIMS taking effect | 2 |
| The group's start, abort or restart reaching the lanes | 1 |
| A lane's trained, flagged or done flag reaching train_done, lane_ok, lane_flag and STATUS | 1 |
| A TX_PATTERN write reaching the lane's transmit word | 1 |

Since `reg_rdata` also follows `reg_addr` by a cycle, a value written to CODES or TRIMS reads back once the
read's address is taken 4 or more cycles after the write.

The tick and the PRBS word leave the top a cycle early, so the lanes count time and send the PRBS7 exactly as
before. For 3 cycles after a restart the group ignores the lanes' done flags, which still show the training
before it.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk, tx_clk250, rx_clk125, rx_clk250 | in | 1 each | | the group's clocks and the lane's own word clock |
| rst | in | 1 | asynchronous | reset, released by the block's own synchronisers |
| clear, start, abort, abort_reason | in | 1, 1, 1, 3 | clk | group control |
| tick_us | in | 1 | clk | one cycle a microsecond |
| vt_start, timeout_cal, timeout_stream, timeout_eye, timeout_fine, timeout_align | in | 6, 16 each | clk | VT_START and the lane's time-outs |
| write_codes, write_trims, write_data | in | 1, 1, 32 | clk | register writes to the lane's CODES and TRIMS |
| pattern, prbs_word, tx_data | in | 2, 32, 32 | clk | TX_PATTERN field, the group's PRBS7 word, user word |
| tx_word | out | 16 | tx_clk250 | transmit word |
| rx_word | in | 16 | rx_clk250 | receive word |
| rx_data, rx_valid | out | 32, 1 | rx_clk125 | received user word, lane trained and aligned |
| bst, vt, delay, trim, cal, sel | out | 3, 6, 4, 30, 1, 1 | clk (delay in rx_clk250) | lane codes |
| codes_word, trims_word, status_word, window_word | out | 32 each | clk | CODES, TRIMS, LANE_STATUS without the slip bit, WINDOW |
| trained, flagged, done, slip | out | 1 each | clk | lane status, FIFO slip synchronised to clk |

## Register map

Addresses count 32-bit words. Lane l's four registers start at 0x20 + 4l. Reserved bits read as 0. A read
returns on `reg_rdata` one clk cycle after `reg_addr` is presented. A write to the group's registers takes
effect on the edge that samples `reg_write`, and one to a lane's CODES or TRIMS two cycles later (see Lane
block).

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | ID | read | 0x49570100 | |
| 0x01 | CONTROL | read, write | [0] start training after reset; [1] restart training (write 1, reads 0) | 1 |
| 0x02 | STATUS | read | [0] train_done, [1] DLL lock, [2] deskew_lock input (tied high), [3] deskew_rail input (tied low), [6:4] group state, [15:8] lane_ok, [23:16] lane_flag | |
| 0x03 | TX_PATTERN | read, write | lane l at [2l+1:2l]: 0 zeros, 1 user word, 2 PRBS7, 3 alignment word | 0 |
| 0x04 | VT_START | read, write | [5:0] VT code where each boost code's search starts | 24 |
| 0x05 | SETTLE | read, write | [15:0] wait after lock for the duty-cycle corrector, µs | 2 |
| 0x06 | TIMEOUT_LOCK | read, write | [15:0] wait for DLL and deskew lock, µs | 50 |
| 0x07 | TIMEOUT_CAL | read, write | [15:0] offset calibration loop, µs | 40 |
| 0x08 | TIMEOUT_EYE | read, write | [15:0] eye search over the boost codes, µs | 200 |
| 0x09 | TIMEOUT_FINE | read, write | [15:0] each of the delay and second VT loops, µs | 40 |
| 0x0A | TIMEOUT_ALIGN | read, write | [15:0] alignment loop, µs | 100 |
| 0x0B | TRAIN_TIME | read | [15:0] µs from the start of the lock wait to train_done | 0 |
| 0x0C | TIMEOUT_STREAM | read, write | [15:0] wait for the far transmitter's PRBS before the eye search, µs | 100 |
| 0x20 + 4l | CODES | read, write | [2:0] bst, [13:8] vt, [19:16] delay, [24] cal, [25] sel, [31:28] barrel shift | 0, 24, 8, 0, 0, 0 |
| 0x21 + 4l | TRIMS | read, write | ap [4:0], az [9:5], an [14:10], bp [19:15], bz [24:20], bn [29:25] | 16 each |
| 0x22 + 4l | LANE_STATUS | read | [4:0] state, [5] trained, [6] flagged, [7] done, [10:8] loop, [14:12] reason, [21:16] beyond-range flags (ap az an bp bz bn), [24] FIFO slip | |
| 0x23 + 4l | WINDOW | read | [5:0] VT low edge, [13:8] VT high edge, [19:16] delay low edge, [23:20] delay high edge, [26:24] boost code | |

CODES and TRIMS read the lane's trained codes. A write sets them at once, and training overwrites them when it
next sets that code. The VT read here is the trained centre. During a search the pins carry the trial codes.
The cal and sel bits written here hold their pins high outside offset calibration, each on its own.

| Reason | Meaning |
|---|---|
| 0 | none |
| 1 | deskew_rail was high (tied low, so never with the lane) |
| 2 | dll_lock or deskew_lock stayed low for TIMEOUT_LOCK (deskew_lock is tied high) |
| 3 | a slicer kept its sign at both end codes |
| 4 | no valid PRBS within TIMEOUT_STREAM, or an empty window at every boost code until the eye search timed out |
| 5 | a loop timed out |

The loop field keeps the loop in which the lane stopped.

| Loop | Name |
|---|---|
| 1 | offset calibration |
| 2 | eye search |
| 4 | delay |
| 5 | second VT search |
| 6 | alignment |

## Transmit

Each lane sends zeros, the user word from `tx_data`, PRBS7 or the alignment word, as TX_PATTERN selects. One
PRBS7 generator (x^7 + x^6 + 1) gives 32 bits a clk cycle to every lane. Stream bit 2k is g1 of symbol k and bit
2k+1 is its g0. The Gray mapping b1 = g1, b0 = g1 xor g0 gives the level index, and the low 16 bits of the
32-bit word go out first. A user word is Gray-mapped the same way, so `rx_data` returns the `tx_data` that the far
die sent.

The alignment word holds the Gray symbols 0 1 2 3 3 2 1 0 0 0 3 3 1 2 2 1 (0x69F01BE4). Its halves differ, so
none of its 16 symbol rotations equals another.

## Receive

Each lane's FIFO delivers 32 bits a cycle of `rx_clk125`. The barrel shift takes 16 symbols from that word and
the one before, starting 0 to 15 symbols in. The Gray decode (g1 = b1, g0 = b1 xor b0) gives `rx_data`, and
`rx_valid` is high once the lane has trained and aligned.

The PRBS checker works on the decoded, shifted symbols. It predicts each stream bit from the received bits seven
and six before it, so it needs no seed, and it counts an error where the prediction fails or where the bit ends
a run of seven zeros. One wrong bit costs three counts. An idle transmitter, which sends zeros, counts an error on
every bit, so its lane finds no window.

Four more checkers of the same kind split the errors by slicer. Every fourth bit of PRBS7 is PRBS7 again, so
the stream of g1 of phase A, g0 of phase A, g1 of phase B and g0 of phase B each obeys the recurrence alone and
never holds seven zeros. These checkers read the decoded word ahead of the barrel shift, where even symbols are
phase A. Through the Gray code, a wrong zero-slicer decision flips only g1 of its symbol and a wrong outer-slicer
decision only g0, so the g0 counts see the outer slicers and each g1 count sees one zero slicer.

Each lane has a meter in `rx_clk125`. A request from the sequencer makes it wait 16 words and then count over 64
words the PRBS errors of the whole stream and of each quarter stream, the ones of b1 and b0 of the even symbols
(phase A) and of the odd symbols (phase B) ahead of the barrel shift, and whether every word was the same
rotation of the alignment word.

## Training

The group waits for dll_lock and deskew_lock, then for SETTLE, and then starts all 8 lanes. The lane has no
deskew loop, so deskew_lock is tied high and deskew_rail low, and the wait is for the DLL alone. A high
deskew_rail at any time before training ends flags every lane, and so does a lock that does not come within
TIMEOUT_LOCK. If deskew_lock is tied low, no lane trains and every lane is flagged with reason 2 once
TIMEOUT_LOCK runs out. Each lane then runs these loops, each with its own time-out counter.

1. Offset calibration. VT is set to 0 and cal ties the CTLE's gates to ref. With sel low the decode is in
   normal mode, where b1 is t1, and the zero slicers of both phases are binary-searched together over 5 steps,
   each step deciding by the majority of b1 of that phase's 512 symbols in 64 words. sel then goes high, b1
   becomes t2 and b0 becomes t0, and the four outer slicers are searched together in the same way. A slicer
   still deciding 1 at code 31, or still deciding 0 at code 0 on a last point at the final codes, is flagged
   as beyond range. A lane with a zero slicer beyond range stops there, since that slicer decides the msb of
   every symbol and the lane would otherwise run on into the alignment time-out. After an outer slicer beyond
   range, training goes on and the lane is reported flagged.
2. Eye search at delay 8. The lane first waits for the far transmitter's PRBS. It measures points at
   VT_START with the boost code stepping from 0 to 7, one code a point, until a point finds the quarter streams
   of both zero slicers free of errors over all of its 64 words. A transmitter that sends zeros fails every
   point, since each bit that ends a run of seven zeros counts as an error, and so does a point during which
   the transmitter starts. A lane that sees no valid point within TIMEOUT_STREAM is flagged with reason 4.
   The search then counts the g0 errors of both phases, and TIMEOUT_EYE runs from the valid point. For each
   boost code, VT starts at VT_START. If that point has errors, VT codes 8 to 56 in steps of 8 are scanned,
   and the search starts from the middle clean point of the longest clean run, or the boost code scores 0.
   The lower and upper VT edges are bisected over at most 6 steps each, and the boost code with the widest
   window is kept. An edge not reached by the end code is taken at the end code. If no boost code has a
   window, the lane searches every boost code again until TIMEOUT_EYE.
3. Delay. At the chosen boost and the VT window's centre, both delay edges are bisected from code 8 over 4
   steps each, counting every error, and the delay is set to their mean. If code 8 has errors, delay codes 2 to
   14 in steps of 2 are scanned first. A lane with no clean delay keeps code 8.
4. The FIFO is reset once the delay has walked to its final code, since the delay no longer changes.
5. VT again. VT is searched as in step 2 at the chosen boost, and set to the window's centre.
6. Alignment. The meter looks for the alignment word. When every counted word is the same rotation of it, the
   barrel shift moves by that rotation, and a further point must find rotation 0. The lane is then trained.

The zero slicers are no longer centred in their eye on the PRBS after the eye search. That centring stood in
for the calibration at zero input while one pin switched both the CTLE and the decode. Where the middle eye is
wider than the trim range, which the logic bench found at every delay code on the model with the RTL of commit
b1fe07d, its edges fall at the end codes and their mean pulls the code back toward 16, away from the offset
that calibration has found. The majority at zero input measures the threshold itself, including the CTLE's own
offset, so the centring was dropped rather than kept after it.

The wait in step 2 judges the stream by the zero slicers because their decisions do not depend on VT and the
middle eye is the widest of the three, so any point tells a running transmitter from an idle one. Without the
wait, a transmitter that started after the eye search had begun left the boost codes searched before it at an
empty window, and they were never searched again. The lane then trained at the best of the later boost codes,
with a narrower VT window than it would have found with the transmitter on from the start.

Every point waits 8 clk cycles for the codes to settle, then 16 words, and counts 64 words, about 0.78 µs. A lane
that runs out of time in any loop is flagged with its loop and reason and left at its last good codes, which
are those that training had set before the loop began.

The far die's transmitter is set by whoever coordinates the two dies. It must send PRBS7 within TIMEOUT_STREAM
of the start of this die's eye search, and the alignment word once a lane's loop field reads 6 (alignment).
The states 13 and 14 last one clk cycle a point, so a coordinator that polls for them can miss them.

## Building and tests

| Command | What it runs |
|---|---|
| `make rtl` | Yosys with `read_slang` to the sky130_fd_sc_hd cells at tt 25 °C 1.80 V, prints `cells = N` for the group and `lane_cells = N` for one lane block synthesised alone |
| `make reset` | `benches/reset.sh`: Icarus from reset with every clock running, prints `unknown_outputs`, `outputs_checked`, `cpu_s` and `peak_mb` |
| `make rtl-test` | `tests/rtl/run.sh`: PRBS checker (clean stream, one flipped bit, zero runs, late start, each quarter stream), FIFO order and lead at four lane clock phases, barrel shift at all 16 codes and alignment at four rotations, the delay walk of one LSB a word through four target jumps, every lane flagged on a deskew rail and on a lock time-out, the read latency and a lane's CODES read back 4 cycles after its write |
| `bash tests/rtl/run.sh --train` | The same, then 8 lanes on a behavioural lane written in the bench itself: 6 lanes trained and user words checked, one with an idle far transmitter flagged for an empty window, one with a zero slicer 120 mV off flagged as beyond range, and every other slicer's trim within 1.5 steps of its offset |

The RTL also compiles under `iverilog -g2012`.

## Physical design flow

`make flow` runs `flow/run.sh`, which hardens the lane block once through the stock OpenROAD-flow-scripts under
`$FLOW_HOME` on sky130hd and then the top around eight copies of it, each from synthesis to the final layout, in
`build/flow/orfs` (or the run folder of signoff's flow bench). It then times each routed design at each Liberty
corner alone, checks its antennas, and prints every figure as the worse of the block's own run and the top's,
with each design's own figure beside it. A missing report or an unparsed line stops the script with a non-zero
exit. The flow runs on three threads, or fewer on a smaller machine, and `IWASHI_FLOW_THREADS` sets the count.

The script runs the block's own config (`flow/iwashi_lane/config.mk`) before the top's rather than through the
stock `BLOCKS` rule. That rule reads a typical view of the block that a block hardened at two corners never
writes, writes both corners' views in one session (so the fast view carries the slow corner's delays) and hands
the top the block's own abstract, which has no antenna gate areas. Between the two designs the script therefore:

1. writes the block's fast view and then its slow view, each in a session of its own, and checks that each
   view's nominal voltage is its corner's (1.95 V and 1.60 V),
2. copies the block's abstract with each input pin's own gate area (`flow/gate_area.py`), so that the top's
   antenna check and repair see the gates behind the block's inputs,
3. copies the slow view under the typical name that the top's synthesis reads.

The gate area of an input pin is the sum of the `ANTENNAGATEAREA` of every cell pin on the pin's net in the
block's final netlist (`6_final.v`), each taken from the kit's sky130_fd_sc_hd LEF, and a diode on that net adds
its `ANTENNADIFFAREA` to the pin. A cell pin missing from the kit's LEF, an input that reaches no gate, or a LEF
that cannot be read stops the script. The block's own wire between the pin and its gates
(`ANTENNAPARTIALMETALAREA`) is left out of the copy, so the top's check sees only its own metal on each net. On
the routed block of 6c5e96e the 214 inputs carry 0.126 to 0.852 µm² each, where the earlier copy gave every input
0.06 µm².

The top (`flow/config.mk`) reads that abstract and the block's GDS, and both Liberty corner lists carry the
block's own view of that corner, because the platform never adds a block's views to them.

Both designs read the RTL with slang, leave adders to ABC (the platform's full-adder cells take about 1 ns a bit
at the slow corner), and repair at both corners with 0.1 ns of setup and hold margin. Each repair works on every
failing endpoint for at most 500 iterations (`flow/repair_bound.tcl` passes the bound, which the stock helper
leaves out), ports are buffered with buf_4, and the flow's metric reports are skipped (`flow/common.mk`).

| Setting | Lane block | Top |
|---|---|---|
| Utilisation, placement density | 35 %, 0.55 | 35 %, 0.45 (aspect 0.5) |
| Power grid | met1 rails and met4 stripes, supply pins on met4 | the platform's, met4 to met5 over each block |
| Routing layers | met1 to met4 | met1 to met5 |
| Placement | | two rows of four blocks, each centred in its own part of the core, 40 µm halo, `clk` and `tx_clk250` within 40 µm of the middle of the bottom edge |
| Antenna repair | the platform's, then every net within 20 % of the limit after global route | the platform's |
| Clock trees | the platform's | without the blocks' insertion delay |
| Route bounds | the platform's | 30 global-route iterations against overflow, 30 detailed-route iterations, no antenna repair after detailed route |

The block's abstract blocks met1 to met4 over its whole area, so the top's wires run in the channels between
the blocks or on met5.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd ss, 100 °C, 1.60 V |
| fast | sky130_fd_sc_hd ff, -40 °C, 1.95 V |

The kit's cell library has no view at the lane's 1.71 and 1.89 V, so the slow view sits 0.11 V below the
specification's lowest supply. Its ss view at -40 °C and 1.60 V is about 20 % slower again.

| Clock | Period (ns) | Timed against |
|---|---|---|
| `clk` | 8 | `tx_clk250` (same source) |
| `tx_clk250` | 4 | `clk` |
| `rx_clk125` | 8 | bounded crossings only |
| `rx_clk250[l]` (clock `rx_clk250_l` in the top, `rx_clk250` in the block) | 4 | bounded crossings only |

Every clock has 0.1 ns of uncertainty, and every cell and net delay is derated by 0.95 early and 1.05 late, in
the block as in the top. Each crossing between the other domains is bounded rather than cut. Its delay is held to
one period of the launching clock (4 ns from a word clock and from `clk` to a word clock, 8 ns between `clk` and
`rx_clk125`) with clock latency ignored and no hold check, which keeps the FIFO's Gray pointer and its words
within one write period. The asynchronous inputs (`rst`, `dll_lock`, `deskew_lock`, `deskew_rail`) are bounded
by 8 ns. Inputs are driven by a buf_2 and outputs load 10 fF.

| Top pins | Clock | Delay, min / max (ns) |
|---|---|---|
| `rx_word` of lane l (in) | `rx_clk250_l` | 0.2 / 1.0 |
| `delay` of lane l, `tx_word` (out) | `rx_clk250_l`, `tx_clk250` | 0 / 1.0 |
| `reg_*`, `tx_data` (in) | `clk` | 0.2 / 1.6 |
| `reg_rdata` and the code pins (out) | `clk` | 0 / 1.6 |
| `rx_data`, `rx_valid` (out) | `rx_clk125` | 0 / 1.6 |

The 1 ns budgets of the word pins are chosen, not taken from a simulation of the transistor blocks. The block's
own constraints (`flow/iwashi_lane/constraint.sdc`) split these budgets. Each word output keeps what the top
took ahead of and after the block: 0.5 ns for the port buffer on `delay` (0.47 ns in an earlier run), whose clock
reaches the block straight from its port, and 1.2 ns on `tx_word`, 0.9 ns for the top's `tx_clk250` tree and
0.3 ns for its port buffer. The top's own timing of `tx_word` checks that split.
The pins to and from the top's flip-flops get half the clock period.

| Block pins | Clock | Delay, min / max (ns) |
|---|---|---|
| `rx_word` (in) | `rx_clk250` | 0.2 / 1.0 |
| `delay` (out) | `rx_clk250` | 0 / 1.5 |
| `tx_word` (out) | `tx_clk250` | 0 / 2.2 |
| group control, time-outs, register writes, `pattern`, `prbs_word`, `tx_data` (in) | `clk` | 0.2 / 4.0 |
| codes, register words and status (out) | `clk` | 0 / 4.0 |
| `rx_data`, `rx_valid` (out) | `rx_clk125` | 0 / 4.0 |

| Figure | Definition |
|---|---|
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | Worse of the block's and the top's worst slack, each from its `6_final.odb` with `6_final.sdc` and `6_final.spef`, one corner's Liberty files loaded (the top's with the block's view of that corner), clocks propagated |
| `derate_pct` | Smaller of the early and late derates in either design's `6_final.sdc` |
| `route_violations` | Larger of the two designs' counts, each its detailed-route violations (checked against the markers of `5_route_drc.rpt`) plus the antenna violations that `check_antennas` counts on its final layout |
| `block_*`, `top_*` | Each design's own figure |
| `cells`, `lanes` | Cells after synthesis, the top's lane blocks counted by their own cells |
| `cpu_STAGE_s` | CPU seconds of both designs in each stage (synthesis, floorplan, place, cts, global route, detailed route, finish, abstract, timing), child processes included |
| `cpu_s`, `block_cpu_s`, `top_cpu_s`, `wall_s` | CPU seconds in all and by design, and the wall time of all steps |
| `peak_mb` | Largest resident size of any of the flow's processes |

The figures below come from the flow bench (`signoff sim signoff/iwashi.toml flow --corner tt`) on commit
652f246, the RTL of dca2fb8, on three threads of a machine shared with other runs. The run was stopped after 54 minutes of wall time, in the top's detailed route after its
first antenna repair, so the bench printed no figures. The block's figures come from `flow/slack.tcl` and
`flow/antenna.tcl` run separately on that run's routed block, and the top's from its flow logs. The block maps to
5,318 cells and the top to 2,782, eight lane blocks among them (45,318 cells in all). The top's core is 2.75 mm by
1.37 mm at 35 % utilisation.

| Figure | Lane block (routed) | Top |
|---|---|---|
| Setup slack, slow (ns) | 0.109 (`tx_word[14]` against the block's 2.2 ns output budget) | -0.435 after global route (`tx_word[15]`, the flow's repair log less its 0.1 ns margin) |
| Hold slack, slow (ns) | 0.295 | met with the 0.1 ns margin after global route (553 hold buffers) |
| Setup slack, fast (ns) | 1.153 | |
| Hold slack, fast (ns) | 0.094 | |
| Derate (%) | 5 | 5 |
| Route violations, antennas counted | 0 | 0 routing violations and 335 antenna violations after the first detailed route, unfinished after the second |

The block met `tx_word` at the slow corner by 0.109 ns against its 2.2 ns output budget: 0.52 ns of its own clock
tree, 0.83 ns from the `dfrtp_1` flip-flop's clock to its output and 0.24 ns in its buf_6 port buffer. A
`dfrtp_4` there would be slower, 1.01 ns from clock to output at the same 3 fF. In the top, `tx_clk250` reached
the lanes 1.29 ns after its port even from the middle of the bottom edge, 0.77 ns of it in a second clkbuf_16
driving about 1 mm of wire, so the `tx_word` pins missed their 1.0 ns output budget: by 0.327 ns after the top's
clock-tree synthesis and by 0.435 ns in the repair log after global route. The arc from the top's clock port
through a lane to a `tx_word` port takes 2.95 to 3.23 ns, where the budget leaves 2.9 ns. Closing it needs a
register of the transmit word in the top beside each lane's port, or an output budget taken from a simulation of
the serialiser's setup window.

| Stage | Lane block (CPU s) | Top (CPU s) |
|---|---|---|
| Synthesis | 21 | 16 |
| Floorplan | 13 | 18 |
| Place | 73 | 439 |
| Clock-tree synthesis | 14 | 21 |
| Global route | 290 | 372 |
| Detailed route | 1,514 | more than 4,700, stopped unfinished |
| Finish | 33 | |
| Abstract, both views | 12 | |
| All | 1,970 | |

The block took 16.5 minutes of wall time and the top 7 minutes through global route. The block's detailed route
ran twice again, because one antenna repair was needed after its first pass. The top's global route cleared its
overflow in 13 of its 30 iterations, and its antenna repair left 20 of 1,836 violations. Its first detailed route
reached no violation after eight iterations (about 16 minutes of wall time), but 335 antenna violations remained,
and the repair's 1,412 diodes left the second detailed route with 19,579 violations at its start and 364 after eight
iterations, and the run was stopped in its ninth. The top now skips the antenna repair after detailed route, so
that the bench ends after the first detailed route (37 minutes into this run) and counts the antenna violations
left in its figures. That setting has not been run yet.

With that setting the flow bench ran to the end in the clean-clone CI run of 4791761 (same flow and RTL as
652f246), beside the transistor benches and a second CI run, so on a crowded machine. It printed these figures:

| Figure | Lane block | Top | Printed (worse of the two) |
|---|---|---|---|
| Setup slack, slow (ns) | 0.109 | -0.610 | -0.610 |
| Hold slack, slow (ns) | 0.295 | 0.517 | 0.295 |
| Setup slack, fast (ns) | 1.153 | 1.422 | 1.153 |
| Hold slack, fast (ns) | 0.094 | 0.017 | 0.017 |
| Derate (%) | 5 | 5 | 5 |
| Route violations, antennas counted | 0 | 335 (all antenna, no routing marker) | 335 |
| Cells | 5,318 | 2,782 | 45,318 with the eight blocks |
| CPU seconds | 2,178 | 3,677 | 5,856 |

By stage the run took 40 CPU seconds in synthesis, 35 in floorplan, 617 in placement, 36 in clock-tree
synthesis, 723 in global route, 4,212 in detailed route, 140 in finish, 12 for the abstracts and 43 in timing,
2,932 s of wall time and at most 1,812 MB. Four of the six flow rows are met. Setup at the slow corner and the
antenna violations of the top stand in `signoff/pending`.

The flow's budget stays at 90 CPU-minutes and 60 minutes of wall time on three threads. The CI run of 4791761
spent 98 CPU-minutes and 49 minutes of wall time. The flow bench's `minutes` (75) bounds its wall time, so that a
run that overruns fails only the flow rows instead of the whole CI run.


## Results

None of these figures comes from the model or from a transistor lane. The synthesis figures are from `make rtl`
on the RTL of dca2fb8, the first with every lane boundary registered, which runs `opt` after the flip-flop
mapping, so no reset inverter is left per flip-flop. Split into lane blocks with the boundary not yet
registered (1111ae8), the group mapped to 37,920 cells, and the CI run of 5498b46 mapped 36,683 before the
quarter-stream checkers were counted.

| Figure | Value | Run |
|---|---|---|
| Cells after synthesis, sky130_fd_sc_hd, tt 25 °C 1.80 V, whole group | 40438 | `make rtl` on dca2fb8 |
| Cells of one lane block synthesised alone | 4766 | `make rtl` on dca2fb8, `lane_cells` |
| Cell area, whole group and one lane block | 0.447 mm², 0.0515 mm² | `build/runs/rtl/stat.txt`, `lane_stat.txt` |
| Flip-flops, whole group | 10299, of which 1024 hold the FIFO words | `make rtl` on dca2fb8 |
| Flip-flops of one lane block | 1157, of which 128 hold the FIFO words | `make rtl` on dca2fb8 |
| Output bits unknown after reset, of 801 checked | 0 | `make reset` on dca2fb8 |
| Time from reset to train_done, 8 lanes on the behavioural lane of the bench (6 trained, 1 with an idle transmitter flagged at the 100 µs stream time-out, 1 with a zero slicer beyond range, stopped after offset calibration) | 111.1 µs | `bash tests/rtl/run.sh --train` on the RTL of 1111ae8, and again on that of dca2fb8 with the bench polling the loop field |

The behavioural lane in `tests/rtl/train_tb.sv` is a few lines of the bench, with fixed slicer offsets, a
linear ISI term per boost code, a gain that falls off either side of delay 7 and uniform noise of ±6 mV. It
shows that the loops close and that user words arrive after alignment, not that the lane trains on the
transistors or on the model. The logic bench closes the loops around the model.

The wait for a valid stream added 3518 cells and 648 flip-flops to the 40635 cells and 7686 flip-flops of the
RTL before it. Most of them are the zero slicers' quarter-stream checkers and their counters. Nothing read those
counts before, so synthesis had removed them.

The logic bench ran the RTL of dca2fb8 on the model case `tests/cases/model_tt.json` at tt (with the slicer's
aperture delay of 49.6 ps in the sampling instant) under Verilator, all 11 cases in one run,
`python3 benches/logic.py --jobs 2 --dir build/logic`. It printed `cpu_s = 602`, which counts the bench, the
Verilator build and every simulator, and `peak_mb = 66` for the largest simulator, and took about 5 minutes on
2 cases at once. The bench
passes the `sel` pins to the model as `Codes.select`. Ten cases passed and start_outside_eye failed its judge. The bench lists start_outside_eye as its one known miss, with the reason, and prints `failures_unlisted`, the failures outside that list, which the project row logic_failures_unlisted holds at 0 (0 in the CI run of 5498b46).
The same two cases under Icarus (`IWASHI_LOGIC_SIM=icarus`, `--only start_outside_eye normal_start`) gave the
same windows, codes and verdict, so the miss comes from the model case and not from the simulator.

| Case | Result on the model |
|---|---|
| normal_start | 8 lanes trained in 107.3 µs, VT windows of 12 to 14 codes at boost 1 or 2 |
| zero_slicer_trims | passed (every zero slicer within the judge's 1.5 trim steps of its drawn offset) |
| transmitter_late | the far transmitter started at 40 µs, 8 lanes trained in 134.6 µs, windows of 12 to 14 codes |
| transmitter_never | lane 5, whose transmitter held its data at zero, flagged, 7 lanes trained, train_done at 112.0 µs |
| start_outside_eye | **miss**: VT_START at 62, 8 lanes trained in 140.0 µs, but lane 0 kept a window of 12 codes (11 to 23) against 14 (10 to 24) in the normal start, and the judge allows one code less |
| offset_beyond_trim | lanes 2 and 6 flagged as planned, 6 lanes trained in 124.6 µs |
| outer_opposite_sign | 8 lanes trained in 107.3 µs with every outer slicer within 1.5 steps |
| deskew_never_locks | no lane trained, every lane flagged, train_done at 50.1 µs |
| local_clock_100ppm | 8 lanes trained in 107.3 µs, user words checked through the FIFO |
| divider_start_0_to_7, divider_start_8_to_15 | 8 lanes trained in 108.0 and 107.3 µs and aligned at every divider start |

The boundary's flip-flops moved these results a little. The split alone (1111ae8) gave every case the same
codes, windows, status and training time to the picosecond as the RTL before it (0341781, 517 CPU seconds of
simulation). With the boundary registered, the lanes act on the group's start a cycle later, so their points
fall a word later against the received stream, and train_done follows the lanes a cycle later again.

| Case | train_us before | train_us on dca2fb8 | Codes that moved |
|---|---|---|---|
| normal_start | 107.245 | 107.261 | lane 1 VT 16 to 17 (window 10 to 23, now 11 to 23) |
| transmitter_late | 134.597 | 134.613 | lane 0 VT 16 to 17 (window 10 to 23, now 10 to 24), trim bn 10 to 11 |
| transmitter_never | 112.037 | 112.045 | none |
| start_outside_eye | 139.981 | 139.997 | lane 2 VT 16 to 17 (window 10 to 23, now 10 to 24) |
| offset_beyond_trim | 124.589 | 124.605 | lane 1 trim bn 14 to 13 |
| outer_opposite_sign | 107.245 | 107.261 | none |
| deskew_never_locks | 50.037 | 50.053 | none |
| local_clock_100ppm | 107.243 | 107.259 | none |
| divider_start_0_to_7 | 107.245 | 108.029 | none, about one point (0.77 µs) longer |
| divider_start_8_to_15 | 107.245 | 107.261 | none |

Each moved code sits at a window edge or a trim decision that the noise drawn over 64 words can tip, like the
start_outside_eye miss below.

The start_outside_eye miss is a judge that assumes two runs find the same VT edges within a code. The model's
peak-distortion eye of lane 0 at boost 1 and delay 8 spans 70.9 to 165.9 mV, codes 10.1 to 23.7 of 6.99 mV, so
codes 10 and 24 lie 1.0 and 1.8 mV beyond its worst-case edges, within the 1.28 mV rms of noise. Whether 64
counted words see an error there depends on the noise drawn, and over the cases above the windows of the
lanes spread from 12 to 14 codes. The window of 11 to 23 is the peak-distortion one. The case and its judge stay
as they are; the miss is listed under logic_failures in `signoff/pending`.

Every slicer of the normal start was left with a residual between -2.6 and 0 mV. The binary search keeps the highest
code at which a slicer still reads mostly ones, so it leaves up to one step below the offset rather than half a
step either side.
