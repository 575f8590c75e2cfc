================================
Cuarta-flash verification record
================================

1 Runs
======

The figures below were simulated in ngspice 45 with the sky130A models through
``signoff``. Each row names its run and whether it comes from the schematic
netlists, the extracted core slice or the model. These kinds of run made them:

* CI run: ``bash .ci/run`` in a clean clone of commit 65e98bd with ``../shared``
  beside it (read-only) and an empty HOME, on 2026-12-24, which ran ``signoff
  run`` whole on both configurations: SIGNOFF PASS for core_slice and SIGNOFF
  OPEN for cuarta_flash, whose only failing items are the three cycle rows on
  the pending list (sample_memory, range_in_converter and ladder_settling);
  the three planted faults were each caught. It took 51.3 minutes from the
  clone's first command to the last line on 8 cores, with no other run on the
  machine. Every converter bench and the model's block runs simulated the
  drawn slice's extracted netlist (Magic, capacitance only) in all fifteen
  places, as build/signoff/cuarta_flash/netlists/core_slice.spice shows;
  signoff's own table calls those rows "schematic" (pending row
  tool_extracted_label). Its circuits are those of commit 13935bb, whose CI
  run gave the same figures for every row.
* Earlier CI runs: commit 304fd63 (the self-timed core latch clock, SIGNOFF
  FAIL, reverted; design notes, section 38), commit c82a43a (the slice
  before its faster track gating, 39.5 minutes), commit fb02d68 (55 minutes,
  before the time cuts of design notes, section 35), commit 8043a78 (the
  4 kohm reduced string and the two-stage encoder), commit dee9098 (the first
  with the extracted slice) and commit 46e5e6f (the schematic slice), cited
  where a figure comes from them.
* Design runs: ``signoff sim signoff/cuarta_flash.toml BENCH --corner C`` on
  2026-12-23 and 2026-12-24. Sections 3 and 4 come from design runs on the
  schematic of commit b544a99, before the slice was drawn and resized; the
  first-cut figures in section 3 come from the same history bench on the
  circuit of commit 81af4f7. The design notes give the design runs on the
  extracted slice.

2 Results
=========

The table gives each row with its worst figure over the corners and samples
that the row names, from the CI run of commit 65e98bd. The transistor rows use
the extracted slice, and the sndr rows use the model with parameters from the
extracted slice. The three misses stand in signoff/pending with their causes
and are left to the cycle's redesign (design notes, sections 37 and 38).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - function_typical
     - 0 steps
     - 0
     - tt
   * - function
     - 0 steps
     - 0
     - tt, ss, ff
   * - monotonic
     - 0 steps
     - 0
     - tt, ss, ff
   * - error_reduced
     - 1.0 LSB
     - 0.75 LSB
     - tt, ss, ff
   * - error_full
     - 1.5 LSB
     - 1.25 LSB
     - tt, ss, ff
   * - power
     - 20 mW
     - 14.50 mW
     - tt (11.99 at ss, 18.25 at ff, printed)
   * - decision_time, both configurations
     - 1.5 ns
     - 0.929 ns
     - ss, 125 C (0.852 ns at -40 C), +-5 mV about zero on the decision
       bench (slice alone, after a full-scale sample of the other sign)
   * - offset_sigma
     - 8 mV
     - 4.74 mV
     - tt, 30 samples
   * - range_threshold_positive
     - 355 to 395 mV
     - 365.62 to 380.25 mV
     - tt, ss, ff, 4 samples each
   * - range_threshold_negative
     - 355 to 395 mV
     - 367.25 to 385.25 mV
     - tt, ss, ff, 4 samples each
   * - sndr (model)
     - 22 dB
     - 23.64
     - ff sample 2 (9 runs from 23.64 to 24.17)
   * - model_agreement
     - 0.5 LSB
     - 0.25
     - tt
   * - range_decision
     - -0.1 ns
     - -0.166 ns
     - ff (-0.199 at tt)
   * - range_decision_slow
     - -0.1 ns
     - -0.260 ns
     - ss, -40 C (-0.271 at 125 C)
   * - deadline
     - 0
     - 0
     - tt, ss, ff, 4 samples each
   * - range_jump
     - 0 samples
     - 0
     - tt, ss, ff
   * - sample_memory
     - 6.25 mV
     - 11.67 mV, missed
     - ss (3.35 at tt, 3.42 at ff)
   * - range_in_converter
     - 2 mV
     - 13.41 mV, missed
     - ss (7.13 at tt and 12.79 at ff, missed)
   * - ladder_settling
     - 6.25 mV
     - 30.37 mV, missed
     - ss, sample on the range threshold (0.74 at tt, 1.35 at ff)
   * - ladder_exclusive
     - 0 samples
     - 0
     - tt, ss, ff
   * - bottom_plate_gap
     - 0.1 ns
     - 0.233 ns
     - ss (0.152 at tt, 0.102 at ff, printed only)
   * - logic_bench
     - 0 failures
     - 0
     - no analog corner
   * - logic_reset
     - 0 outputs
     - 0
     - no analog corner
   * - flow_violations
     - 0
     - 0
     - routed encoder
   * - slack_slow
     - 0 ns
     - +0.1025 ns
     - ss_100C_1v60, 5 % derate
   * - slack_fast
     - 0 ns
     - +0.0984 ns
     - ff_n40C_1v95, 5 % derate
   * - sndr_stretch (model)
     - 24 dB
     - 23.64, missed
     - 4 of 9 runs below 24 dB (tt, ss and ff)
   * - convert_400 (stretch)
     - 0 steps
     - 8 steps
     - tt

The staircase bench printed a pin span vrefp - vrefn of 0.782 V at tt,
0.784 V at ss and 0.780 V at ff. The history bench printed the worst tap pair
error of both core strings at the core latch edge against that span, now
with its sample on the range threshold among the cases: 0.74 mV at tt,
30.37 mV at ss (6.41 mV full and 8.20 mV reduced away from the thresholds)
and 1.35 mV at ff; the cycle times behind them are in the datasheet's timing
section. The offset sigma was 4.33 mV in the CI run of commit c82a43a and
4.74 mV since the slice's faster track gating (design notes, section 36).

3 Review repairs
================

The three faults that the review of the first cut found (C4 to C6 of the design
review) were shown before and after their repairs by the history bench, a
whole-converter run of 17 samples (0, then -787.5 mV three times, then jumps
between full scale, +-375 mV and small inputs). The figures are from design
runs on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut, ss
     - Repaired, ss
     - Repaired, tt
     - Repaired, ff
   * - G_25 - G_8 against nominal at the core latch edge, samples 0 to 3 (mV)
     - -5.5, -19.5, -22.5, -23.3
     - 0.0, -2.5, -2.5, -2.5
     - 0.0, -0.13, -0.13, -0.13
     - 0.0, -0.18, -0.18, -0.18
   * - Worst full-string pair error at the core latch edge (mV)
     - 23.6
     - 2.6
     - 0.14
     - 0.18
   * - Range threshold in the converter against the range path alone,
       +-375 mV after full and after reduced range (mV)
     - 26.8
     - 8.2
     - 1.0
     - 1.1
   * - Stored sample memory, input-referred (mV)
     - 27.4
     - 3.8
     - 0.6
     - 0.2
   * - Auto-zero off to first input gate edge (ns)
     - not measurable with the same definition (the first cut's deck used
       threshold crossings on both switches)
     - 0.19
     - 0.12
     - 0.08

With the reservoirs on a string of their own, the range threshold in the
converter no longer depends on which ladder the core used. At ss it still moves
by up to 8.2 mV, because the range comparators sample the same input bus as the
core, whose residue after a full-scale jump is the sample memory above. The row
range_in_converter is therefore missed at ss and stands in the pending list.

4 Corners and crossings
=======================

Each block's shortest bench was run once outside CI at the five crossings that
the ranges allow, with ``make sweeps`` (``signoff sim`` on
signoff/sweeps/crossings.toml, schematic, two mismatch samples where a row has
samples, circuit of commit b544a99). The decision bench ran at -40 and 125 C at
every crossing, because its row fixes both temperatures. The trim bench trims
at 27 C and 1.8 V and measures at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - decision (ns)
     - range_decision margin (ns)
     - deadline wrong selections
     - sample memory (mV)
     - range shift (mV)
     - full-string error (mV)
     - gap (ns)
     - trimmed thresholds (mV)
   * - ss, 1.71 V, 125 C, passives high
     - 0.434 to 0.477
     - -0.309 to -0.343
     - 0
     - 4.87
     - 9.54
     - 3.64
     - 0.150
     - 367.9 to 373.9
   * - ff, 1.71 V, 125 C, passives low
     - 0.307 to 0.359
     - -0.208 to -0.229
     - 0
     - 0.19
     - 1.90
     - 0.39
     - 0.090
     - 360.3 to 368.3
   * - ff, 1.89 V, -40 C, passives low
     - 0.256 to 0.294
     - -0.170 to -0.192
     - 0
     - 0.15
     - 1.15
     - 0.04
     - 0.099
     - 374.3 to 380.3
   * - ss, 1.71 V, -40 C, passives low
     - 0.437 to 0.476
     - -0.309 to -0.335
     - 0
     - 0.58
     - 1.63
     - 0.94
     - 0.192
     - 377.9 to 384.3
   * - ff, 1.89 V, 125 C, passives high
     - 0.256 to 0.309
     - -0.172 to -0.196
     - 0
     - 0.69
     - 0.92
     - 0.32
     - 0.086
     - 367.3 to 375.3

Every row holds at the crossings except range_in_converter at ss and 125 C
(9.5 mV), the same miss as at ss and for the same cause, which the pending list
carries. The sample memory and range shift are from the runs without mismatch,
because with mismatch the converter and the range path alone draw different
samples. The gap is below 0.1 ns at the ff crossings, where the row does not
apply. The decision bench also ran with the two mismatch samples: sample 1
decided within 0.48 ns everywhere, and sample 2 decided the -5 mV input wrong
at every crossing, which an offset of more than 5 mV in that sample would
explain (the offset sigma is 2.82 mV); its offset was not measured. The decision row is defined without
mismatch, so the table gives the runs without it. The whole sweep took 225
CPU-minutes.

5 Time step
===========

Design note 18 kept a 10 ps step because 50 ps changed codes at ss. At 20 ps
the staircase gave the same 64 codes as at 10 ps at tt, ss and ff, the
sequence the same records at tt, ss and ff, and the agreement bench's
transistor staircases the same records at tt, so these benches take 20 ps
(design notes, sections 34 and 35). The model bench's converter run takes
20 ps too, which moved its parameters by at most 0.02 mV of tap and 2.3 ps of
aperture at tt. The stretch staircase at 400 MS/s changed two codes at 20 ps
and keeps 10 ps, as do the history, deadline and offset benches.

6 Model and encoder
===================

The model bench runs its blocks at the corner and mismatch sample that CI
gives it, on the same netlists as the converter benches. It takes the offsets
of all fifteen slices from one bisection deck, the range thresholds at the
codes that the trim procedure picks, the range decision delay, regeneration
time constant and deadline from the range path alone, and from an
eight-sample transient of the whole converter the aperture, the tracking time
constant, every slice's tap pair at the core latch edge in each range, and
the stored sample's gain, previous-sample memory and next-input pull (design
notes, section 33); the noise comes from .noise (datasheet, section 8). It
then runs the model in Verilator on 1024 samples of a 0.35 V sine at
124.3 MHz (509 cycles). The agreement bench makes the same block runs and two
transistor staircases of 64 steps from -787.5 and -775 mV, each in two
halves, which together resolve every transition to 12.5 mV.

The table below gives the model's SNDR for the three mismatch samples at each
corner, from the CI run of commit 65e98bd.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, lowest and highest of 3 samples (dB)
   * - tt
     - 23.88 to 24.09
   * - ss
     - 23.68 to 24.17
   * - ff
     - 23.64 to 24.14

At tt the agreement bench found one transition that differs, at code 9, by
0.25 LSB (12.5 mV), the resolution of its two interleaved staircases (CI
run of commit c82a43a); with the model of the operating-point taps it was
0.5 LSB at codes 9 to 11 (CI run of commit 8043a78).

``make model-records`` ran the model bench at tt and then the model's long
records on the parameters of its first mismatch sample (design run of commit
63a9978, 2026-12-24, extracted slice, the model of design notes, section 33).
The table below gives the SNDR against input amplitude in dBFS of the
1.6 Vpp full range, with the adaptive range and with both range thresholds
moved below zero so that every sample takes the full ladder.

.. list-table::
   :header-rows: 1

   * - Amplitude (dBFS)
     - Adaptive (dB)
     - Full ladder only (dB)
   * - -30
     - 5.89
     - 5.89
   * - -24
     - 6.04
     - 6.21
   * - -20
     - 13.26
     - 6.27
   * - -16
     - 16.56
     - 6.75
   * - -12
     - 19.03
     - 13.29
   * - -8
     - 24.25
     - 16.44
   * - -4
     - 24.68
     - 21.63
   * - 0
     - 27.47
     - 25.86

The same run gave 23.80 dB at 0.7 Vpp, and a ramp of 3200 steps of 0.5 mV
gave an INL of 0.45 LSB and a DNL of 0.33 LSB at most against the ideal
transfer.

The encoder's self-checking bench (tb/logic_tb.sv in Verilator around the
model) printed 0 failures in 8210 checked outputs, and the reset test in Icarus
0 unknown outputs with the clock running and stopped. The sky130hd flow routed
the three-stage encoder with 0 violations and a slack of +0.1025 ns at the
slow corner and +0.0984 ns at the fast one, with the 2.5 ns clock and a 5 %
derate (CI run of commit c82a43a; design notes, sections 28 and 32).

7 CPU time
==========

Each ngspice run uses one thread. The table gives the wall time of every run
in the CI run of commit 65e98bd, from the first to the last file in its run
folder, while the runs shared the 8 cores (more than eight processes while
the agreement bench ran), so a run's CPU time is at most its wall time. The
agreement bench runs five processes at once (four staircase halves and the
block runs). The planted faults run side by side after the rows, with about
two cores each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Minutes a run
     - Total (min)
   * - staircase, whole converter with the encoder in d_cosim, 20 ps
     - 3
     - 16.3 to 20.6
     - 56.4
   * - staircase400, stretch, 10 ps
     - 1
     - 22.6
     - 22.6
   * - agreement, four staircase halves and the block runs at once (about five cores)
     - 1
     - 14.2
     - 14.2
   * - model, block runs and the model
     - 9
     - 5.0 to 6.8
     - 50.4
   * - trim
     - 12
     - 2.2 to 2.9
     - 30.7
   * - flow, sky130hd at two corners
     - 1
     - 2.8
     - 2.8
   * - history
     - 3
     - 14.7 to 16.1
     - 46.9
   * - sequence, 20 ps
     - 3
     - 6.6 to 6.9
     - 20.1
   * - deadline
     - 12
     - 1.5 to 2.0
     - 19.4
   * - range_decision
     - 4
     - 1.7 to 1.8
     - 6.8
   * - offset
     - 30
     - 0.1 to 0.2
     - 4.4
   * - decision
     - 2
     - 0.4 to 0.5
     - 0.9
   * - logic
     - 1
     - 0.3
     - 0.3
   * - reset
     - 1
     - 0.0
     - 0.0
   * - planted fault deadline_polarity, the deadline bench again
     - 12
     - 1.5 to 1.8
     - 19.4
   * - planted fault ladder_segment_length, the sequence bench again
     - 3
     - 4.6 to 5.0
     - 14.3
   * - planted fault range_flag_early, the logic bench again
     - 1
     - 0.2
     - 0.2
   * - core_slice configuration: DRC, LVS, extraction, decision, layout fault
     - 1
     - 0.5
     - 0.5
   * - Sum
     -
     -
     - 310

The whole .ci/run took 51.3 minutes of wall time on 8 cores, 39.4 (2364 s)
of them for the converter's rows and 9.8 (586 s) for its three planted
faults, with no other run on the machine; that is over the 45 minutes that
the issue on the cycle asks for. In this run the history bench started
about 19 minutes into the rows, after the benches of the rows listed before
its own. Against the CI run of commit c82a43a (39.5 minutes) the history
bench grew from 9.5 to 9.8 minutes a run to 14.7 to 16.1, since it gained
its bisection for the sample on the range threshold, and the staircase and
model runs took about a third longer; why they did was not examined. While the long
benches ran together the machine had less than 1 GB of its 23 GB free, and in
the CI run of commit 304fd63 the kernel killed the history bench at tt for
lack of memory.
