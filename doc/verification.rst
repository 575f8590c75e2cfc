===============================
Cuarta-flash verification record
===============================

1 Runs
======

The figures below were simulated in ngspice 45 with the sky130A models through
``signoff``. Each row names its run and whether it comes from the schematic
netlists or the extracted core slice. Two kinds of run made them:

* CI run: ``bash .ci/run`` in a clean clone with ``../shared`` beside it and an
  empty HOME, which runs ``signoff run`` whole on each configuration in
  ``signoff/``.
* Design runs: ``signoff sim signoff/cuarta_flash.toml BENCH --corner C`` on
  2026-12-23, on the circuit of commit b544a99, with ``--schematic`` where the
  row says schematic. The first-cut figures in section 3 come from the same
  history bench run on the circuit of commit 81af4f7.

2 Results
=========

The table gives each row of the converter's configuration with its worst
figure over the corners and samples that the row names.

CI_TABLE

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

CROSSINGS

5 Time step
===========

The staircase at a 50 ps step gave the same 64 codes as at 10 ps at tt and ff
but not at ss (steps +-412.5 mV one code further out), so the staircase keeps
its 10 ps step (design note 18).

6 CPU time
==========

Each ngspice run uses one thread. The times below are the user time of one
``signoff sim`` run (design runs), and the sum counts every run that CI makes.

CPU_TABLE
