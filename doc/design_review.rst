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
     - STATE_R1
   * - R2
     - Untracked CMOS delay of the clock path moves the mid-code sample out of the eye away from tt.
     - Blocks rows
     - Trim and buffers are current-starved and biased by a delay-locked replica of the 1 ns period. Untracked delay under 120 ps, trim span at least 250 ps.
     - clock bench, ``mid_phase_error_ui``; row clock_mid_phase
     - STATE_R2
   * - R3
     - Offset calibration cannot see the outer slicers through the decode, so the joint search steers both trims wrong.
     - Blocks rows
     - The decode's calibration select routes (t2, t0) to (b1, b0).
     - decode circuit; logic bench case with outer offsets of opposite sign
     - STATE_R3
   * - R4
     - CTLE poles budgeted at tt fall below the limits at ss_hot.
     - Blocks rows
     - Design at tt for a degeneration pole of 2.1 GHz and an output pole of 2.5 GHz.
     - ctle bench at all four corners; rows ctle_pole_degen, ctle_pole_out
     - STATE_R4
   * - R5
     - Receive words are a rotation of the sent words, a trim jump makes a runt, and the word clock crossing is unsafe.
     - Blocks data transfer
     - RX divider reset synchronised to the trimmed clock, trim walks one LSB per word, 8-entry Gray FIFO, alignment step.
     - lane bench compares by position; logic bench case with random divider start
     - STATE_R5
   * - R6
     - A skin-dominated channel leaves a post-cursor tail that one CTLE cannot remove.
     - Blocks rows
     - Fine-line trace with 5 Ω/mm DC resistance, fitted to -6.0 dB at 1 GHz.
     - channel check (Sdd21 and pulse against the FFT of Sdd21)
     - STATE_R6
   * - R7
     - The eye search can start outside the eye and report its start code as an edge.
     - Blocks rows
     - Each bisection tests its start point, with a coarse VT scan as fallback, and empty windows are flagged.
     - logic bench case; row training_lanes
     - STATE_R7
   * - R8
     - CI CPU time did not close.
     - Can block CI
     - Lane from its operating point, capped patterns, one-run mismatch searches, faults on short benches.
     - lane script prints its CPU time; CI prints every bench's
     - STATE_R8
   * - R9
     - Static clock-phase errors were missing from the timing budget.
     - Degrades margin
     - CML-to-CMOS corrects duty cycle to 50 ±1 %, eye width designed to 0.45 UI.
     - model timing margin; row timing_margin
     - STATE_R9
   * - R10
     - DRC and LVS were judged nowhere.
     - Leaves a check unjudged
     - The drawn CTLE gets its own configuration of kind analog.
     - layout fault on that configuration
     - STATE_R10
   * - C1
     - A PRBS cannot fix the word boundary. PRBS7 word N+24 equals word N seen three symbols late, so every barrel shift passes and user words arrive split across two transmitted words.
     - Blocks data transfer
     - Alignment uses a word that differs from all of its symbol rotations, sent after the PRBS, and the barrel shift is set from it. User words are checked from every divider start state.
     - logic bench case (planned); the lane bench aligns on a preamble that is not PRBS
     - STATE_C1
   * - C2
     - A lane that receives constant zeros passes the self-seeded PRBS checker, so training ends with VT at half the outer level.
     - Degrades margin
     - The checker counts an error whenever seven successive received bits are zero, which PRBS7 never holds. Training waits or flags the lane.
     - logic bench case with a transmitter that starts late or never (planned)
     - STATE_C2
   * - C3
     - The receive logic's 125 MHz clock had no defined source. A local clock 100 ppm off overflows the 8-entry FIFO in about 160 µs.
     - Blocks data transfer
     - The common receive 125 MHz clock is divided from the forwarded clock ahead of the lane trims.
     - logic bench with the local transmit clock offset in frequency (planned)
     - STATE_C3
   * - C4
     - Eye width taken wherever any vertical opening exists overstates it. A fixed-threshold slicer sees 0.33 UI where the moving threshold reports 0.50 UI.
     - Passes a failing row
     - Each eye's width is measured along its own threshold (+VT, 0 or -VT), and the three heights at one common sampling phase.
     - ``tests/test_eye.py`` holds the worked case; the lane bench uses this measurement
     - STATE_C4
