Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who got only the
requirements and the plan. They worked concrete cases by hand and reported only faults that they could
show. A second reading of the plan and the specification added the cases C1 to C4; nothing was simulated
in either reading. The table keeps each failing case, its severity, the fix (or the reason for none), the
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
     - Open. In the clock bench (schematic, CI run), met at tt (0.04 UI) and ss_hot (0.06 UI). The untracked delay spreads from 119 to 227 ps, so ss_cold (0.22 UI) and ff_cold (0.13 UI) miss. Pending.
   * - R3
     - Offset calibration cannot see the outer slicers through the decode, so the joint search steers both trims wrong.
     - Blocks rows
     - The decode's calibration select routes (t2, t0) to (b1, b0).
     - decode circuit; logic bench case with outer offsets of opposite sign
     - Fixed in the decode circuit. The logic bench case waits for the logic. Pending.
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
     - Partly built. The RX divider releases its reset through a two-stage synchroniser, and the lane bench compares by position. The trim walk, FIFO and alignment wait for the logic. Pending.
   * - R6
     - A skin-dominated channel leaves a post-cursor tail that one CTLE cannot remove.
     - Blocks rows
     - Fine-line trace with 5 Ω/mm DC resistance, fitted to -6.0 dB at 1 GHz.
     - channel check (Sdd21 and pulse against the FFT of Sdd21)
     - Fixed. Sdd21 is -6.00 dB at 1 GHz and the pulse agrees with the FFT of Sdd21 within 0.4 % of its peak (channel check). The skin-dominated variant of make sweep is not built. Pending.
   * - R7
     - The eye search can start outside the eye and report its start code as an edge.
     - Blocks rows
     - Each bisection tests its start point, with a coarse VT scan as fallback, and empty windows are flagged.
     - logic bench case; row training_lanes
     - Open. Waits for the logic. Pending.
   * - R8
     - CI CPU time did not close.
     - Can block CI
     - Lane from its operating point, capped patterns, one-run mismatch searches, faults on short benches.
     - lane script prints its CPU time; CI prints every bench's
     - Partly met. In the CI run of the lane bench (schematic), with device bypass off, the lane takes 464 to 478 CPU seconds at tt and the slow corners and 816 at ff_cold, against 480. The block benches stay under a CPU-minute a run. CI prints each lane run's CPU time. Pending.
   * - R9
     - Static clock-phase errors were missing from the timing budget.
     - Degrades margin
     - CML-to-CMOS corrects duty cycle to 50 ±1 %, eye width designed to 0.45 UI.
     - model timing margin; row timing_margin
     - Open. The converter gives 47.2 % duty at ss_cold, and the timing margin waits for the model. Pending.
   * - R10
     - DRC and LVS were judged nowhere.
     - Leaves a check unjudged
     - The drawn CTLE gets its own configuration of kind analog.
     - layout fault on that configuration
     - Open. The CTLE is not drawn yet. Pending.
   * - C1
     - A PRBS cannot fix the word boundary. PRBS7 word N+24 equals word N seen three symbols late, so every barrel shift passes and user words arrive split across two transmitted words.
     - Blocks data transfer
     - Alignment uses a word that differs from all of its symbol rotations, sent after the PRBS, and the barrel shift is set from it. User words are checked from every divider start state.
     - logic bench case (planned); the lane bench aligns on a preamble that is not PRBS
     - Not built yet. The rule stands in the lane logic's description and on the pending list.
   * - C2
     - A lane that receives constant zeros passes the self-seeded PRBS checker, so training ends with VT at half the outer level.
     - Degrades margin
     - The checker counts an error whenever seven successive received bits are zero, which PRBS7 never holds. Training waits or flags the lane.
     - logic bench case with a transmitter that starts late or never (planned)
     - Not built yet. The rule stands in the lane logic's description and on the pending list.
   * - C3
     - The receive logic's 125 MHz clock had no defined source. A local clock 100 ppm off overflows the 8-entry FIFO in about 160 µs.
     - Blocks data transfer
     - The common receive 125 MHz clock is divided from the forwarded clock ahead of the lane trims.
     - logic bench with the local transmit clock offset in frequency (planned)
     - Not built yet. The rule stands in the lane logic's description and on the pending list.
   * - C4
     - Eye width taken wherever any vertical opening exists overstates it. A fixed-threshold slicer sees 0.33 UI where the moving threshold reports 0.50 UI.
     - Passes a failing row
     - Each eye's width is measured along its own threshold (+VT, 0 or -VT), and the three heights at one common sampling phase.
     - ``tests/test_eye.py`` holds the worked case; the lane bench uses this measurement
     - Fixed. The worked case gives 0.333 UI for the upper eye in the test, and the lane reports widths along fixed thresholds.
