# Lane logic

The lane logic is not written yet. This page holds the rules that it must follow, so that the RTL, its bench
and the model are written against them. Until it exists, the lane runs at the hand-set codes of
`benches/lane_codes.toml`.

## Clocks

The logic runs at 125 MHz for 8 lanes. Each lane's 16-bit receive word at 250 MHz is written into an 8-entry
FIFO with Gray pointers from that lane's receive word clock, which follows the lane's delay trim. The common
receive 125 MHz clock that reads every FIFO must be divided from the forwarded clock ahead of the lane trims.
It must never be the receiving die's own transmit clock, because the two dies need not share a reference, and a
100 ppm offset would use up a half-full FIFO in about 160 µs. The logic bench must run with the local transmit
clock offset in frequency from the forwarded clock.

The trim code moves one LSB per word, retimed to the trimmed clock, so that a change never makes a runt. The
FIFO is reset after the last trim change.

## Training

Training starts once the DLL reports lock. Offset calibration sets VT to 0, closes the CTLE's calibration
switches and binary-searches each trim over 64 words a step. The zero slicers are trimmed first in normal mode,
then the outer slicers in calibration mode, where the decode passes (t2, t0) on (b1, b0). A slicer whose output
keeps its sign at both end codes is flagged.

The eye search tests its start point before each bisection and falls back to a coarse VT scan (codes 8 to 56 in
steps of 8) when the start point has errors. A lane with an empty window at every boost code is flagged.

The PRBS checker seeds itself from the received bits. It must count an error whenever seven successive received
bits are zero, which PRBS7 never holds, so that a transmitter that holds its data at zero while its clock runs
cannot train a lane. Such a lane waits, and is flagged when its time-out runs out.

## Alignment

A PRBS cannot set the word boundary. Transmit word N starts at PRBS7 phase 32N mod 127, and since
32 × 24 = 6 × 127 + 6, a stream that starts three symbols late is itself a valid PRBS stream, so every barrel
shift passes the checker. Alignment must therefore send, after the PRBS, a word that differs from each of its
symbol rotations, and set each lane's barrel shift from it. The logic bench must check arbitrary user words from
every starting state of the receive divider.
