===============================
Cuarta-flash verification record
===============================

1 Runs
======

The figures below were simulated in ngspice 45 with the sky130A models through
``signoff``. Each row names its run and whether it comes from the schematic
netlists, the extracted core slice or the model. These kinds of run made them:

* CI run: ``bash .ci/run`` in a clean clone of commit 8043a78 with ``../shared``
  beside it (read-only) and an empty HOME, on 2026-12-23, which ran ``signoff
  run`` whole on both configurations: SIGNOFF PASS for core_slice and SIGNOFF
  FAIL for cuarta_flash, whose deadline row missed (design notes, section 29)
  and has since been entered in the pending list. The encoder RTL of that
  commit is the one-stage count; its successor (commit 8f8de2b) was timed in
  design runs of the flow. In that run every converter
  bench and the model's block runs simulated the drawn slice's extracted
  netlist (Magic, capacitance only) in all fifteen places, as build/signoff/
  cuarta_flash/netlists/core_slice.spice shows; signoff's own table calls
  those rows "schematic" (pending row tool_extracted_label).
* Earlier CI runs: commit dee9098 (the first with the extracted slice) and
  commit 46e5e6f (the schematic slice), cited where a figure comes from them.
* Design runs: ``signoff sim signoff/cuarta_flash.toml BENCH --corner C`` on
  2026-12-23. Sections 3 and 4 come from design runs on the schematic of
  commit b544a99, before the slice was drawn and resized; the first-cut
  figures in section 3 come from the same history bench on the circuit of
  commit 81af4f7. The design notes, sections 23 to 27, give the design runs
  on the extracted slice.

2 Results
=========

The table gives each row with its worst figure over the corners and samples
that the row names, from the CI run of commit 8043a78. The transistor rows use
the extracted slice, and the sndr rows use the model with parameters from the
extracted slice. The misses stand in signoff/pending with their causes. On
the schematic slice before its resizing (CI run of commit 46e5e6f) every
transistor row here was met except range_in_converter (8.24 mV at ss).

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
     - 9, missed
     - ss (0 at tt and ff)
   * - monotonic
     - 0 steps
     - 0
     - tt, ss, ff
   * - error_reduced
     - 1.0 LSB
     - 1.25 LSB, missed
     - ss (0.75 at tt and ff)
   * - error_full
     - 1.5 LSB
     - 1.25 LSB
     - tt, ss, ff
   * - power
     - 20 mW
     - 13.79 mW
     - tt
   * - decision_time, both configurations
     - 1.5 ns
     - 0.936 ns
     - ss, 125 C (0.862 ns at -40 C)
   * - offset_sigma
     - 8 mV
     - 3.63 mV
     - tt, 30 samples
   * - range_threshold_positive
     - 355 to 395 mV
     - 371.25 to 384.25 mV
     - tt, ss, ff, 4 samples each
   * - range_threshold_negative
     - 355 to 395 mV
     - 366.25 to 384.25 mV
     - tt, ss, ff, 4 samples each
   * - sndr (model)
     - 22 dB
     - 23.55 dB
     - tt sample 2 (23.71 at ff, 24.11 at ss)
   * - model_agreement
     - 0.5 LSB
     - 0.5 LSB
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
     - 4, missed
     - ff sample 1 (0 in the other eleven runs)
   * - range_jump
     - 0 samples
     - 1, missed
     - ss (0 at tt and ff)
   * - sample_memory
     - 6.25 mV
     - 13.31 mV, missed
     - ss (7.28 at tt, missed; 5.26 at ff)
   * - range_in_converter
     - 2 mV
     - 21.77 mV, missed
     - ss (2.20 at tt, missed; 1.53 at ff)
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
     - -0.102 ns, missed (design run of commit 8f8de2b; -2.553 ns in the CI run)
     - ss_100C_1v60, 5 % derate
   * - slack_fast
     - 0 ns
     - +0.099 ns (design run of commit 8f8de2b; +0.103 ns in the CI run)
     - ff_n40C_1v95, 5 % derate
   * - sndr_stretch (model)
     - 24 dB
     - 23.55 dB, missed
     - 5 of 9 runs below 24 dB (tt and ff)
   * - convert_400 (stretch)
     - 0 steps
     - 22 steps
     - tt

The pin span vrefp - vrefn printed by the staircase bench is 0.788 V at tt,
0.789 V at ss and 0.787 V at ff.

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

The staircase at a 50 ps step gave the same 64 codes as at 10 ps at tt and ff
but not at ss (steps +-412.5 mV one code further out), so the staircase keeps
its 10 ps step (design note 18).

6 Model and encoder
===================

The model bench runs its blocks at the corner and mismatch sample that CI
gives it, on the same netlists as the converter benches. It takes the ladder
taps from an operating point, the offsets of all fifteen slices from one
bisection deck, the range thresholds at the codes that the trim procedure
picks, the range decision delay, regeneration time constant and deadline
from the range path alone, the aperture, tracking time constant, gain and
memory from a five-sample transient of the whole converter, and the noise
from .noise (datasheet, section 8). It then runs the model in Verilator on
1024 samples of a 0.35 V sine at 124.3 MHz (509 cycles). The agreement bench
makes the same block runs and two transistor staircases of 64 steps from
-787.5 and -775 mV, which together resolve every transition to 12.5 mV.

The table below gives the model's SNDR for the three mismatch samples at each
corner, from the CI run of commit 8043a78.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, lowest and highest of 3 samples (dB)
   * - tt
     - 23.55 to 24.01
   * - ss
     - 24.11 to 24.57
   * - ff
     - 23.71 to 23.98

At tt the agreement bench found the largest difference at codes 9 to 11,
where the transistors' transitions lie 25 mV nearer mid-scale than the
model's (-312.5 against -337.5 mV for code 9), and 12.5 mV at most elsewhere
(design run of commit 0b63b0d; the CI run gave the same 0.5 LSB). The model's
memory parameter, read as a ratio of gate differences at the core latch
edge, is below 0.01 %, so the model does not carry the 7.3 mV input-bus
memory of the history bench at tt. That memory pulls the transistors'
reduced-range codes toward mid-scale after a staircase step and is the
likely cause of the half-LSB difference, which meets the row with no margin.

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
model) printed 0 failures in 8208 checked outputs, and the reset test in Icarus 0
unknown outputs with the clock running and stopped (CI run of commit
8043a78). The sky130hd flow routed the encoder with 0 violations; on the RTL
of commit 8f8de2b its slack was -0.102 ns at the slow corner and +0.099 ns at
the fast one (design run), against -2.553 and +0.103 ns for the one-stage
count in the CI run. The attempts at the slow-corner slack
are in the design notes, section 28.

7 CPU time
==========

Each ngspice run uses one thread. The times below are the user time of one
``signoff sim`` run (design runs), and the sum counts every run that CI makes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run (min)
     - Total (min)
   * - staircase, whole converter with the encoder in d_cosim
     - 3
     - 22.7 (tt), 19.7 (ss), 22.8 (ff)
     - 65
   * - staircase400, stretch
     - 1
     - not timed alone (68 clocks of 2.5 ns, estimated 16)
     - 16
   * - sequence
     - 3
     - 5.1 (tt), 7.2 (ss), from the first cut
     - 19
   * - history
     - 3
     - 6.3 (tt and ss), from the first cut
     - 20
   * - decision
     - 2
     - 0.25
     - 0.5
   * - offset
     - 30
     - 0.12
     - 3.6
   * - trim
     - 12
     - 3.9 (tt, no mismatch), from the first cut
     - 47
   * - range_decision
     - 5
     - 1.3
     - 6.5
   * - deadline
     - 12
     - 1.4
     - 17
   * - planted fault deadline_polarity, the deadline row again
     - 12
     - 1.4
     - 17
   * - core_slice configuration: DRC, LVS, extraction, decision, layout fault
     - 1
     - under 1 in all
     - 1
   * - Sum
     -
     -
     - about 213

The CI run of commit 46e5e6f took 37.9 minutes of wall time on 8 cores, with
236 CPU-minutes of user time, including the build and the unit tests, while
other runs shared the machine. A second clean-clone CI run of commit cc13cc8,
which changes only records, comments and a plot title, had the machine to
itself and took 39.3 minutes with 256 CPU-minutes, with the same verdicts and
figures. Both are above the 30-minute aim. The three staircases at a 10 ps
step set the length, since each takes 20 to 23 CPU-minutes and a coarser step
changed codes at ss.

Since commit 94f25c0 both configurations solve with KLU (``[spice] options``).
On the schematic of commit a911af9 the three staircases with KLU gave records
byte for byte equal to those with the default Sparse solver, in 8.2 to 8.5
CPU-minutes a run against 20 to 23, and the sequence at tt likewise (199
against 334 s); these were design runs of 2026-12-23, not CI. The CI run of
commit dee9098, with the extracted slice in all fifteen places, took 28.6
minutes of wall time from the clone to the last line on 8 cores: 1433 s for
the converter's rows, 248 s for its planted fault and under half a minute for
the core_slice configuration. The per-bench CPU times in the table above were
not measured again with KLU and the extracted slice.
