=========================
Cuarta-flash design notes
=========================

Each note records a failure met while the first cut was simulated, with its
cause and the change that removed it. Figures are from the schematic.

1 Sampler dead zone at the slow corner
======================================

A transmission gate of regular nfet_01v8 and pfet_01v8 devices measured about
400 kohm at 0.9 V at ss, 1.71 V and -40 C, because both devices are near
threshold at mid-supply. Tying the bodies to the input was tried and removed,
since the junctions forward-biased by 0.76 V with a full-scale input against a
full-range tap (0.83 mA at ff). The samplers and ladder switches use the kit's
1.8 V low-threshold devices (nfet_01v8_lvt, pfet_01v8_lvt), which give at most
1.9 kohm at ss. The sampler budget is therefore about 2 kohm instead of 600 ohm,
which still settles a full-scale step within the track phase.

2 Set-reset latch hysteresis
============================

With the NAND set-reset latch hung on the StrongARM's internal nodes, its
state-dependent gate load gave the latch about 15 mV of hysteresis, and 5 mV
samples decided wrong at tt. The set-reset latch now hangs on the buffered
dual-rail outputs.

3 Core offset above the limit
=============================

The first sizes (pair 4/0.15, 4 kohm loads, latch pair 3/0.15) gave an offset
sigma of 8.08 mV over 30 samples. The pair is now 8/0.15 with 4.9 kohm loads,
and the latch pair 4/0.25.

4 Auto-zero residue at the cold corner
======================================

1 um auto-zero PMOS switches left 0.6 mV of the previous sample at ss and
-40 C, 16 % of the 5 mV overdrive. They are now 3 um wide, which leaves 0.03 mV.

5 Mutex filter output left floating
===================================

The metastability filter after the NOR mutex passes a grant through a PMOS whose
source is the mutex node. When the grant fell, that PMOS stopped at a threshold
and the ladder switches stayed on for 1 ns after the clock fell. A pull-down
driven by the withdrawn request now discharges the filter output.

6 Ladder switch charge injection on floating plates
===================================================

The first cut opened the ladder switches when the clock fell and fired the
core latches 0.1 ns later, with the input plates floating. The switches'
charge injection differs between a tap near vrefp (mostly PMOS conducting) and
one near vrefn (mostly NMOS), so it moved the gate difference of comparators
with far-apart taps. In the first whole-converter staircase at tt, comparator 15
decided below 725 mV with +787.5 mV at its input (code 29 for 31), and
comparator 6 missed a step 12.5 mV below its threshold. Each slice now keeps its
ladder switches on through its own latch decision and releases them when it
starts tracking, two gate delays before its input gates close. The phase
generator holds the ladder selection in a latch until the next rising clock
edge.
