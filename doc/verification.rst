===============================
Cuarta-flash verification record
===============================

1 Runs
======

The figures below were simulated in ngspice 45 with the sky130A models through
``signoff``. Each row names its run and whether it comes from the schematic
netlists, the extracted core slice or the model. These kinds of run made them:

* CI run: ``bash .ci/run`` in a clean clone of commit c82a43a with ``../shared``
  beside it (read-only) and an empty HOME, on 2026-12-24, which ran ``signoff
  run`` whole on both configurations: SIGNOFF PASS for core_slice and SIGNOFF
  OPEN for cuarta_flash, whose only failing items are the two cycle rows on
  the pending list (sample_memory and range_in_converter); the three planted
  faults were each caught. It took 39.5 minutes from the clone's first command
  to the last line on 8 cores, with no other run on the machine. Every
  converter bench and the model's block runs simulated the drawn slice's
  extracted netlist (Magic, capacitance only) in all fifteen places, as
  build/signoff/cuarta_flash/netlists/core_slice.spice shows; signoff's own
  table calls those rows "schematic" (pending row tool_extracted_label).
* Earlier CI runs: commit fb02d68 (the same circuits, 55 minutes, before the
  time cuts of design notes, section 35), commit 8043a78 (the 4 kohm reduced
  string and the two-stage encoder), commit dee9098 (the first with the
  extracted slice) and commit 46e5e6f (the schematic slice), cited where a
  figure comes from them.
* Design runs: ``signoff sim signoff/cuarta_flash.toml BENCH --corner C`` on
  2026-12-23 and 2026-12-24. Sections 3 and 4 come from design runs on the
  schematic of commit b544a99, before the slice was drawn and resized; the
  first-cut figures in section 3 come from the same history bench on the
  circuit of commit 81af4f7. The design notes give the design runs on the
  extracted slice.

2 Results
=========

The table gives each row with its worst figure over the corners and samples
that the row names, from the CI run of commit c82a43a. The transistor rows use
the extracted slice, and the sndr rows use the model with parameters from the
extracted slice. The two misses stand in signoff/pending with their causes and
are left to the cycle's redesign.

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
     - 14.24 mW
     - tt (11.79 at ss, 17.74 at ff, printed)
   * - decision_time, both configurations
     - 1.5 ns
     - 0.936 ns
     - ss, 125 C (0.861 ns at -40 C)
   * - offset_sigma
     - 8 mV
     - 4.33 mV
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
     - 23.75
     - ss sample 1 (23.81 at tt, 23.96 at ff)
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
     - 13.01 mV, missed
     - ss (7.28 at tt, missed; 5.26 at ff)
   * - range_in_converter
     - 2 mV
     - 20.40 mV, missed
     - ss (2.19 at tt, missed; 1.61 at ff)
   * - bottom_plate_gap
     - 0.1 ns
     - 0.214 ns
     - ss (0.136 at tt, 0.085 at ff, printed only)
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
     - 23.75, missed
     - 5 of 9 runs below 24 dB (tt, ss and ff)
   * - convert_400 (stretch)
     - 0 steps
     - 7 steps
     - tt

The staircase bench printed a pin span vrefp - vrefn of 0.782 V at tt,
0.784 V at ss and 0.780 V at ff, with 1.78, 1.60 and 1.99 mA into vrefp.
The history bench printed the worst tap pair error of both core strings at
the core latch edge against that span: 0.73 mV at tt, 10.75 mV at ss (9.07 mV
on the full string) and 0.22 mV at ff. The offset sigma was 3.63 mV in the CI
run of commit 8043a78, before the reduced string became 1 kohm and the encoder
got its third stage; why it moved to 4.33 mV was not examined.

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
corner, from the CI run of commit c82a43a.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, lowest and highest of 3 samples (dB)
   * - tt
     - 23.81 to 24.05
   * - ss
     - 23.75 to 24.03
   * - ff
     - 23.96 to 24.06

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
in the CI run of commit c82a43a, from the first to the last file in its run
folder, while the runs shared the 8 cores (more than eight processes while
the agreement bench ran), so a run's CPU time is at most its wall time. The agreement bench runs five processes at once (four staircase
halves and the block runs). The planted faults run side by side after the
rows, with about two cores each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Minutes a run
     - Total (min)
   * - staircase, whole converter with the encoder in d_cosim, 20 ps
     - 3
     - 12.7 to 13.7
     - 39.7
   * - staircase400, stretch, 10 ps
     - 1
     - 17.0
     - 17.0
   * - agreement, four staircase halves and the block runs at once (about five cores)
     - 1
     - 10.6
     - 10.6
   * - model, block runs and the model
     - 9
     - 3.6 to 5.5
     - 38.4
   * - trim
     - 12
     - 1.7 to 2.0
     - 23.1
   * - flow, sky130hd at two corners
     - 1
     - 2.7
     - 2.7
   * - history
     - 3
     - 9.5 to 9.8
     - 29.0
   * - sequence, 20 ps
     - 3
     - 5.3 to 6.2
     - 17.2
   * - deadline
     - 12
     - 1.3 to 1.6
     - 17.1
   * - range_decision
     - 4
     - 1.4
     - 5.5
   * - offset
     - 30
     - 0.1 to 0.2
     - 3.8
   * - decision
     - 2
     - 0.3
     - 0.6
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
     - 1.2 to 1.4
     - 16.1
   * - planted fault ladder_segment_length, the sequence bench again
     - 3
     - 3.5 to 4.3
     - 12.1
   * - planted fault range_flag_early, the logic bench again
     - 1
     - 0.2
     - 0.2
   * - core_slice configuration: DRC, LVS, extraction, decision, layout fault
     - 1
     - 0.3
     - 0.3
   * - Sum
     -
     -
     - 233

The whole .ci/run took 39.5 minutes of wall time on 8 cores: 0.9 minutes to
install, build and run the unit tests, 0.4 for the core_slice configuration,
30.0 (1801 s) for the converter's rows and 8.2 (491 s) for its three planted
faults, with no other run on the machine. The CI run of commit fb02d68, before
the cuts of design notes, section 35, took 55 minutes (36.6 for the rows and
16.7 for the faults).
