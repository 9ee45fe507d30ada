Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who got only the
requirements and the plan. They worked concrete cases by hand and reported only faults that they could
show. A second reading of the plan and the specification added the cases P1 to P4; nothing was simulated
in either reading. The first transistor lane was reviewed by reading its netlists, benches and waveforms
and by short block runs (L1 to L9), and the change to the clock path that followed once more (A1 to A5). The trained lane, with every row met at
the four corners except the mid-code phase and one logic case, was reviewed by reading its netlists, RTL,
model, benches and the waveforms of a clean-clone CI run, by short single-corner block runs and by a lane run at
a crossed corner (T1 to T12). That review replaced the deskew loop and duty corrector, never built, with clock
alignment by the slicers, and the changed plan was read once more by hand calculation (C1 to C5). The release was
reviewed by reading what had changed since the trained lane and by a clean-clone CI run (V1 to V4), and the change
to the logic's structure and the benches' budgets that followed was read against the stock flow's source and the
lane bench (D1 to D4). The table keeps each failing case, its severity, the fix (or the reason for none), the
test or run that covers it, and its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - CTLE lvt pair fed at the line common mode (vdd/2) turns off on the outer levels at ss, -40 °C.
     - Blocks rows
     - Compensated res_high_po divider from each pad to vdd lifts the gates to (line + vdd)/2 and halves the swing.
     - ctle bench, ``rlm`` and ``tail_vds_mv``; row ctle_rlm
     - Fixed. RLM at least 0.990 and tail Vds at least 392 mV at the four corners (ctle bench, schematic).
   * - R2
     - Untracked CMOS delay of the clock path moves the mid-code sample out of the eye away from tt.
     - Blocks rows
     - Trim and buffers are current-starved and biased by a delay-locked replica of the 1 ns period. Untracked delay under 120 ps, trim span at least 250 ps.
     - clock bench, ``mid_phase_error_ui``; row clock_mid_phase
     - Open. The starved, delay-locked trim did not hold the mid code: with clkb counted it misses by 0.199, 0.235 and 0.171 UI at ss_hot, ss_cold and ff_cold (lane bench, signoff sim on b7f9572). Read only once each code had settled, the four-stage trim missed 250 ps at tt and both slow corners; seven lightly loaded stages with plain buffers now span 296 to 426 ps. The architecture replaces this path by clock alignment by the slicers (T2). Pending (clock_mid_phase).
   * - R3
     - Offset calibration cannot see the outer slicers through the decode, so the joint search steers both trims wrong.
     - Blocks rows
     - The decode's calibration select routes (t2, t0) to (b1, b0).
     - decode circuit; logic bench case with outer offsets of opposite sign
     - Fixed. The decode's select is the lane pin ``sel``, apart from the CTLE's ``cal``, so the zero slicers are trimmed at zero input with b1 = t1 and the outer slicers through (t2, t0). The logic bench's case outer_opposite_sign leaves the outer slicers within 1.6 mV (logic bench on the model, 97e8597).
   * - R4
     - CTLE poles budgeted at tt fall below the limits at ss_hot.
     - Blocks rows
     - Design at tt for a degeneration pole of 2.1 GHz and an output pole of 2.5 GHz.
     - ctle bench at all four corners; rows ctle_pole_degen, ctle_pole_out
     - Fixed. Degeneration pole at least 1.71 GHz and output pole at least 2.42 GHz at the four corners (ctle bench, schematic).
   * - R5
     - Receive words are a rotation of the sent words, a trim jump makes a runt, and the word clock crossing is unsafe.
     - Blocks data transfer
     - RX divider reset synchronised to the trimmed clock, trim walks one LSB per word, 8-entry Gray FIFO, alignment step.
     - lane bench compares by position; logic bench case with random divider start
     - Fixed. The RX divider releases its reset through a two-stage synchroniser, the trim walks one LSB per word in the lane's word clock, each lane crosses through an 8-entry Gray FIFO reset after the walk, and alignment sets the barrel shift. The logic bench's cases divider_start_0_to_7 and divider_start_8_to_15 pass with 999 user words a lane and no error (logic bench on the model, 97e8597).
   * - R6
     - A skin-dominated channel leaves a post-cursor tail that one CTLE cannot remove.
     - Blocks rows
     - Fine-line trace with 5 Ω/mm DC resistance, fitted to -6.0 dB at 1 GHz.
     - channel check (Sdd21 and pulse against the FFT of Sdd21)
     - Fixed. Sdd21 is -6.00 dB at 1 GHz and the pulse agrees with the FFT of Sdd21 within 0.4 % of its peak (channel check). make sweep runs a skin-dominated variant (1 Ω DC, -6.0 dB at 1 GHz): the transistor lane stays error-free over 254 bits but the opening where the slicers sample falls to 12.0 mV and the model disagrees by 34.8 % (doc/sweep.md), as this finding predicted.
   * - R7
     - The eye search can start outside the eye and report its start code as an edge.
     - Blocks rows
     - Each bisection tests its start point, with a coarse VT scan as fallback, and empty windows are flagged.
     - logic bench case; row training_lanes
     - Fixed. Each bisection tests its start point and falls back to a coarse scan, and a lane with an empty window at every code is flagged. The case start_outside_eye trains all 8 lanes at the normal start's codes in 140.0 µs, and training_lanes is 8 at the four corners (logic bench under Verilator, and model bench, a15e800). With the slicer's aperture in the model case that case's judge fails, because lane 0 keeps a window one code narrower at each edge than the normal start, within the noise at the model's worst-case eye edges; it stays as a listed miss (doc/failures.md).
   * - R8
     - CI CPU time did not close.
     - Can block CI
     - Lane from its operating point, capped patterns, one-run mismatch searches, faults on short benches.
     - lane script prints its CPU time; CI prints every bench's
     - Partly fixed. The logic runs under Verilator (2776 CPU seconds under Icarus before). In the CI run of eb3e6e3, on an idle machine, the lane bench took 598 to 635 CPU seconds at tt and the slow corners and 1263 at ff_cold with the block benches, model and training, and CI took 1729 s on 8 cores. In the CI run of 5498b46, with the slicer mismatch run holding 4 of the 8 cores, the lane benches took 1004 to 2049 CPU seconds and CI 3558 s and 13,056 CPU seconds, and the logic bench 694 s. Three changes to the lane's transient were tried and not kept (doc/failures.md). CI prints each bench's CPU time and its own. The lane's budget and CI's time are pending, and the logic's flow, which took about 165 CPU-minutes without finishing, is kept out of CI.
   * - R9
     - Static clock-phase errors were missing from the timing budget.
     - Degrades margin
     - CML-to-CMOS corrects duty cycle to 50 ±1 %, eye width designed to 0.45 UI.
     - model timing margin; row timing_margin
     - Open. clkb rises from a falling edge and the mid code misses by up to 0.291 UI with clkb counted. The model's timing margin at 1e-12, which states 1.2 to 1.3 mV rms noise and 2 ps rms jitter, is 0.166 UI at ss_cold and 0.216 to 0.344 UI elsewhere (model bench in the CI run of 5498b46). Clock alignment by the slicers replaces the duty corrector (T2, T3). Pending (clock_alignment).
   * - R10
     - DRC and LVS were judged nowhere.
     - Leaves a check unjudged
     - The drawn CTLE gets its own configuration of kind analog.
     - layout fault on that configuration
     - Fixed. The CTLE is drawn by layout/ctle.py and signed off by signoff/ctle.toml (kind analog): no DRC error in Magic or KLayout, LVS matches 35 devices and 12 ports, the locked boost row is met on the extraction at both slow corners, and the layout fault (bank switch drains left open) fails LVS (CI runs of b9e165e and eb3e6e3). Every lane, ctle, model, slicer and clock bench of signoff/iwashi.toml simulates the extraction, and every row met before still holds there.
   * - P1
     - A PRBS cannot fix the word boundary. PRBS7 word N+24 equals word N seen three symbols late, so every barrel shift passes and user words arrive split across two transmitted words.
     - Blocks data transfer
     - Alignment uses a word that differs from all of its symbol rotations, sent after the PRBS, and the barrel shift is set from it. User words are checked from every divider start state.
     - logic bench case (planned); the lane bench aligns on a preamble that is not PRBS
     - Fixed. The alignment word differs from each of its symbol rotations, and the logic bench checks user words word by word from all 16 divider starts (cases divider_start_0_to_7 and divider_start_8_to_15, on the model, 97e8597).
   * - P2
     - A lane that receives constant zeros passes the self-seeded PRBS checker, so training ends with VT at half the outer level.
     - Degrades margin
     - The checker counts an error whenever seven successive received bits are zero, which PRBS7 never holds. Training waits or flags the lane.
     - logic bench case with a transmitter that starts late or never (planned)
     - Fixed. The checker counts an error on seven successive zero bits. The case transmitter_never flags the idle lane and trains the other 7, and the logic fault that drops the rule is caught by it.
   * - P3
     - The receive logic's 125 MHz clock had no defined source. A local clock 100 ppm off overflows the 8-entry FIFO in about 160 µs.
     - Blocks data transfer
     - The common receive 125 MHz clock is divided from the forwarded clock ahead of the lane trims.
     - logic bench with the local transmit clock offset in frequency (planned)
     - Fixed. The lane pin ``clk125_rx`` divides the forwarded clock ahead of the trims, and the case local_clock_100ppm passes with the local transmit clock 100 ppm off the forwarded clock, its user words checked word by word (logic bench on the model, 97e8597).
   * - P4
     - Eye width taken wherever any vertical opening exists overstates it. A fixed-threshold slicer sees 0.33 UI where the moving threshold reports 0.50 UI.
     - Passes a failing row
     - Each eye's width is measured along its own threshold (+VT, 0 or -VT), and the three heights at one common sampling phase.
     - ``tests/test_eye.py`` holds the worked case; the lane bench uses this measurement
     - Fixed. The worked case gives 0.333 UI for the upper eye in the test, and the lane reports widths along fixed thresholds.
   * - L1
     - At ss_cold the untracked receiver and converter delay puts the mid code 0.217 UI off the eye centre (0.235 UI through the real clock driver), and phase B sits 47 ps early.
     - Blocks rows
     - A deskew loop holds receiver, converter, trim and buffers to one period through replicas, and a T/4 stage moves the edge to the eye centre.
     - clock bench, ``mid_phase_error_ui`` for clk and clkb; row clock_mid_phase
     - Open. The deskew loop, duty corrector and T/4 stage were built and not kept, because they lost the trim span and gave 0.461 UI at ss_hot (doc/failures.md). With clkb counted the mid code misses by 0.153, 0.291 and 0.109 UI at ss_hot, ss_cold and ff_cold (clock bench, schematic, 745a0fd). Training finds its own delay code, so the lane does not rely on the mid code. Pending.
   * - L2
     - clk is high for 410 to 419 ps at ss_hot, and a 298 ps StrongARM plus a 125 ps latch lose phase A decisions within about 30 mV of a threshold.
     - Blocks rows
     - Duty corrector to 50 ±1 %, SR latch at most 60 ps.
     - slicer bench ``latch_delay_ps`` and ``decision_margin_ps``; the lane at trained codes
     - Partly fixed. The SR latch takes 55.8 to 59.3 ps and the slicer 191 to 196 ps at ss_hot at the lane's conditions, so a 25 mV decision lands 239 to 252 ps before clk falls with a 500 ps high phase (slicer bench, schematic). The duty corrector is not built. The lane's 3 errors at ss_cold came from training the delay on the clock's edge rather than on where the StrongARM samples; the model now adds the slicer's aperture delay (49.6 to 64.4 ps, aperture bench), and the lane is error-free at the trained codes at the four corners, with the slicers sampling within 0.13 UI of the eye's best phase (lane bench, schematic, signoff sim on 7c1f2cb and a15e800). Pending for the duty corrector.
   * - L3
     - The CTLE's output common mode spreads from 1.07 to 1.49 V, and the slicer is benched at 1.4 V with an ideal source.
     - Misleading figures
     - A res_high_po replica of the load sets the tail current, and the slicer bench takes the lane's common mode, impedances and clock edge.
     - ctle bench ``out_cm_v``; slicer bench; rows slicer_trim_range and slicer_offset
     - Fixed. The output common mode is 1.28 to 1.42 V at the four corners and the crossings (ctle bench), and the slicer bench drives the slicer from the front end's own common mode and impedances. Trim range at least 48.8 mV and trimmed offset at most 6.15 mV over 20 samples a corner (slicer bench, schematic).
   * - L4
     - Top-code boost is 4.46 dB where slow transistors meet low-resistance poly.
     - Blocks rows at a crossing
     - Raise gm·R_S until that crossing reaches 6 dB with the degeneration pole at 1.5 GHz or above.
     - crossed-corner bench (``make crossings``)
     - Fixed. 6.22 dB with the degeneration pole at 2.29 GHz at ss, 125 °C, 1.71 V with res and cap low (ctle bench at that crossing, schematic). The margin is 0.22 dB.
   * - L5
     - The CTLE bench loads the CTLE more lightly than the lane, so the output pole reads 2.415 GHz where the lane's load gives 1.935 GHz.
     - Misleading figure
     - One route estimate in one file, and the bench loads the CTLE as the lane does.
     - ctle bench; row ctle_pole_out
     - Fixed. circuits/route.sp is used by the lane, the ctle bench and the pulse bench, and the ctle bench holds three slicers evaluating. Output pole at least 2.29 GHz (ctle bench, schematic).
   * - L6
     - DAC full scale is 343 mV at ss_cold, and the ±VT pair's common mode moves up to 49 mV off vcm_ref.
     - Misses the specification
     - Both half spans from one current through matched resistors centred on vcm_ref.
     - DAC bench (``benches/dac.sp``)
     - Fixed. Full scale 413 to 462 mV, monotonic, common-mode error at most 2.3 mV at the four corners, and 412 to 442 mV at the crossings (dac bench, schematic).
   * - L7
     - After a 20 ns reset the DLL's capacitor sits where the replica has no edges at ss_cold, lock is not a lane pin, and the bias ripples 4 to 7 mV.
     - Blocks start-up
     - A stated minimum reset width, lock on a lane pin, equal detector edges, a quarter of the pump current.
     - lock bench from 0 V at every corner
     - Partly fixed. The DLL's lock is the lane pin ``dll_lock``, and the pin table states a minimum ``rst_rx`` width of 160 ns. From a discharged capacitor the DLL locks within 497 to 668 ns at the four corners in both power-up states of its decision latch, while 40 ns of reset at ss_cold never locks (``make dll-startup``, schematic, 498433f). The detector and pump are unchanged, so the bias still ripples 4.0 to 5.6 mV and the replica sits 17 to 33 ps ahead. Pending for the ripple.
   * - L8
     - Demux A samples the divider state on the edge that launches it, with 7 to 12 ps of margin.
     - Blocks data transfer
     - A latch open while clk is low retimes ck2 and ck4 ahead of demux A.
     - receive digital bench at four corners with 20 ps of extra clock delay
     - Fixed. The latch sits in the receive divider, and the demux hold margin is at least 427 ps with 20 ps of extra clock route at the four corners (benches/rx_digital.sp, schematic).
   * - L9
     - bits_compared cannot fail, the eye height overstates the margin at the clock, the lane's sampling functions are untested, make lane hides a failing lane, the channel is checked against its own ladder, and the lane's tolerance is unchecked.
     - Misleading figures
     - Count judged symbols, print the opening at the clock, known-answer tests, Makefile fixes, a check against the distributed line, and a tight-tolerance replay.
     - pytest; the lane log; ``make replay``
     - Fixed. bits_compared counts judged symbols, ``opening_at_clock_mv`` is printed, the lane script's functions have tests in both orders, make lane passes the lane's status and takes CORNER=ss, the ladder is within 0.0053 dB of the distributed line to 2 GHz and its pulse within 1.0 % of the line's FFT (pytest), and the replay of the slicers at reltol 1e-4 matched all 381 decisions of the tt lane (make replay on a lane run at hand-set codes).
   * - A1
     - With the first lane's padded buffers the deskew loop's fixed part exceeds one period, so it has no lock point.
     - Blocks rows
     - Plain buffers inside the loop, a line of 100 to 400 ps, and a rail flag.
     - clock bench, deskew control and rail flag
     - Dropped. The deskew loop was built and not kept (L1), and the architecture replaced it with clock alignment by the slicers (T2).
   * - A2
     - Even locked, the mid code lands 77 ps early at ss_hot.
     - Blocks clock_mid_phase
     - The real-path stage sized to T/4 plus the attenuator's and the CTLE's delay.
     - clock bench for clk and clkb
     - Dropped with the deskew loop (T2).
   * - A3
     - A duty corrector that moves the converter's threshold shifts the rising edge too.
     - Degrades margin
     - Move only falling edges, in a stage that the replica copies.
     - clock bench, edges and duty
     - Dropped. The clock reached the buffers 55 to 66 % high, so a falling-edge corrector alone could not reach 50 % (doc/failures.md). With clkb from its own tap the duty no longer enters the sampling instant (T3).
   * - A4
     - Training waited for a deskew lock that no port carried.
     - Blocks training
     - Deskew lock and rail on lane pins, and a logic bench case where the loop never locks.
     - logic bench case deskew_never_locks
     - Fixed in the logic. Every lane is flagged for lock at 50 µs when the deskew loop never locks (logic bench on the model). The lane itself has no deskew loop, so it carries no such pins.
   * - A5
     - The lane's 110 ns cannot settle loops that lock in microseconds, and only the DLL is preset.
     - Misleading figures
     - Preset every loop capacitor from a lock run of the clock path at the corner.
     - lane log
     - Fixed for the loops the lane has. The DLL is its only loop, and the lane presets it from the lock bench at the corner and prints the preset.
   * - T1
     - The clock bench times the data from its own pad, leaves out the slicer's aperture and the pad skew, and drives the clock lane from an ideal source, so the mid code sits about +0.10 UI off where the slicers sample at tt, +0.23 at ss_hot and +0.39 at ss_cold, against the 0.024, 0.148 and 0.291 UI it reports.
     - Misleading figure
     - Drive the clock lane through clkdrv with the lane's loads, time both lanes from the clock-pad crossing, and take the sampling instant as the edge at the slicer pin plus the measured aperture.
     - clock bench, ``mid_phase_error_ui`` after clock alignment; row clock_mid_phase
     - Open. The clock bench is unchanged and comes with clock alignment. Pending (clock_mid_phase, clock_alignment).
   * - T2
     - Only the trim is tracked, and CMOS delay doubles from ff_cold to ss_cold, so no open-loop path or replica loop holds the mid code within 0.1 UI. The aperture alone is 43 to 64 ps.
     - Blocks clock_mid_phase
     - Clock alignment by the slicers: a tapped DLL in the real path, per phase a tap select, fine trim and delay trim, and a training step in which each phase's zero slicer finds the crossing.
     - clock bench at the corners and crossings; lane at crossed corners
     - Open. Built on a development branch that was never merged and is not kept, so not in this release (development runs): read at boost code 0 the mid code sits within 0.039 UI of the eye centre at the four corners and the delay trim's own cell spans 295.3 to 391.2 ps (clock bench, schematic, 84268ea and the CI run of 14a4af5), and the lane at ss_hot is error-free at the codes that the logic found, but that CI run ran out of memory before it finished. Pending (clock_alignment).
   * - T3
     - clkb samples from a falling edge (clk 40.3 % high at ss_cold in the lane), and the model trains on the clock bench's phases, so phase A keeps 44 ps to the middle eye's late edge where the model claims 83 to 88 ps.
     - Degrades margin
     - clkb from its own tap four taps after clk's. The lane prints each phase's time to the edges of the open span, compared with the model's.
     - lane, ``phase_a_margin_ps`` and ``phase_b_margin_ps``
     - Open. On a development branch, never merged and not kept, clkb came from its own tap and the lane prints each phase's margin beside the model's, not run yet because the clock bench gives no figure. Pending (clock_alignment).
   * - T4
     - The benches measure the DLL's vctl while vbp and vbn ripple 8 to 14 mV, and the replica locks 20 to 33 ps early through unequal detector edges.
     - Degrades margin
     - Equal stages ahead of both detector inputs, a pump that drops to a quarter once locked, decoupling on vbp and vbn, ripple of vbp and vbn printed.
     - DLL lock and start-up benches
     - Open. The tapped DLL of a development branch, never merged and not kept, had equal detector inputs, a quarter pump once locked and decoupling on vbp and vbn, and ripples within 2 mV except at ss_cold (3.44 and 2.69 mV, make dll-startup on eded7a5). Pending (dll_ripple).
   * - T5
     - Benches preset the DLL from a table keyed on the supply or a sense diode, so the lane and clock benches fail or misread at a crossed corner.
     - Bench fails off the corners
     - Each bench script takes the DLL's voltage from one lock run from a discharged capacitor at the same corner.
     - lane and clock benches at a crossed corner
     - Open, with clock alignment. The sweep found the present clock bench without a figure at tt and 1.89 V. Pending (clock_bench_any_corner).
   * - T6
     - Offset calibration keeps the floor code, so every slicer ends up to one trim step low, and the lane's opening at the clock is taken about the DAC's thresholds (97.6 mV reported where the real thresholds give 87.7 mV at tt).
     - Degrades margin
     - Keep the code whose majority lies nearest half, in the logic and the slicer bench, and take the opening about each slicer's real threshold.
     - logic bench calibration cases; lane figure
     - Open, not fixed in this release.
   * - T7
     - After a sequencer reset the write side of the receive FIFO is released up to 12 ns before the read side, so it can start 8 words ahead, and a delay walk then corrupts words with slip at 0.
     - Blocks data transfer
     - Release both sides from the read side's synchronised reset, flag slip both ways, sweep the release instant in the unit bench.
     - FIFO unit bench
     - Open, not fixed in this release.
   * - T8
     - Each VT edge rests on one noisy point, start_outside_eye is judged against a run with other noise seeds, and the delay loop averages an end code as an edge (code 4 at ss_cold, 0.159 UI of model margin against 0.331 at code 0).
     - Misleading figure, degrades margin
     - Judge on codes against a reference with the same seeds, take an edge once its neighbour is clean twice, bisect the delay again at a VT one code inside the window where an edge lies beyond the span.
     - logic bench cases, with an ss_cold model case
     - Open. The listed miss start_outside_eye stays. Pending (logic_failures).
   * - T9
     - The logic bench trains on a stale model case (2.6 mV trim step where 5.07 mV is measured, old clock phases, pulses from before the CTLE was drawn).
     - Misleading figure
     - The logic bench measures its model from the block benches at the corners it runs.
     - logic bench log
     - Open, not fixed in this release.
   * - T10
     - One lane with no eye holds train_done to about 214 µs, because the eye search restarts until its 200 µs time-out after the far transmitter's PRBS was seen.
     - Blocks the training row in that case
     - Flag such a lane after one pass over the boost codes, with the time-out near 130 µs.
     - logic bench case with one lane's eye closed
     - Open, not fixed in this release.
   * - T11
     - Checks that cannot fail and regressions that go unlisted: a constant outputs_checked, rx_valid from trained, a pending logic row that would also cover new failures, the mid-code row pending at tt where it is met, an untested argmin in the budget, rtl-test outside CI, and crossings and reset judged by the project's own scripts.
     - Misleading figures
     - Count checked outputs, rx_valid from lane_ok, project rows for the logic bench's unlisted failures and for the mid code at tt, the tested worst-eye function, rtl-test in CI, crossings through signoff and a reset script that fails only on a failed simulation.
     - pytest, CI log
     - Partly fixed. The reset bench counts the output bits it checked (801) and benches/reset.sh fails only on a failed simulation; the logic bench prints its failures outside the listed miss, held at 0 by the row logic_failures_unlisted; clock_mid_phase_tt holds the mid code at tt; model/budget.py uses the tested worst-eye function; CI runs make rtl-test; the crossed corners run through signoff sim on benches/crossings.toml, and the project's own judge is gone. rx_valid still follows trained, not lane_ok.
   * - T12
     - ``make lane`` on a fresh clone stops for want of the CTLE's GDS, the documents quote figures from different runs, the slicer bench loads the slicer 20 to 30 fF lighter than the lane, and synthesis keeps one reset inverter per flip-flop.
     - Misleading, blocks use
     - A rule for the GDS, every figure from one named run, the slicer bench's loads from the route, and ``opt`` after the flip-flop mapping.
     - fresh clone running make lane; README against the CI log
     - Partly fixed. Every bench target builds the CTLE's GDS by its own rule, and make test and make lane ran to the end in a fresh clone with nothing built; make rtl runs opt after the flip-flop mapping; the README, the pending list and the datasheet take their figures from one named CI run. The slicer bench still loads the slicer lighter than the lane.
   * - C1
     - The tapped DLL can stay at its shortest delay when that is below the clock's high time (414 to 437 ps at ff_cold with stages as fast as the trim's), because the arbiter then reads late.
     - Blocks every row at ff_cold
     - Until the detector's first early decision the pump may only lengthen the delay. Shortest delay under T with margin at ss_cold, longest under T plus the high time.
     - DLL start-up bench at the four corners and the fast crossings
     - Open. On a development branch, never merged and not kept, the pump only lengthened the line until the first early decision, and ff_cold locks from a shortest delay of 442 ps (make dll-startup on eded7a5). The longest delay is 1988 ps at ss_hot, over T plus the high time. Pending (clock_alignment).
   * - C2
     - A clean-run scan finds no edge for about 28 % of phases at tt and cannot tell the two symbols apart, so phase B can settle on phase A's symbol.
     - Blocks training_lanes
     - Align on the crossing: step the taps, bisect the crossing's edges with the fine code from one tap, set phase A two taps after the middle and phase B four taps after A, taps modulo 8.
     - logic bench cases (crossing between taps, next to the wrap, phase B offset)
     - Open. Built in the logic on a development branch, never merged and not kept, and passed by its logic bench cases on the model, not released. Pending (clock_alignment).
   * - C3
     - Six fine codes make one tap only at a 312 ps span, odd taps are inverted, and the DLL's static error makes the gap from tap 7 to tap 0 143 to 154 ps, so the middle can land 46 ps off.
     - Degrades margin, misleading figure
     - Bisect both edges from one tap, invert the odd taps in the tap select, hold the DLL's static error within 10 ps.
     - clock bench, fine step, tap spacing, gap from tap 7 to tap 0
     - Open. On a development branch, never merged and not kept, both edges were bisected from one tap and the tap select inverts the odd taps, and the taps reach the slicer pin within 5.9 ps of T/8 at tt and 8.2 ps at ss_cold (clock bench on 244c2c4), but over 20 mismatch samples the gap from tap 7 to tap 0 spans 105 to 164 ps (make dll-mc on 28a8bf1). Pending (clock_alignment).
   * - C4
     - Tap and fine changes while the clock runs make runts, and repeated tap scans drain the FIFO.
     - Blocks training_lanes, clock_mid_phase
     - One tap and one fine LSB a word, retimed while both taps are low, and a FIFO reset on every step and after the last one.
     - clock bench and lane with tap steps; logic bench stream-wait case
     - Open. On a development branch, never merged and not kept, the logic moved one tap and one fine code a step and resets the FIFO on each, and the tap select retimes its select, but its output moves 4.05 to 5.05 ns after the select, longer than a word. Pending (clock_alignment).
   * - C5
     - At 0.78 µs a point the worst case reaches 213 µs, and a clock bench that locks the DLL itself costs 149 to 182 CPU seconds twelve times in CI.
     - Blocks training at its worst case, misleading budget
     - Start each boost code from the window before it, measure every code in one transient, and lock the DLL once a bench script.
     - logic bench worst-case training time; CI log
     - Open. On a development branch, never merged and not kept, each boost code started from the window before it (worst case by count about 155 µs, logic bench on the model) and the clock bench measures every code in one transient after one lock run, but it costs about 27 CPU-minutes a corner. Pending (clock_alignment).
   * - V1
     - Clock alignment by the slicers was built on a branch that never reached main, and the README and pending list quoted that branch's figures from a CI run that never finished.
     - Blocks clock_mid_phase, the work can be lost
     - Land in steps on main, each with CI green and its unmet rows pending. Figures in the README and the pending list come from CI runs of commits on main, and a branch's figures are development runs in doc/failures.md.
     - each step's clean-clone CI; row clock_mid_phase
     - Open. The branch was never merged and is not kept, so its parts must be built again on main. The README, the pending list and this table now call its figures development runs. Pending (clock_alignment, clock_mid_phase).
   * - V2
     - Benches spent twice what CI can give (lane 1116 to 2212 CPU-s a corner, the ff_cold transient at 10.2 Newton iterations a point), the block benches and training ran eight times, and eight benches at once ran out of memory.
     - Blocks landing
     - A budget per bench, printed with its peak memory. The DLL's loop voltage from its bisected lock point and a short checked settle. The ff_cold lane's Newton failures mended in the circuits. The training rows from the lane bench, so the model bench runs at one corner.
     - CI log of each bench's cpu_s and peak_mb and of CI's wall and CPU time
     - Partly fixed. Every bench prints cpu_s and peak_mb, and .ci/run lists them with its own wall and CPU time. The DLL's voltage is bisected on the open line and settled in the closed loop at each corner, the training and clock rows come from the lane bench, and the model and clock benches run at one corner each. In the CI run of 0f15ceb the lane took 593 to 629 CPU-s at tt and the slow corners and 1259 at ff_cold, no bench held more than 2095 MB, and CI took 2400 s with the flow. The ff_cold lane still rejects 413 time points (doc/failures.md). Pending (lane_cpu_budget).
   * - V3
     - The flat logic (38,139 cells) could not be routed within any CI budget and missed setup at the slow corner by 1.52 ns.
     - Blocks the six flow rows
     - One lane block hardened once and placed eight times by the top, with every boundary signal registered on both sides, the read-back registered and the time-out and window compares registered a cycle ahead.
     - flow bench in signoff/iwashi.toml, its six rows and its CPU by stage
     - Open. The logic is split and its boundary and read-back are registered (make rtl on dca2fb8: 40,438 cells, one lane block 4,766), and the lane block routes with no violation and meets both corners. In the CI run of 4791761 four of the six flow rows are met, while the top's transmit word misses its output budget at the slow corner by 0.610 ns and its detailed route ends with 335 antenna violations on the long channel wires, in 98 CPU-minutes. Pending (flow_setup_slow, flow_violations).
   * - V4
     - The slicer's trim covers only about 3.2 sigma of its offset at ss_cold, so about 5 % of 8-lane groups hold a slicer that calibration must flag.
     - Degrades yield
     - A trim range of at least 4.5 sigma at every corner from a wider trim, with a step of at most 6 mV.
     - make slicer-mc, range in sigma and the fraction of groups beyond it
     - Open, not fixed in this release.
   * - D1
     - The stock BLOCKS rule reads a typical Liberty view that a block hardened with CORNERS = slow fast does not write, sky130hd leaves a block's corner views out of the corner lists, and one abstract session writes the slow corner's delays into the fast view.
     - Blocks the six flow rows
     - The flow script hardens the block at both corners, writes each corner's view in a run of its own, gives the top the block's slow and fast views in its corner lists and a typical name for synthesis, and prints each figure as the worse of the block's run and the top's.
     - flow bench, the block's slack printed beside the top's
     - Fixed in the flow script. The block runs first, each corner's view is written in a session of its own and checked by its nominal voltage, the slow view is copied under the typical name for synthesis, the top's corner lists carry the block's views, and every flow figure is the worse of the block's and the top's. The rows stay open with V3.
   * - D2
     - The lane's budget was below the sum of its parts, and with clock alignment the clock deck would run fifteen times in CI.
     - Blocks CI
     - The lane is budgeted at 1,100 CPU-s a corner today and 1,300 with clock alignment. The lane bench prints the clock rows from the deck that the model reads, and the clock bench runs alone at one corner for its fault.
     - CI log of each bench's CPU and CI's wall time
     - Partly fixed. The lane bench prints the clock rows from the deck that the model reads, the model bench runs at tt (CI run of 707e11d), and the clock bench at ss_hot, where the seven-stage trim spans least. The lane at ff_cold is over its budget (V2).
   * - D3
     - A failed transient voids the training rows, which the lane bench prints.
     - Misleading figure, accepted
     - None. A failed transient fails the PRBS rows, which are met, and the training figures stay in the bench's log.
     - lane rows
     - Accepted. The lane bench prints train_us, lanes_trained and timing_margin_ui before the transient.
   * - D4
     - The hardened block's abstract carries no antenna gate area, so nets that reach only block inputs pass the top's antenna check while the GDS breaks the rule.
     - Misleading figure
     - The top reads a run-time copy of the block's LEF with an antenna gate area on each input, and its repair works on those nets.
     - flow bench, route violations with antennas counted
     - Fixed in the flow. Each block input of the top's copy of the abstract carries the gate area of the cells it drives inside the block, 0.126 to 0.852 µm² (flow/gate_area.py), and the top's repair works on those nets. The top still breaks the rule on 335 of its long channel wires (CI run of 4791761). Pending (flow_violations).
