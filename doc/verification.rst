===============================
Cuarta-flash verification record
===============================

1 Runs
======

Every figure below comes from the schematic netlists of the blocks (no layout is
drawn yet), simulated in ngspice 45 with the sky130A models through
``signoff``. Two kinds of run made them:

* CI run: ``bash .ci/run`` in a clean clone of commit 284d79e with an empty HOME,
  on 2026-12-22, which ran ``signoff run signoff/cuarta_flash.toml`` whole and
  ended in SIGNOFF OPEN. An earlier CI run of commit 2683819 gave the same
  figures for every row both ran.
* Design runs: ``signoff sim signoff/cuarta_flash.toml BENCH --corner C`` on the
  same day, on the commit named in each row.

2 Results
=========

The table gives each row of the converter's configuration with its worst
figure over the corners and samples that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Run
   * - function_typical
     - 0 steps
     - 0
     - tt
     - CI run, schematic
   * - function
     - 0 steps
     - 0
     - tt, ss, ff
     - CI run, schematic
   * - monotonic
     - 0 steps
     - 0
     - tt, ss, ff
     - CI run, schematic
   * - error_reduced
     - 1.0 LSB
     - 0.75 LSB
     - ss
     - CI run, schematic
   * - error_full
     - 1.5 LSB
     - 1.25 LSB
     - tt, ss, ff
     - CI run, schematic
   * - power
     - 20 mW
     - 9.83 mW
     - tt
     - CI run, schematic
   * - decision_time
     - 1.5 ns
     - 0.462 ns
     - ss, 125 C
     - CI run, schematic
   * - offset_sigma
     - 8 mV
     - 2.74 mV
     - tt, 30 samples
     - CI run, schematic
   * - range_threshold_positive
     - 355 to 395 mV
     - 369.9 to 383.9 mV
     - tt, ss, ff, 4 samples each
     - CI run, schematic
   * - range_threshold_negative
     - 355 to 395 mV
     - 369.9 to 383.9 mV
     - tt, ss, ff, 4 samples each
     - CI run, schematic
   * - range_decision
     - -0.1 ns
     - -0.190 ns
     - ff
     - CI run, schematic
   * - range_decision_slow
     - -0.1 ns
     - -0.309 ns
     - ss, -40 C
     - CI run, schematic
   * - deadline
     - 0
     - 0
     - tt, ss, ff, 4 samples each
     - CI run, schematic
   * - range_jump
     - 0 samples
     - 0
     - tt, ss, ff
     - CI run, schematic
   * - convert_400 (stretch)
     - 0 steps
     - 7 steps
     - tt
     - CI run, schematic
   * - sndr, sndr_stretch, model_agreement, logic rows
     - see the limits file
     - not measured
     - 
     - the model, the logic bench and the flow are not built

The pin span vrefp - vrefn printed by the staircase bench is 0.796 V at tt, ss
and ff, with 5 ohm at each reference pin. Power is 7.89 mW at ss and 12.49 mW
at ff (design runs, schematic), against the typical-only row.

The staircase keeps 0.25 LSB of margin in full range. Several full-range
thresholds sit 12.5 to 25 mV closer to mid-scale than their taps, so steps
12.5 mV inside them take the next code (error 1.25 LSB, ideal 0.75 LSB). The
cause has not been traced yet.

The deadline bench places the input on the positive range threshold found by
bisection in the same run, and judges the ladder selection against the range
latch's state at the deadline. In the design runs the latch was still
undecided at the deadline in all 4 samples at ss, in 2 of 4 at tt and in none
at ff, where it resolves the residual imbalance left by the simulator's
tolerances before the deadline. In those samples the bench checks the decided
case instead, so the deadline path itself is exercised at ss and tt only.

3 CPU time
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
     - 24.0 (tt), 24.7 (ss), 25.8 (ff)
     - 75
   * - staircase400, stretch
     - 1
     - not timed alone (68 clocks of 2.5 ns, estimated 16)
     - 16
   * - sequence
     - 3
     - 5.1 (tt), 7.2 (ss)
     - 19
   * - decision
     - 2
     - 0.25
     - 0.5
   * - offset
     - 30
     - 0.12
     - 3.5
   * - trim
     - 12
     - 3.9 (tt, no mismatch)
     - 48
   * - range_decision
     - 5
     - 1.3
     - 6.5
   * - deadline
     - 12
     - 1.4
     - 17
   * - Sum
     -
     -
     - about 186

The whole CI run of commit 284d79e took 24.7 minutes on 8 cores, with 173
CPU-minutes of user time, which includes the build and the unit tests.
