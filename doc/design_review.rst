==============================
Cuarta-flash design review
==============================

1 Result
========

The architecture plan was reviewed before any circuit was drawn, by reading and
hand calculation only. Every finding below was a fault shown with a concrete
failing case, and the plan was changed before the first cut. The table gives
each finding with the test or run that now covers it. A second reading of the
plan raised cases C1 to C3, which were run against the first cut. A review of
the landed first cut, by reading its netlists and simulating the whole
converter at ss and tt, raised C4 to C6. A review of the drawn converter,
with the extracted slice in all fifteen places, raised F4 to F9; F5 concerns
the cycle and is taken up with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reference pins fed through 25 ohm into two 2 kohm strings in parallel
       span 0.762 V, and comparator 15's full threshold crosses the +662.5 mV
       step at low resistors and -40 C (-1.75 LSB).
     - serious
     - Two 4 kohm strings (2 kohm at the pins), reference source of at most
       5 ohm, reference drop in the threshold budget.
     - staircase bench prints ``pin_span_v``; rows function and error_full at
       tt, ss and ff.
   * - R2
     - Full-range error taken from the bin centre, not the code, let a full
       threshold move only 12.5 mV toward mid-scale before a real 1.5 LSB miss.
     - serious
     - Error from the code alone, (D - 15.5) x 50 mV. Full thresholds moved
       25 mV away from zero on asymmetric taps of the full string.
     - ``tests/test_staircase.py``: a 13 mV shift toward mid-scale reports
       1.75 LSB on thresholds that are not moved and 1.25 LSB on the moved
       ladder; rows error_full and function at every corner.
   * - R3
     - Core track switches closed 0.2 ns after the latch fired, so the latch
       input collapsed or took the next sample's sign before a slow decision.
     - serious
     - Each slice tracks only after its own latch is done, or after a
       timeout.
     - decision bench, 5 mV samples each after full scale of the other sign,
       ss at -40 and 125 C; row decision_time.
   * - R4
     - Range latch given 0.15 to 0.25 ns and a deadline from an inverter
       chain, so at ss every range decision missed and all small inputs used
       the full ladder.
     - serious
     - StrongARM sized for the range path. The deadline is the done signal of
       a replica StrongARM fired with the range latches.
     - project row range_decision, margin at 15 mV overdrive at most -0.1 ns
       at tt, ss (-40 and 125 C) and ff.
   * - R5
     - No bench let a range decision miss the deadline, so a dead deadline or
       a mutex that granted neither ladder passed every row.
     - serious
     - Deadline bench with the input on the range threshold found in the same
       run.
     - project row deadline, wrong_selections 0 at every corner, judged
       against the range latch's state at the deadline.
   * - R6
     - Model agreement on 25 mV steps has 0.5 LSB resolution, equal to the
       limit.
     - serious
     - Two interleaved 64-step staircases, 12.5 mV apart.
     - not built yet; the agreement bench and row stand in the pending list.
   * - R7
     - The CI budget left out the trim ramps, the model searches and the
       planted faults, about 860 CPU-minutes.
     - serious
     - Searches inside one transient or by bisection, both range comparators
       in one deck, trim near its prediction only, faults counted.
     - measured CPU times in the verification record.
   * - C1
     - A range decision one sample late, or sampler memory, passes the
       staircase because only two steps use the other ladder and both give
       correct codes. In use 0 mV then +787.5 mV would give code 23.
     - serious
     - The phase generator takes the range latches' dual-rail outputs, which
       are both low in reset, so no decision of a previous sample is held.
     - project row range_jump, a 16-sample sequence jumping between full
       scale and small inputs, range and code of every sample, every corner.
   * - C2
     - With about 20 mV of imbalance the deadline replica's own latch offset
       (sigma about 14 mV at its input) can cancel it, moving the deadline late.
     - serious
     - The replica is driven with 100 mV, about 7 times the latch offset
       sigma that the review estimated, and its added delay comes from a
       following gate stage that delays only its rising edge.
     - project row deadline, 4 mismatch samples at tt, ss and ff.
   * - C3
     - The decision bench order +5 mV after +FS and -5 mV after -FS left the
       5 mV samples with no output edge, so the row timed full-scale
       decisions.
     - serious
     - Order -FS, +5 mV, -FS and +FS, -5 mV, +FS, each 5 mV sample timed on
       its own output edge, and a missing edge voids the run.
     - decision bench.
   * - C4
     - The 4 pF range reservoirs on G_9, G_22 and G_28 held the charge that
       the core plates draw from the full string, so at ss G_25 - G_8 was
       19.5 to 23.3 mV low at the core latch edge after full-range samples
       (error_full 1.25 LSB), and the range taps moved with the input history,
       which the trim bench could not see.
     - hidden margin loss
     - The range comparators hold on a string of their own with the
       reservoirs, fed from the same pins. The full string, still about
       18 mV short at the earlier core latch edge, became 2 kohm.
     - history bench: tap error of slices 4 and 12 after 0, -787.5, -787.5,
       -787.5 mV and the worst full pair (printed); project row
       range_in_converter, range threshold in the converter against the
       range path alone after full and reduced range.
   * - C5
     - The slices tracked for about 0.8 ns at ss while the input bus,
       pulled 260 to 290 mV toward mid-scale by the plates, recovers with
       about 0.3 ns, so +725 mV after -787.5 mV was stored 23.6 mV low.
     - hidden margin loss
     - Track phase lengthened by about 0.4 ns at ss: earlier range latch and
       core latch, ladder select lines two stages sooner, faster track
       gating, 8 um auto-zero switches.
     - project row sample_memory, at most 6.25 mV at tt, ss and ff (3.8 mV
       at ss, schematic).
   * - C6
     - The auto-zero window closed one delay stage before the input gates,
       leaving 30 to 65 ps at ss before the input gates kicked the plates.
     - hidden margin loss
     - The slice's auto-zero gate (0.84 to 2 um) and input gate drivers were
       upsized, so its auto-zero switches turn off sooner after the window
       closes.
     - project row bottom_plate_gap, at least 0.1 ns at ss (0.19 ns),
       printed at every corner.
   * - F4
     - The reduced string was still 32 x 125 ohm (4 kohm) beside the 1 kohm
       full string. In every reduced-range sample at ss slice 4's pair
       W_20 - W_12 read 42 mV toward mid-scale at the core latch edge, which
       moved reduced thresholds more than 37.5 mV and gave the nine bad
       staircase steps, error_reduced 1.25 LSB and the range-jump miss at ss.
       The history bench read the full string only.
     - serious
     - The reduced string is built like the full one, four 125 ohm units a
       segment (1 kohm). The history bench prints the worst tap pair error
       of both core strings against the measured pin span.
     - function, error_reduced, range_jump at tt, ss and ff; the history
       bench's ladder_error_full_mv and ladder_error_reduced_mv (printed).
   * - F6
     - The deadline bench took a range latch rail above half supply at the
       deadline as a decision. At ff in mismatch sample 1 both rails were
       within 40 mV of half supply, the phase generator gave the full ladder
       consistently, and the bench counted four wrong selections.
     - serious
     - A decided latch has one rail above 80 % of the supply and the other
       below 20 % at the deadline. Inside that band either ladder is
       correct when ladder, flag and slice decision agree and the other
       ladder never closed.
     - project row deadline at every corner and sample; the planted
       deadline fault.
   * - F7
     - With two register stages the encoder missed slow-corner slack at
       400 MHz by 0.10 ns, because clock-to-Q, setup and uncertainty take
       about 1.25 ns of each 2.5 ns stage at ss.
     - serious
     - A third register stage, one cycle more latency.
     - slack_slow, slack_fast, flow_violations; logic bench, reset test and
       the converter benches with the new latency.
   * - F8
     - The model took its ladder taps from an operating point and its memory
       from a gate ratio, so it carried neither the strings' kick at the core
       latch edge nor the input-bus memory. The agreement row read 0.5 LSB,
       exactly its limit, at codes 9 to 11.
     - serious
     - The model bench takes the tap pairs at the core latch edge in each
       range and the stored-sample memory from its own converter run.
     - model_agreement at tt; the model's unit tests.
   * - F9
     - A clean-clone CI run took more than 60 minutes against the 30-minute
       aim, set by the agreement staircases and the model bench's reruns for
       the planted ladder fault.
     - serious
     - Each bench's CPU time measured again and the whole run brought to at
       most 45 minutes, with no row, corner, sample or fault dropped: the
       staircases take a 20 ps step, which gave the same codes as 10 ps at
       every corner, and the planted ladder fault aims at the range-jump row,
       which it fails at every corner in a third of the model bench's time.
     - the CPU table in the verification record; the CI wall time.

   * - F5
     - The cycle at ss left 0.84 ns from the far slice's select to the core
       latch, which the falling clock edge fixed, and 0.90 ns of track
       phase. Both core strings read 8 to 9 mV short at the latch edge, the
       stored-sample memory was 13 mV and the range threshold moved 20 mV
       after full-scale jumps.
     - serious
     - Open. A self-timed core latch clock from a replica of a loaded tap, a
       shorter select path and faster track gating in the slice. The slice's
       gating is drawn (design note 36); the phase generator was merged and
       reverted after its CI run; the branch as merged is commit 7a47505
       (design notes 37 and 38).
     - sample_memory, range_in_converter and ladder_settling at tt, ss and
       ff, with the deadline case; the history bench's cycle times.
   * - T1
     - A ladder window timed by gate delays shrinks at ff while the strings
       settle at the same speed at every corner, so a tap pair would read 9
       to 18 mV short there.
     - serious
     - The window is timed by a replica of a loaded tap in res_high_po and
       cap_mim_m3_1 (branch cycle, design notes 37 and 38; merged and
       reverted, not in the converter).
     - ladder_settling at tt, ss and ff; error_full at every corner.
   * - T2
     - A withdrawal race at the range latch reset could set the full
       selection beside a held reduced one.
     - serious
     - The held selections must be exclusive in every phase of the clock.
       The benches check it in every sample.
     - ladder_exclusive (history bench) and range_jump (sequence bench) at
       tt, ss and ff.
   * - T3
     - A sample on a range threshold is selected only after the deadline, so
       its latch fires later and the next track phase is shorter.
     - serious
     - The history bench takes its first sample on the positive range
       threshold, found by bisection in the same run.
     - sample_memory, range_in_converter and ladder_settling, deadline case.
   * - T4
     - A deadline 0.40 ns after the range latch fires equals the 15 mV
       decision time of the latch as first budgeted.
     - serious
     - A faster range latch and the deadline at least 0.1 ns behind a 15 mV
       decision (branch cycle, design notes 37 and 38; merged and reverted,
       not in the converter).
     - range_decision and range_decision_slow.
   * - T5
     - The converter was said not to depend on the clock's duty cycle,
       while the range latches reset on the falling edge.
     - minor
     - The claim is withdrawn; the clock is specified at 50 % duty.
     - none needed.
   * - T6
     - The plan gave the range trim as 6.25 mV a code on W_26, while the
       circuit uses R_28, whose capacitor ratio gives 9.375 mV a code.
     - minor
     - None in the circuit; the trim procedure measures each code's
       threshold rather than predicting it.
     - trim bench.
   * - D1
     - The documents gave the capacitor ratio's trim step as measured, the
       encoder's input budget as the macro's arrival and the decision bench's
       input as 5 mV overdrive, and left out bias settling after power-up.
     - minor
     - Reworded.
     - none needed.
