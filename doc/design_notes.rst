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

7 Range comparator memory at the slow corner
============================================

With 1 um auto-zero switches the range comparator kept enough of a previous
sample of the other sign to decide a sample 15 mV beyond its threshold wrongly
at ss and -40 C (range_decision bench, input +362.8 mV then -392.8 mV). Its
auto-zero switches are now 5 um wide, as in the core preamplifier, and the row
is met with 0.31 ns of margin at ss.

8 Range threshold offset and trim range
=======================================

Sampling the range taps once a clock loads them like a switched-capacitor
resistor of about 16 kohm toward the input common mode, and the plates were
not settled when the range latch first fired 0.2 ns after the hold switches
closed. Together this put the untrimmed threshold about 30 mV low, so the trim
needed its last code. The range comparators now hold on full-string taps that
no core comparator uses (G_9, G_22 and G_28) with 4 pF reservoirs, the range
latch fires about 0.45 ns after the hold switches close, and the trim units
switch between G_22 and G_28. Their capacitor ratio gives 9.4 mV a code
(the circuit's threshold moves by less; datasheet, section 4), and code 8
gives 370 mV at tt before trim.

9 Timeout delay at the cold corner
==================================

The track timeout came from long-channel (L = 1 um) inverters, which were
three times slower at ss and -40 C than at tt, so the timeout fell after the
next sampling instant. It now comes from short-channel stages and arrives
0.55 ns (tt) to 0.73 ns (ss) after the core latch fires.

10 Ladder window at the slow corner
===================================

The range path from the clock edge to a ladder selection takes 1.8 ns at tt
and 2.4 ns at ss. With the core latches fired 0.1 ns after the falling clock
edge the selected ladder would not have reached the preamplifiers at ss. The
core latches now fire 0.75 ns (tt) to 1.0 ns (ss) after the falling edge, and
the ladder selection is held in a latch after the mutex until the next rising
edge. A first version held the range latches themselves through the track
phase instead. Their reset then kicked the range preamplifier just before its
auto-zero opened, and the previous selection glitched onto the ladder lines
when the selection window opened, so it was replaced.

11 Deadline bench left the range latch decided
==============================================

The first deadline bench found the range threshold on the first clock and
checked the following ones, whose history differs, so the latch decided below
before the deadline and the bench counted the correct reduced selection as
wrong. The search now runs on the checked clock, and the selection is judged
against the range latch's state at the deadline.

12 Range comparator hold switches closed late
=============================================

The first range comparator drove each trim group's hold switches from a NAND
of the hold phase and its trim bit, through small inverters. The large switch
gates closed them 230 to 360 ps after the hold phase began, after the range
latch had fired, so comparator A always decided below and B always above. The
trim choice is now static: each group's hold switch goes to its own node,
which a static switch ties to the low or high tap, and one small inverter per
comparator buffers the hold phase.

13 Encoder build in ngspice
===========================

ngspice's vlnggen names its library after the first source ending in .v, so
with .sv sources it wrote a hidden file named .so. The Makefile copies the
wrapper into build/ under a .v name. vlnggen also exits 0 when Verilator fails,
and ngspice simulates on with stuck outputs when d_cosim cannot load its
library, so the Makefile checks that the library exists and the encoder test
checks known codes.

14 Range reservoirs on the full string
======================================

The 4 pF range reservoirs sat on G_9, G_22 and G_28 of the full string, which
the core plates also load. In a full-range hold they kept the charge that the
plates drew and released it over several clocks, so at ss the G_25 - G_8 pair
read -19.5, -22.5 and -23.3 mV against its nominal at the core latch edge in
three full-range samples after a zero sample, and the range taps moved with
the input history. The range comparators now hold on a string of their own
(R_9, R_22, R_28), with the reservoirs, fed from the same pins. The history
bench prints the range tap shift between the converter and the range path
alone, 0.2 mV at ss.

15 Full string settling at the core latch edge
==============================================

With the reservoirs gone the full string still read about 18 mV low on the
G_25 - G_8 pair at ss, the same in every full-range sample. The plates' kick
of 2C(tap - common mode) is input-independent but decays along the 4 kohm
string like a distributed RC line, with about 0.4 ns for its antisymmetric
mode, and the core latch now fires earlier. Each full-string segment is now two
125 ohm units in parallel (2 kohm in all), which leaves 3.4 mV at ss. The
reference drop through the 5 ohm sources grows from 0.75 % to 1.0 % of the
span.

16 Sample memory from the short track phase
===========================================

At ss a slice tracked for about 0.8 ns after its decision, and the input bus,
collapsed by the plates' return from their taps, recovers with about 0.3 ns.
The stored sample of +725 mV after -787.5 mV was 23.6 mV off. The floating
plate follows its gate back to the auto-zero level before the input gate
closes, so most of the charge drawn from the bus depends on the previous
sample. The track phase was lengthened by about 0.4 ns at ss: the range latch
fires two delay stages earlier, the ladder select lines come from the held
selection two stages sooner, the core latch fires on the second delay tap
instead of the sixth, the slice's track gating was upsized, and the auto-zero
switches are 8 um wide. The history bench gives 4.6 mV at ss on the schematic.
Two other changes were tried and dropped. Samplers of twice the width gave
15.4 mV against 13.6 mV, because their junctions add to the bus load, and a
switch that shorted the two plates while the gates returned gave 40 mV,
because its four extra gate delays shortened the track phase more than the
short removed.

17 Bottom-plate margin of one delay stage
=========================================

The auto-zero window closed one delay stage before the input gates, and the
slice's auto-zero gate was a 0.84 um NAND driving 10 um of switch gates, so at
ss the auto-zero switches were barely off when the input gates began to turn
off. The slice's auto-zero NAND is now 2 um (1.5 um pull-ups) and its input
gate drivers were resized with it. The history bench prints the gap from the
auto-zero switch turning off to the first tenth of the input gate swing,
0.19 ns at ss. Closing the auto-zero window on the undelayed clock instead
gave 0.26 ns but cost 0.8 mV of sample memory at ss, because the sampling
instant moved a stage earlier and shortened the track phase, so it was not
kept.

18 Coarser staircase time step
==============================

A staircase run with a 50 ps step instead of 10 ps gave the same codes at tt
and ff but not at ss, where the steps at +-412.5 mV took the next code
(error_full 1.25 against 0.75 LSB). The staircase keeps its 10 ps step.

19 Extreme full-range thresholds at ff
======================================

With every other row met, the staircase at ff reads +-712.5 mV one code too
far out (error_full 1.25 LSB), so the +-725 mV thresholds sit more than
12.5 mV toward mid-scale. The reference drop through the 5 ohm sources
accounts for 8.2 mV of it (span 0.791 V). Slice 15 alone on a static input,
in a copy of the offset bench, decides at 707.3 mV at ff, 713.2 mV at tt and
717.3 mV at ss, against 716.8, 717.8 and 718.5 mV expected from the span, so
the slice itself adds 9.5 mV at ff. Its cause has not been traced. Larger
ladder switches (6/8 um) were tried for the settling at ss and gave 8 bad
steps in an ss staircase at a 50 ps step, where the 3/4 um switches gave
none at the same step, so they were not kept.

20 Range threshold inside the converter at ss
=============================================

The history bench compares each range comparator's gate difference at its
latch edge inside the converter with a copy of the range path alone on the
same sources, at +-375 mV after full-range and after reduced-range samples.
The row range_in_converter allows 2 mV. The attempts below were design runs
of the history bench at ss on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst shift at ss (mV)
   * - 1
     - range string of its own, range latch two stages earlier, core latch
       on the third delay tap
     - 20.7
   * - 2
     - attempt 1 with the faster track gating and the 2 kohm full string
     - 13.6
   * - 3
     - attempt 2 with the core latch on the second tap, the faster ladder
       select drivers and 8 um auto-zero switches
     - 9.4
   * - 4
     - attempt 3 with the auto-zero window back on the first delay tap
     - 8.2

Samplers of twice the width (22.8 mV) and a plate short during the gate
return (42.2 mV) made it worse. At tt and ff the same bench gives 1.0 and
1.1 mV. What is left at ss is the input-bus residue after a full-scale jump,
which the range comparators sample at the same instant as the core, so the
row cannot be met there without a longer track phase or a faster bus.

21 Extracted slice in the converter
===================================

The drawn slice passes DRC, LVS and the decision row (0.80 ns at ss and
-40 C, against 0.43 ns on the schematic), but with its extracted netlist in
all fifteen places the history bench gives 46 mV of sample memory at tt and
27 mV at ss, and the full string reads 31.6 mV short at ss. Two causes were
found in the extraction. The preamplifier gates couple unequally to the
latch's regeneration nodes (gp to sp 0.86 fF, gn to sn 0.61 fF, gp to sn
0.09 fF, gn to sp 0.24 fF), and the latch resets one delay stage after the
sampling instant, when the gates float, so the previous decision is written
onto the held sample as a differential kick of about 14 mV. With the eight
capacitors between the gates and the latch nodes (sp, sn, dip, din) taken
out of the extracted netlist, the history bench at tt gives 5.9 mV of
memory instead of 46 mV, against 0.6 mV on the schematic. The ladder
select lines and plates carry 13 to 22 fF of wiring each, so the ladder
reaches the plates later and the plates' kick on the string is larger. A
first floorplan with the logic in one row to the side gave 1.16 ns in the
decision bench and 148 mV of sample memory at ss; moving the latch logic
into a strip under the latch brought the decision to 0.80 ns but left the
couplings. The converter's rows then still ran on the schematic; note 23
gives what was changed to put the extracted slice into the converter.

22 Drawing the core slice
=========================

These failures were met while layout/core_slice.tcl was drawn, each with the
change that removed it.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Change
   * - Magic's capm.11 rule
     - unrelated metal 3 closer than 1.34 um to a capacitor's top plate
     - wider gap between the capacitors and a lower via landing
   * - metal 3 minimum area
     - very short drops from the metal 4 buses
     - every link at least 0.75 um long
   * - metal 1 notches at strip ends
     - a track stub met a via at the far end of a diffusion strip
     - stubs cover the whole strip, pins on the gate side
   * - extracted slice decided wrong at full scale
     - 20 to 30 fF on the control buses and 14 um links on the logic outputs
       made the track start 1.1 ns late, after auto-zero had ended
     - buses spread apart, each logic output joined by a short strap
   * - extracted slice got the -5 mV sample wrong
     - the channel order coupled gn to the latch node sp with 1.27 fF against
       0.09 fF for gp to sn
     - tracks nested as mirrored pairs with equal lengths
   * - LVS mismatch on the ladder-select gates
     - the drawing kept the old widths after the schematic was upsized
     - widths taken from the schematic
   * - n-well spacing in the logic strip
     - the generators' pmos wells stood above the strip well and left gaps
     - strip well raised to cover them
   * - LVS mismatch on sn and done
     - the sn drop landed on the track that carries done
     - sn moved to a track of its own

23 The drawn slice in the converter at ss
=========================================

With the drawn slice of commit a911af9 in all fifteen places, shielded as
below, the history bench at ss gave 64.3 mV of sample memory, 55.6 mV of
range shift and a full-string pair 29.3 mV short at the core latch edge,
against 5.8 mV, 10.3 mV and 2.6 mV at tt. A probe of slice 4 at ss showed
why: every gate of the drawn slice was about twice as slow as on the
schematic against its wiring, so the latch reported its decision 0.59 ns
after its clock instead of 0.31 ns, the input gates closed 0.62 ns after that
instead of 0.35 ns, and the slices tracked for 0.77 ns instead of 1.3 ns.
The gate differential settles through the auto-zero pfets with about
0.23 ns, so each 0.1 ns of track lost at ss multiplies the memory by about
1.5. The ladder reached the plates 0.2 ns later than on the schematic and the
2 kohm string had not recovered from their kick by the latch edge.

Each attempt below is a design run of the history bench at ss (1.71 V,
-40 C) on 2026-12-23. "Netlist edit" marks a run on the extracted netlist
with the named devices resized by hand, and the schematic changed to match,
to try a change before drawing it; the other runs are extracted from the
drawn layout. Memory, range shift and the G_25 - G_8 error are the history
bench's memory_mv, range_shift_mv and tap_error_mv_sample1.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Memory (mV)
     - Range shift (mV)
     - Tap error (mV)
   * - 0
     - drawn slice with shields on B1 and B4 (below)
     - 64.3
     - 55.6
     - -29.3
   * - 1
     - run 0 with the full string at 1 kohm
     - 64.0
     - 55.6
     - -9.8
   * - 2
     - run 1, track inverter 2/4 um and the ladder NORs' track pull-downs
       2 um (netlist edit)
     - 51.3
     - 50.5
     - -10.1
   * - 3
     - run 2 with the input gate drive on track itself, without its
       two-inverter delay (netlist edit)
     - 26.9
     - 36.4
     - -10.0
   * - 4
     - run 3 with 25 fF input capacitors (netlist edit)
     - 11.2
     - 18.5
     - -8.5
   * - 5
     - run 3 with the output rails, done detector, track NOR and input gate
       pull-up resized (netlist edit)
     - 8.7
     - 21.7
     - -7.8
   * - 6
     - run 5 with 3 um ladder-select inverters (netlist edit)
     - 8.7
     - 21.2
     - -7.4
   * - 7
     - run 5 with 25 fF input capacitors (netlist edit)
     - 11.9
     - 8.4
     - -6.6
   * - 8
     - run 5 with the core latch reset on the rising edge, before the
       sampling instant (netlist edit)
     - 22.5
     - 23.5
     - -8.9
   * - 9
     - run 8 with 25 fF input capacitors (netlist edit)
     - 12.4
     - 8.5
     - -7.6
   * - 10
     - run 5 with the bias decoupling raised from 1 to 4 pF (netlist edit)
     - 9.3
     - 21.3
     - -7.8
   * - 11
     - run 5 with 16 um auto-zero switches (netlist edit)
     - 6.0
     - 19.5
     - -8.7
   * - 12
     - run 5 drawn
     - 9.7
     - 21.9
     - -8.2
   * - 13
     - run 12 with 10.8 um auto-zero switches drawn, the most that four
       fingers of the pmos row hold, and a 3 um auto-zero pull-up
     - 10.3
     - 20.7
     - -8.6

Run 13 also gave 7.3 mV at tt and 5.3 mV at ff, where the track is long
enough and the memory points away from the previous sample: the latch
resets after the sampling instant, and the extracted gate couplings to sp,
gp 0.315 fF against gn 0.213 fF, still wrote its previous decision onto the
floating gates. The shields had been added first for that cause: the
tracks B1 and B4 beside the gate tracks became ground shields outside the
output segments, which took the difference of the four gate-to-latch
couplings from 1.14 fF to 0.10 fF. The rest came from sp running on B0,
right over the row of gate contacts; sp moved to B6 above sn, with a shield
on B0, which leaves 0.02 fF (runs 14 in the verification record).

Kept: the 1 kohm full string, the resized track gating and done path, the
input gate drive on track, the 10.8 um auto-zero switches and the shields.
Dropped: the latch reset before the sampling instant (its kick lands in the
track phase and does not settle), the 25 fF capacitors (smaller memory
from settling but a larger kick on the smaller gate capacitance), wider
ladder-select inverters and bias decoupling (no gain). Wider auto-zero
switches than the pmos row holds would need the rows above it moved; they
were not drawn. A first try at them as one multi-finger device failed DRC,
because the generator puts every other gate contact at the top of a
multi-finger device, where the slice's source and drain stubs leave.


24 What the extracted slice still misses, and a fifth try at the range residue
===============================================================================

The history bench at tt and ss on the extracted slice of commit 94f25c0 in all
fifteen places, with slice 8's plates, gates, outputs and gating saved
(design runs, 2026-12-23), split its sample memory into two causes.

- At tt and ff the worst comparison (-787.5 mV after -375 mV against after
  -787.5 mV, 7.3 mV at tt) does not depend on the previous sample at all:
  the gate differentials of the two samples agree within 0.1 mV at the
  sampling instant and 0.2 mV until 0.1 ns before the core latch edge. Then
  the range comparators' input switches close on smp, and the bus jumps by
  about 60 mV toward their plates (toward mid-scale); through 4.9 fF of
  drawn coupling from vinp to platep (extracted, per side) the held plates
  of slice 8 move by +1.4 mV or -3.2 to -5.2 mV, with the sign of the
  *next* sample. The schematic has no such wire, so it did not show.
- At ss the plates are still 50 mV from their tap at the core latch edge
  (the ladder select rises 1.96 ns after the clock edge and the latch fires
  at 2.73 ns), and the gates keep a residue of the previous sample at the
  sampling instant: -12.4 mV after +725 mV against -7.9 mV after -787.5 mV
  (gate differential, 8 mV input-referred), after 1.23 ns of auto-zero.

Attempt: the range comparators' input switches driven by a new phase, the
sampling window ended by the track timeout, so that they reconnect after the
core latches have decided. History bench: memory 8.0 mV at tt and 32.7 mV
at ss, range shift 8.7 mV at tt and 118 mV at ss, because the range
comparators then track for too short a time. Dropped.

Not tried for want of time: ground shields between the input and plate
wires of the input switches, or cross-coupled dummy wiring from vinn to
platep, against the first cause; a faster range path and wider ladder
select and auto-zero switches against the second. The rows these misses
touch stand in signoff/pending with their figures.

25 The drawn slice's decision at ss and 125 C
=============================================

With the slice of commit 94f25c0 the decision bench (5 mV after a full-scale
sample of the other sign) decided +5 mV low at ss and 125 C with the passives
high, in both configurations, and met the row at -40 C (0.94 ns). A probe of
the bench (design runs, 2026-12-23) showed the preamplifier handing the latch
+10 mV at its clock edge and +15 to +18 mV after it, the right sign, so the
latch itself chose wrong. Cause: the auto-zero line azb runs on channel B
track 7 beside sp on track 6 for 15 um, and couples 1.73 fF to sp against
0.48 fF to sn; sp moved to track 6 in note 23. A netlist edit that set the
azb-to-sn coupling equal to azb-to-sp gave 0.92 ns at ss and 125 C, and with
the two smaller plate asymmetries also removed (azb to platen 0.53 fF, slr
to platep 1.07 fF against 0.13 fF) 0.91 ns.

Attempt, drawn: channel B reordered to sn, azb, sp, vbn, lclk on tracks 5 to
9, so that azb lies between the two latch nodes. DRC and LVS passed, azb
coupled 2.01 fF to each, but sp now ran under vbn (1.83 fF against 0.10 fF
for sn) and the bench still decided +5 mV low at 125 C (0.91 ns at -40 C).
Not kept. Two longer track timeouts (four delay stages of 0.35 and 0.45 um
instead of 0.25 um) changed nothing, so the edge that upsets the latch is
not the timeout. The row stands in signoff/pending in both configurations.


26 The latch's input nodes balanced with a shield
=================================================

A probe of the decision bench at ss and 125 C on the extracted slice of
commit 3bfd525 (design run, 2026-12-23) saved the latch nodes, the
preamplifier outputs and azb. The preamplifier handed the latch +15 mV at the
clock edge, and sn fell ahead of sp from the first 0.2 ns of the common-mode
discharge, so the latch decided low. The auto-zero line azb switched only
after done, 0.7 ns after the decision, and so did not upset it. Note 25 had
the cause wrong. Its netlist edit helped only because it added load on sn.

The extracted capacitances showed the latch's source nodes out of balance.
dip coupled 3.15 fF to vss and 0.87 fF to the latch tail, while din coupled
1.36 fF to vss and 2.08 fF to the tail. The tail falls with both nodes in the
first phase, so din's load was effectively about 1.8 fF lighter than dip's, and
din discharged faster. The cause is in channel A. dip on A0 lies above the
device row, but din on A4 had only the empty track A5 between it and the tail
on A6.

Fix: a vss shield on A5 under the whole tail segment, tied to the vss track
B0 by two metal3 links at x = +-4.6 um. DRC and LVS stayed clean. dip and din
now couple 3.40 and 2.64 fF to vss and 0.84 and 1.49 fF to the tail. Decision
bench on the extracted slice (design runs): 0.94 ns at ss and 125 C, 0.86 ns
at ss and -40 C. The history bench at tt and ss was unchanged (memory 7.28
and 13.31 mV, range shift 2.20 and 21.8 mV).


27 Floating preamplifier gates in the noise run at ff
=====================================================

The model bench's noise run holds one slice in its compare phase with the
auto-zero switches open, so the preamplifier gates float, and two noiseless
1 Gohm resistors to the preamplifier outputs held them for the operating
point. At ff, 1.89 V and 125 C (design run of the model bench on the
extracted slice, 2026-12-23) the leakage of the open low-threshold switches
moved the gates 96 mV from the auto-zero level, and the bench stopped on its
own 20 mV check. Fix: 10 Mohm resistors, which leave 1.0 mV at ff. Their
corner with the 42 fF sampling capacitors is 0.4 MHz, below the band of
10 MHz to 100 GHz, and the output noise at ff moved from 1.400 to 1.408 mV.


28 Encoder slack at the slow corner
===================================

The encoder's first RTL counted the fifteen thermometer bits in one stage,
and the sky130hd flow (flow/run_flow.py, ss_100C_1v60 with maximum wiring,
5 % derate, 2.5 ns clock) gave -2.55 ns of slow slack, with 0 violations and
+0.10 ns at the fast corner. The worst path ran from therm_sampled through an
xor3, or3 and maj3 chain to count_held and arrived at 5.17 ns. Cause: ABC
mapped the count against the typical library, where or4, maj3 and xor3
cells are quick, but at ss they take 0.65 to 1.5 ns each, and the whole
count sat in one stage.

Trials outside the repository first split the count into three five-input
counts in the second stage and their sum in the third (-0.56 ns; +0.47 ns
with a 4 ns clock), the same without reset on the inner registers
(-0.49 ns), and a third logic stage, which the two-cycle latency does not
allow (-0.42 ns). They were not kept.

The present RTL sorts therm[7:0] and therm[14:8] into two vectors whose bit k
is set when at least k inputs are set, which is AND-OR logic without carries
and stays an exact ones count for any pattern of bubbles, and stores four
group parities. The second stage merges the two vectors, reads the count
from them and applies the range merge as wiring. ABC maps against the ss
library, a list of slow cells (stacked p-channel devices or a second internal
stage) is kept out of mapping and repair, and the input and middle registers
each have a copy in a kept module that shares their fanout. A comparison in
Icarus of the old and new RTL over all 65,536 input patterns with a reset in
the middle found no difference in 131,076 cycles. The table below gives the
flow runs of the attempts (design runs, 2026-12-23, routed layout).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slow slack (ns)
     - Fast slack (ns)
     - Limited by
   * - one-stage count, typical mapping
     - -2.553
     - +0.103
     - fifteen-input count in one stage
   * - sorted halves, ss mapping, slow cells kept out
     - -0.426
     - +0.101
     - input register clock-to-Q of 1.09 ns from its fanout
   * - the same with the merges written out
     - -0.425
     - +0.101
     - input register clock-to-Q and a 0.32 ns rebuffer
   * - input register copy in a kept module
     - -0.186
     - +0.100
     - parity path to code[0] and code[1]
   * - four group parities stored in the first stage
     - -0.155
     - +0.099
     - count bit 3 through a loaded middle register
   * - middle register copy (kept)
     - -0.102
     - +0.099
     - register overhead in both stages
   * - the same at 50 % utilisation and density 0.70
     - -0.164
     - +0.098
     - worse
   * - the same with a setup repair margin of 0.3 ns
     - -0.201
     - +0.103
     - worse
   * - the same at density 0.45
     - -0.107
     - +0.099
     - no gain
   * - the same with a setup repair margin of 0.2 ns
     - -0.131
     - +0.103
     - worse
   * - two merge trees, one from each input register copy
     - -0.549
     - +0.098
     - synthesis mapped slow or2_4 cells
   * - the same at density 0.70
     - -0.107
     - +0.098
     - no gain

Larger flip-flops do not help, because at ss the slow library gives
dfrtp_4 a fall clock-to-Q 0.15 to 0.2 ns longer than dfrtp_1 at these loads
of 5 to 25 fF. In the kept design the worst path runs from the copy of
lower_held[4] through four gates to code[1], with a clock-to-Q of 0.85 ns
into a large a221oi input, and the clock-to-Q, setup and uncertainty take
about 1.25 ns
of each 2.5 ns stage at ss, and both stages are within 0.1 ns of closing.
The input paths have +0.22 ns and the outputs +0.31 ns, so the port budgets
do not limit. The row slack_slow stands in signoff/pending with its best
figure.


29 Deadline bench at ff with the shielded slice
===============================================

In the CI run of commit 8043a78, the first with the vss shield of note 26,
the deadline bench counted 4 wrong selections at ff (1.89 V, 125 C) in
mismatch sample 1, and 0 in the other eleven runs; with the slice of commit
dee9098 every run gave 0. The bench bisects the input onto the positive
range comparator's threshold (355.1 mV here), so that its latch is still
resolving at the deadline. At the deadline a_above was 0.907 V and a_below
0.960 V, both within 40 mV of half supply. The phase generator took that as
undecided and gave the full ladder consistently (full flag set, slice 12
decided on the full tap, the reduced ladder never above 15 mV), but the
bench counts a latch output above half supply as a decision and so expected
the reduced ladder, its flag and its decision, which makes all four checks
wrong. Whether the bench's half-supply reading or the phase generator's
gate threshold should define a decision at the deadline was not settled in
this session, and no fix was tried. The row stands in signoff/pending.


30 The reduced string at the core latch edge
============================================

The nine bad staircase steps at ss that notes 23 and 24 and the pending list
gave to the drawn slice's slow gates came from the reduced string. In every
reduced-range sample at ss slice 4's pair W_20 - W_12 read 42 mV toward
mid-scale at the core latch edge, against 1.2 mV on its full pair
G_25 - G_8: the reduced string was still 32 single 125 ohm units (4 kohm),
four times the impedance of the full string, and the plates' kick had not
recovered 0.84 ns after the select. Reduced thresholds then sat more than
37.5 mV toward mid-scale. The history bench had read the full string only,
so it did not show this, and the statements in notes 23 and 24 that the
slice's gates cause the staircase misses at ss are wrong for those steps;
the gate residue there sets the sample memory, not the staircase.

Fix: the reduced string is built like the full one, four 125 ohm units a
segment, 1 kohm in all. The history bench now prints the worst tap pair
error of each core string against the measured pin span. Design runs of
2026-12-24 on the extracted slice in all fifteen places, at ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 kohm reduced string
     - 1 kohm reduced string
   * - staircase bad steps
     - 9
     - 0
   * - error_reduced, error_full (LSB)
     - 1.25, 1.25
     - 0.75, 1.25
   * - range-jump sequence bad samples
     - 1
     - 0
   * - W_20 - W_12 at the core latch edge, reduced samples (mV)
     - -42
     - -9.2 to -9.4
   * - worst pair error, full and reduced string (mV)
     - not printed
     - 9.1 and 10.8
   * - power at ss (mW), pin span (V)
     - not run
     - 11.79, 0.784

The 4 kohm figures are from the CI run of commit 8043a78 and the design
review's probe; the 1 kohm figures from `signoff sim` of the staircase,
sequence and history benches at ss. The reference pins now carry 1.59 mA at
ss (1.2 mA before). Both strings are still about 9 to 11 mV short at the
latch edge at ss, because the ladder window there is 0.84 ns; that belongs
to the cycle and is left to its redesign.


31 Deadline bench reads the range latch by a band
=================================================

The bench of note 29 read a range latch output above half supply as a
decision, while the phase generator's gates may read a rail near half supply
either way. The bench now classes the positive range latch at the deadline as
decided below (a_below above 80 % of the supply and a_above below 20 %),
decided above (the other way round) or undecided, and prints the class as
latch_class (-1, 1 or 0). A decided latch must select its own ladder, with its
flag and slice decision, as before. An undecided latch may select either
ladder, provided that the full flag and slice 12's decision agree with the
ladder closed 0.3 ns before the core latch fires and that the other ladder
stays open from the range latch clock to the next sampling instant. The
measurement is an include (benches/deadline_measure.inc) with tests on planted
waveforms, among them the rails of the missed run.

With the threshold clock alone, the planted deadline fault (full ladder
requested before the deadline) was caught at tt and at ff in samples 1, 3 and
4, but not at ss nor in ff sample 2: there the latch is still on its low rails
at the deadline, so only the full ladder closes, which is the correct answer
for an undecided latch. The bench therefore checks the same clock once more
with the input 30 mV inside the threshold, where the latch decides below well
before the deadline and must give the reduced ladder alone. At ss this second
clock gave latch_class -1 and 0 wrong selections in all four samples, and
with the fault 2 wrong selections in every sample (design runs of 2026-12-24,
extracted slice). The bisection transients now stop at 7 ns, just after the
range latch is read at 6.8 ns, instead of running to 9.2 ns.

In design runs of commit c4fc20d the latch was undecided at the deadline in
all twelve threshold runs (tt, ss, ff, four samples each) and every run gave
the full ladder consistently, 0 wrong selections. At ff sample 1 the rails
read 0.751 and 0.832 V at this commit, against 0.907 and 0.960 V in the CI
run of commit 8043a78; the reduced string changed in between, and why the
rails moved was not examined.

With the 7 ns bisection deck and both clocks (design run of commit ddba0f0,
2026-12-24, extracted slice, `signoff sim` of the deadline bench with the
planted deadline fault applied to a copy), the row failed in all eight runs
at tt and ff, with 1 wrong selection in each; at ff in sample 2 only the
inside clock counted it. The ss runs of the fault are those above.


32 The encoder's third register stage
=====================================

Note 28 left the two-stage encoder 0.10 ns short of slow-corner slack at
400 MHz, because clock-to-Q, setup and uncertainty take about 1.25 ns of each
2.5 ns stage at ss. The plan gives the encoder a third register stage and one
cycle more latency. The first stage still registers therm and full. The
second registers each sorted half as its merge terms, at most two terms of
each level in each of three parts, so the OR of the parts is the merge and
its last gate moves into the next stage. The third ORs the parts, merges the
two halves and registers the even levels of the merged vector with the
stored parity of the count. The fourth reads the count from those levels and
the parity and applies the range merge as wiring. The count stays exact for
every pattern of bubbles, since each stage is an exact part of the ones
count.

A sample taken at rising edge n now reaches code after edge n + 4. The logic
bench, the reset test, the cosimulation case, the staircase and sequence
decks (codes read one period later, runs one period longer) and the model's
testbench follow the new latency. The planted range-flag fault moves to the
new last stage.

Design run of commit 13033b1 (2026-12-24, `signoff sim` of the logic, reset
and flow benches): logic bench 0 failures in 8210 checked outputs, 0 unknown
outputs after reset, 0 routing and antenna violations, slow slack +0.1025 ns
(ss_100C_1v60, maximum wiring, 5 % derate, 2.5 ns clock), fast hold slack
+0.0984 ns. With the range-flag fault applied to a copy, the logic bench gave
1926 failures. The row slack_slow leaves signoff/pending.


33 The model at the core latch edge
===================================

The agreement row read 0.5 LSB, its limit, at codes 9 to 11 (verification
record, section 6). The model took its ladder taps from an operating point
and its memory from a ratio of gate differences, so it carried neither the
strings' kick at the core latch edge nor the input bus's pull on the held
plates. The model bench now takes both from its own eight-sample converter
run, in which the samples alternate range and level: every slice's tap pair
at each core latch edge on the ladder that the sample took, averaged over
the samples of each range; and the input stored on slice 8's floating gates,
fitted against the sample, the previous one and the next one, which gives
the gain, the previous sample's memory and the next input's pull (bus). Three
zero samples, each before a different level, give the pull on plates that
start on their tap. The operating-point ladder run is gone. The model
compares the stored sample plus bus times the present input with each
slice's latch-edge pair plus its offset; the range comparators use the gain
alone, since they hold their own plates.

Design runs of commit 833edca at tt (2026-12-24, extracted slice, three
mismatch samples, model bench): gain 0.998 to 0.999, memory -0.01 % of the
step, bus 0.00 to 0.51 %, reduced pair of slice 7 -48.78 mV against -48.9 mV
from the 0.782 V pin span, kick toward mid-scale 0.42 mV (full) and 0.70 mV
(reduced), fit residual 0.20 mV, SNDR 23.80 to 24.05 dB. The agreement bench
at tt found one transition differing, at code 9, by 0.25 LSB (12.5 mV), the
resolution of its two interleaved staircases; at commit 0b63b0d it was
0.5 LSB at codes 9 to 11. The bench cannot resolve less than 12.5 mV, so a
single transition one staircase step apart is what limits the figure. Each
model bench run took 6.3 CPU-minutes at tt, of which 3.2 to 3.6 went to the
converter run, 1.2 to 1.6 to the range comparators and 1.0 to 1.3 to the
offset search.

The model's unit tests give each new parameter a known answer: planted
converter waveforms with a set gain, memory and pull, planted tap pairs, and
a parameter file with a line given twice or a value followed by text, which
must fail.


34 CI time: a 20 ps staircase step and the ladder fault on the range-jump row
==============================================================================

A clean clone of commit f59f853 took more than 60 minutes for .ci/run, above
the 45-minute aim of the drawn converter. The two longest parts were the
staircases at a 10 ps step (three corners, the stretch rate and two in the
agreement bench) and the nine model bench runs that the planted ladder fault
made for the sndr row.

Note 18 kept the 10 ps step because 50 ps changed codes at ss. At 20 ps the
staircase gave the same 64 codes and ranges as at 10 ps at every corner on
the extracted slice with the 1 kohm reduced string (design runs of
2026-12-24, `signoff sim` of the staircase bench): at ss 911 against 1263
CPU-seconds, at ff 14.6 against 24 minutes of wall time on a shared machine,
and at tt the agreement bench's two transistor staircases gave identical
records (2266 against 2763 CPU-seconds). The staircase bench and the
agreement bench's staircases now take 20 ps. The sequence bench at 20 ps
gave records byte for byte equal to those at 10 ps at tt, ss and ff, in 324
to 368 s of wall time against 477 to 544 s (design runs of commit 07b557f,
2026-12-24), and takes 20 ps too. The agreement bench at tt with the 20 ps
staircases still found 0.25 LSB at code 9 (design run of commit 07b64cc,
18 minutes of wall time for its three parallel processes). The stretch
staircase at 400 MS/s keeps 10 ps, since it was not compared.

The planted ladder fault (segment 16 of the reduced string ten times long)
is now aimed at the range-jump row. On a patched copy the sequence bench
gave 2 bad samples and a reduced-range error of 1.75 LSB at tt, ss and ff
(design runs of commit ddba0f0, 8 to 8.5 minutes each), so the row fails at
every corner, against 25 CPU-minutes for its three runs where the sndr row
took about 57 for nine model runs. The fault still moves the model: on a
patched copy of commit 1238f69 the model bench gave 16.03 to 16.45 dB at tt
in three samples, against 23.80 to 24.05 dB without it at commit 833edca,
whose model is the same (design runs of 2026-12-24).


35 CI time: the agreement staircases in halves, a shorter deadline search and the model's 20 ps step
=====================================================================================================

The CI run of commit fb02d68, with the cuts of note 34, was green but took
55 minutes on 8 cores: 1.1 minutes to build and test, 0.5 for the core_slice
configuration, 36.6 for the converter's rows and 16.7 for its planted faults.
The rows kept all eight cores busy (about 293 CPU-minutes in 36.6 minutes),
and the agreement bench, which signoff starts after the nine model runs, ended
last but one. The faults run side by side with about two cores each, so the
twelve deadline runs of the deadline fault, 2.8 minutes each, set the fault
phase. The table of the verification record, section 7, gives every bench's
time in that run.

Four changes, each checked in design runs of 2026-12-24 on the extracted
slice (commit fb02d68 with the change; wall times on a machine running
twelve simulations on eight cores):

- The agreement bench runs each of its two staircases as two consecutive
  halves of 32 steps, each from its own first input held, four ngspice runs
  beside the model's block runs, and the model runs the same halves. The
  joined halves gave the same 64 codes and ranges as the whole staircases of
  the CI run, the row read 0.25 LSB at code 9 as before, and the bench took
  10.5 minutes instead of 17.1.
- The deadline bench's bisection takes 14 halvings of its 150 mV window
  instead of 24, which leaves 9.2 uV. In all twelve threshold runs the range
  latch was still undecided at the deadline (latch_class 0, rails between
  0.09 and 1.06 V), the thresholds moved by at most 4 uV, the row read 0 in
  every run, and the planted deadline fault failed it in all twelve. A run
  took 2.3 minutes under that load against 2.8 in the CI run.
- The model bench's converter run takes 20 ps, as the staircases. At tt in
  three samples its block CPU time fell from 202 to 91 to 106 s, the tap
  pairs moved by at most 0.02 mV, the aperture by at most 2.3 ps, the
  tracking time constant by at most 0.8 ps, the bus pull by at most 0.04 %
  of the input, and the SNDR by at most 0.005 dB (23.807 to 24.050 dB).
- The trim procedure measures each code around the prediction on a +-10 mV
  ramp instead of +-16 mV, with the wider ramp still behind it. In all twelve
  runs (tt, ss and ff, four samples each) it visited the same codes and gave
  the same trim codes, trimmed thresholds and corner thresholds as the CI
  run.

The stretch staircase at 400 MS/s at 20 ps gave 6 bad steps against 7 at
10 ps (codes 13 and 14 at -62.5 mV, 19 and 18 at +162.5 mV), so it keeps its
10 ps step. The converter configuration now lists its project rows with the
longest benches first (history, sequence, deadline, range decision), so that
the short runs fill the end of the row phase.


36 Faster track gating in the drawn slice
=========================================

On the extracted slice of commit 9335782 the decision bench took 0.63 ns at
ss and -40 C (0.67 ns at 125 C) from the rising latch clock at the slice's pin
to en at half supply (run 2 below). A probe of that run showed where the time
went after the latch rails: 55 ps in the done detector's NOR,
100 ps in the done inverter and the track NOR, 108 ps in the track inverter,
107 ps in the input gate NAND and 78 ps in the en inverter. The aim was at
most 0.6 ns at ss.

Changes
-------

- track is now NAND(doneb, tmob), which is done or tmo with two gates
  fewer. The latch's done detector gives doneb to the slice through a new
  subcircuit strongarm_latch. The subcircuit strongarm wraps it with the old
  done inverter, so the range comparator and the phase generator's replica
  keep the same circuit and port. The slice makes its own done port from
  doneb with a minimum inverter, since nothing loads that port.
- The NAND's pull-ups are 8 um on each input, split over two columns, against
  22 um of gates and 16 fF of drawn wire on track. tmob comes from a local
  1.5/3 um inverter. doneb sits next to the output in the nmos stack, so a
  decision does not charge tkx.
- The input gate NAND's nmos went from 3 to 4 um each.

The ladder select still falls one gate after track and en rises two gates
after it. The couplings of the preamplifier gates to sp and sn were unchanged
within 0.001 fF (extracted), so the shields keep their balance.

Design runs
-----------

These design runs were made on 2026-12-24. "Netlist edit" marks a run on the
extracted netlist of commit 9335782 with the gating rewired by hand. The
other runs are extracted from the drawn layout, and the schematic runs are
named as such. The figures are the decision bench's track_ns and delay_ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Slice
     - track_ns at ss, -40 C
     - track_ns at ss, 125 C
     - delay_ns at ss, -40 / 125 C
   * - 1
     - commit 9335782, schematic
     - 0.376
     - 0.406
     - 0.430 / 0.459
   * - 2
     - commit 9335782, extracted
     - 0.632
     - 0.666
     - 0.861 / 0.936
   * - 3
     - run 2 with track = NAND(doneb, tmob), 4 um pull-ups (netlist edit)
     - 0.548
     -
     - 0.881 / -
   * - 4
     - run 3 with 8 um on doneb (netlist edit)
     - 0.488
     -
     - 0.866 / -
   * - 5
     - run 4 with 8 um on tmob, 4 um input gate NAND (netlist edit)
     - 0.470
     - 0.513
     - 0.863 / 0.935
   * - 6
     - run 5, schematic
     - 0.288
     - 0.319
     - 0.429 / 0.459
   * - 7
     - run 5 drawn (commit 5cbfcbe), extracted
     - 0.487
     - 0.529
     - 0.852 / 0.929
   * - 8
     - run 7 with 16 um auto-zero switches and a 4 um pull-up on azb,
       extracted (not kept)
     - 0.486
     - 0.528
     - 0.856 / 0.938

Run 7, the slice kept, gave track_ns of 0.395 ns at tt (27 C) and 0.343 ns
at ff (125 C), with delay_ns of 0.694 and 0.609 ns. It passes the core slice
configuration's sign-off (DRC, LVS, the decision row at ss and the planted
label fault). A doneb pull-up of 4 um in run 3 was
the largest single loss, so both NAND inputs got 8 um. A 2 um NOR in the
done detector gained 11 ps more in a netlist edit, but it would also have
moved the range comparators and the deadline replica, so it was left out.

With doneb held high in the netlist edit of run 5, so that only the
timeout starts the track phase, tmob to en took 222 ps against 215 ps from
doneb to en, and tmo to en 270 ps. With 4 um on tmob it took 302 ps.

Order of the edges
------------------

In run 7 at ss and -40 C the ladder's nmos gate slr fell through 1.2 V
94 ps before en rose through 1.2 V (120 ps in run 2). On the pmos side the
input gate enb fell through 0.6 V 87 ps before the ladder's slrb rose
through it (73 ps in run 2), so for that long both pfets conduct, before
and after this change.

In the converter
----------------

The history bench at ss, extracted slice, gave these figures against the CI
run of commit c82a43a, which had the slice of commit 9335782.

.. list-table::
   :header-rows: 1

   * - Slice
     - memory_mv
     - range_shift_mv
     - gap_ns
   * - CI run of commit c82a43a
     - 13.01
     - 20.40
     - 0.214
   * - run 7
     - 9.70
     - 13.19
     - 0.233
   * - run 8
     - 9.17
     - 12.52
     - 0.225

Both rows stay in signoff/pending.

Wider auto-zero switches
------------------------

Four 4 um fingers per side fit the pmos row, since they may reach up under
channel C, where only the tracks of gp and outp drop vias onto them. DRC
and LVS passed at the same slice height (run 8). They took 0.5 mV off the
memory, much less than the 2.7 mV of the netlist edit in note 23, because the
gating change had already lengthened the track phase. The offset bench at tt
with 30 mismatch samples gave a sigma of 5.26 mV for run 8 against 4.74 mV
for run 7, on the same draws, with one sample moved by 4.25 mV. The memory
gained about as much as the offset lost, and the memory row stays missed
either way, so the 10.8 um switches were kept.


37 A self-timed core latch clock, first design runs
===================================================

The phase generator on branch cycle (commit 6f07424) fires the core latches
from a replica of one loaded tap: a trigger latch set when either ladder line
falls at the far end of the column, or by a backstop three slow stages after
the deadline, charges 14 string units of res_high_po into 300 fF of
cap_mim_m3_1, and a detector on that node drives lclk. The range latches
reset from ck2 to ck6 and hold their decisions through the falling edge, so
that the select path has no hold latch. The ladder requests are gated with
the range latch clock, a selection window shuts the line drivers from the
rising edge to ck6, and the range latch and the deadline replica are wider
(12 um tail, 6/0.15 um inputs, 3 um reset switches). None of this is in the
converter's rows yet.

Design runs on 2026-12-24, range path and converter at ss (1.71 V, -40 C)
with the extracted slice of commit 9335782, times from the rising clk edge:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Result
   * - 1
     - self-timed latch clock, range latch clock on ck6
     - the latches reset only when the replica node emptied, so track ended
       1.9 ns after the edge and held the ladder off its plates until 2.4 ns
   * - 2
     - range latches held to ck2 to ck5, requests gated by the range latch
       clock
     - the replica's done stayed high through the short reset window and
       forced the full ladder in every sample
   * - 3
     - reset window ck2 to ck6, wider range latch and reset switches, the
       deadline a rising-edge delay after the replica
     - range_decision margin -0.23 ns at ss, -0.17 ns at tt and -0.13 ns at
       ff (limit -0.1 ns); untrimmed thresholds 369 mV at ss and 329 to
       352 mV at tt and ff
   * - 4
     - run 3 in the converter
     - decided sample: range latch at 1.27 ns, far line at 1.63 ns; the
       stale deadline of the previous cycle set the backstop before the
       range latch clock, and the latch clock rose slowly through a NOR
       driver, firing at 3.17 ns

What is left: a buffer between ck2 and the wide range latch clock NAND,
which slowed the delay line by 0.19 ns at ck6, an inverter driver for the
latch clock, the replica's capacitor set for a 1.0 ns window at ss, and then
the history, range_decision, deadline and trim benches at tt, ss and ff.
The select path measured 0.36 ns from a decided range latch to the far
line at ss, against 0.30 ns in the plan's budget from the deadline to the
far slice's switch gates.


38 The self-timed core latch clock in the converter
====================================================

Branch cycle completes the phase generator of note 37 and widens the slice
latch's reset switches. It was merged in commit 304fd63 and the merge was
reverted in commit db19ce7 after the CI run below, so the converter's
circuits are again those of commit 13935bb. The branch as merged is commit
7a47505 (a later merge has to revert the revert first); its changes after
the revert did not land and are described at the end of this section.
Every run below was made on 2026-12-24 with the extracted slice in all fifteen places, at ss
(1.71 V, -40 C) unless a corner is named. The probe runs are plain decks
of seven samples (0, 0, -787.5, +380, -787.5, +375 and +725 mV) run with
`signoff sim`; they read the far ends of the select lines and of lclk and
slice 4's auto-zero and input gate drive. Their errors are the tap pair
errors of both core strings at the far lclk edge against the measured pin
span, as in the history bench.

Changes
-------

- The range latch clock NAND takes ck2 and a taper off ck5 through buffers
  of its own, so that its 16 um of gates no longer slow the delay line:
  the range latch clock rose at 0.92 ns instead of 1.14 ns after the edge.
- The backstop's three delay stages delay only the rising edge and its NAND
  takes the range latch clock, so a stale deadline clears within a gate.
- The trigger is cleared in the reset window and the replica node is
  emptied whenever the trigger is clear, not only in the window.
- lclk is NAND(lclk1, enable) and an inverter, 8/16 um; the enable is
  trigger, range latch clock and a reset pulse from ck1 to ck3, through a
  long-channel inverter that holds the latch reset about 0.1 ns behind the
  slices' sampling instant. The track timeout starts from the same edge.
- The replica is 11 units of 125 ohm into 208 fF.
- The ladder line drivers' pull-ups went from 4 to 6 um.
- The slice latch's four reset switches went from 1 to 3 um, drawn. The
  core slice sign-off passed (DRC, LVS, the decision row and the label
  fault). decision bench delay_ns at ss -40 / 125 C: 0.852 / 0.929 ns
  with 1 um (CI run of commit 13935bb), 0.796 / 0.897 with 2 um and
  0.777 / 0.870 with 3 um; track_ns 0.489 / 0.536 ns with 3 um.

Design runs
-----------

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Window, track phase (ns)
     - Worst tap error (mV)
     - Found
   * - c1
     - buffered range latch clock, rising-edge backstop, lclk as
       NAND(lclk1, rclk) and an inverter, 11 units into 300 fF
     - 1.18, not read
     - -21.7
     - the slices' track phase ended only at the falling clock edge, so
       the ladder reached the plates 2.0 ns after the edge: the replica
       node, and with it lclk1 and tmo, emptied only in the short reset
       window
   * - c2
     - replica emptied whenever the trigger is clear, lclk ended by the
       trigger
     - 1.36, 1.27 to 1.35
     - -56.2
     - lclk fell 1.2 ns after the edge; the slice latch then took 0.7 ns to
       reset with its 1 um switches, so the ladder still closed 2.0 ns
       after the edge
   * - c3
     - lclk ended by the range latch clock, tmo driver 4/8 um
     - 1.39, 1.24 to 1.32
     - -7.9
     - the latches reset from 0.88 ns
   * - c5
     - reset pulse from ck1 to ck3, 208 fF
     - 1.22, 1.38 to 1.46
     - -6.0
     - lclk fell 0.01 ns after slice 4's auto-zero switches opened, too
       close: the latch's reset kick reaches outp and the auto-zero loop
   * - c8
     - reset pulse after the auto-zero buffer, 250 fF
     - 1.35, 1.22 to 1.34
     - -5.7
     - lclk fell 0.12 ns after the auto-zero opening; trigger to lclk
       took 1.2 ns, 0.59 ns of it gates after the replica's crossing
   * - c9
     - two-stage detector path, reset pulse from ck1, 208 fF
     - 1.15, 1.48 to 1.55
     - -8.0
     - lclk fell with the auto-zero opening again
   * - c10
     - run c9 with 2 um latch reset switches
     - 1.20, 1.42 to 1.49
     - -5.0
     - the slice latch reset 0.1 ns sooner
   * - c12
     - 3 um reset switches, long-channel enable inverter
     - 1.22, 1.37 to 1.45
     - -4.6
     - lclk fell 0.10 ns after the auto-zero opening; at ff the trigger
       of sample 3 stayed at 0.97 V, because the backstop cleared only
       after the short reset window there
   * - c13
     - backstop NAND takes the range latch clock, 6 um line pull-ups
       (merged)
     - 1.22 to 1.24, 1.34 to 1.42
     - -4.4
     - at ff window 0.76 ns, track phase 1.99 ns, error -2.2 mV; at tt
       (run c12) 0.91 to 0.92 ns, 1.97 to 1.98 ns, -3.9 mV

The window here runs from the far select line at half supply to the far
lclk edge. The history bench reads the select at the far slice's switch
gates instead, and those close later, as below.

range_decision with run c12's phase generator: -0.275 ns at ss, -0.211 ns
at tt and -0.175 ns at ff (limit -0.1 ns, design runs).

The history bench at ss
-----------------------

The history bench at ss on run c12 (design run, extracted slice) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Deadline case
     - Full range
     - Reduced range
   * - select at the far switch gates, latch clock (ns)
     - 2.08, 2.99
     - 1.83, 2.67
     - 1.84, 2.68
   * - ladder window, track phase (ns)
     - 0.91, 1.06
     - 0.84, 1.37
     - 0.85, 1.34
   * - ladder error (mV)
     - 2.89
     - 3.03
     - 4.89
   * - memory (mV)
     - 16.00
     - 6.90 (+)
     - 5.23 (-)
   * - range shift (mV)
     - 24.77
     - 6.43 / 7.24
     - 1.46 / 3.01

ladder_settling is met there (4.89 mV against 6.25 mV), ladder_exclusive
too (0 overlaps), and the bottom-plate gap is 0.235 ns. sample_memory and
range_in_converter are missed, worse than in the CI run of commit 13935bb
in the deadline case (11.67 and 13.41 mV there) and better away from it.

Causes found
------------

- The select line reaches the far slice at about 1.47 ns, but the slice's
  ladder switches close only after its latch has reset and its track
  phase ended, at 1.83 ns: the latch may reset only after the sampling
  instant, the reset takes 0.6 ns and the select NOR's two series pfets
  another 0.2 ns. So 1.21 ns of the 4 ns period pass from the sampling
  instant to the ladder on the plates, and the ladder window and the
  track phase share the remaining 2.21 ns less the 0.58 ns from the latch
  clock to the track start. The issue's 1.0 ns and 1.25 ns need 2.25 ns.
  Gating the slice's ladder switches with track and smp instead of track
  alone would let them close on the select line, about 0.35 ns sooner;
  that is a change of the drawn slice's logic strip, not made here.
- In the deadline case the history bench's bisection finds the input at
  which the range latch resolves as the deadline forces the full request,
  so the two requests reach the mutex together and it takes 0.25 ns longer
  to grant. The core latch clock follows the late line, and the track
  phase shrinks to 1.06 ns.

The CI run of commit 304fd63
----------------------------

A clean-clone `bash .ci/run` of commit 304fd63 (2026-12-24, 18:11 to 19:01
UTC, 50 minutes, exit code 1) ended in SIGNOFF PASS for core_slice (with the
3 um reset switches) and SIGNOFF FAIL for cuarta_flash, 15 of 26 rows met:

- function and function_typical: 2 bad steps at tt, the inputs -362.5,
  -337.5, +337.5 and +362.5 mV converted in full range, inside the range
  thresholds.
- range_threshold_positive and _negative: 408.25 and 412.25 mV at ff
  sample 1 after trim (limit 355 to 395 mV); the untrimmed offset there
  read 37.25 mV, beyond the trim's reach.
- deadline: 1 wrong selection in 9 of 24 runs, at tt sample 1 among them;
  so the planted deadline fault could catch nothing and failed as well.
- sndr and model_agreement gave no value: the model's parameter runs look
  for the core latch clock in the second half of the period
  (tools/model_parameters.py), and it now fires before it at tt and ff.
- The history bench at tt was killed by the kernel for lack of memory
  (2.4 GB of ngspice while the other long benches ran), so the cycle rows
  had no tt value.
- History at ss: memory 12.38 mV, range shift 26.17 mV, ladder error
  4.76 mV, 0 overlaps; ladder window 0.91 / 0.86 / 0.86 ns and track
  phase 1.04 / 1.34 / 1.32 ns in the deadline, full and reduced cases.
- History at ff: memory 2.85 mV, range shift 66.59 mV, ladder error
  2.15 mV; ladder window 0.55 / 0.47 / 0.48 ns, track phase 2.00 ns.
- staircase at tt: power 15.15 mW (14.50 mW in the CI run of commit
  13935bb).

So the self-timed clock met ladder_settling at ss and ff, but the earlier
range latch clock (0.97 ns after the edge at ss, against 1.06 ns) left the
range comparators' preamplifiers less time, which moved the thresholds at
ff and left decisions near the thresholds to the deadline at tt, and the
range shift at ff grew to 66.6 mV, not yet examined. What is left before
the branch can return: the range latch clock back on ck6 or the trim range
widened, the range shift at ff traced, the model's latch window measured
from the edge, and the history bench's memory at tt.

A range path probe at ff (design runs, 2026-12-24, schematic phase
generator and range comparators, trim code 8) read the positive range
preamplifier's differential output 20 ps before the range latch clock, for
inputs of 0, +787.5, +375, -787.5, +375, +787.5 and +375 mV:

.. list-table::
   :header-rows: 1

   * - Phase generator
     - Range latch clock (ns)
     - 0 mV
     - +787.5 mV
     - -787.5 mV
     - +375 mV, after +787.5 / after -787.5 mV
   * - main (commit 65e98bd)
     - 0.65
     - -696 mV
     - +777 mV
     - -846 mV
     - +104.1 / +103.8 mV
   * - branch cycle (phase generator of commit 7a47505)
     - 0.59
     - -215 mV
     - +192 mV
     - -401 mV
     - -58.5 / -57.5 mV

So on branch cycle the preamplifier output at the range latch clock is a
third to a half of main's, and at +375 mV it has the other sign: the range
latches, wider there (12 um tail, 6/0.15 um inputs), reset only from ck2, and
their reset kicks outp and outn 0.3 ns (at ff) before they fire again, where
on main they reset from the falling edge. That moves the untrimmed
thresholds and slows decisions near them, which matches the trim failure at
ff and the wrong ranges at tt. The previous sample's sign changed the output
by only 1 mV in the range path alone.

A further candidate for the range shift in the converter, not yet checked by a run: on branch cycle
the range latches stay decided from ck6 through the falling edge to ck2 of
the next cycle, so they are still decided while the range preamplifiers
auto-zero and sample, and their reset at ck2 comes after the sampling
instant, 0.3 ns before the next range latch clock. Both the decided latch's
gate load and its reset kick on outp and outn depend on the previous
decision. A range path probe at tt (design run, 2026-12-24, schematic
phase generator, trim code 8) chose the reduced ladder for +-337.5 mV and
the full one for +-362.5 mV, as its untrimmed threshold of about 341 mV
asks, so the range path alone did not show the converter's wrong range at
tt. The range latches therefore need to reset long before they fire again,
which brings back a hold of the selection that outlasts them, as on main.

Branch cycle after the revert
-----------------------------

Changes on branch cycle after the revert, which did not land on main and
are described here so that they can be redone, change the phase
generator: the range latches fire at ck6 and reset from two stages after the
falling edge, as on main; the ladder requests last to the falling edge and
each ladder line then holds itself, through an OAI gate and a local
inverter, until the selection window shuts at the next rising edge; the
trigger of the core latch clock keeps its own reset window from ck2 to ck6;
the true lines are driven by 5/10 um inverters again. A first cut held the
lines through the loaded phf and phr, which fell too slowly for the hold to
clear in the window, so both lines stayed on (range path probe at tt).
The model's parameter runs look for the core latch clock from the sampling
instant on, with tests of a clock at 1.7 ns, one at 2.8 ns and one that
never rises (the old code fails the new test).

Design runs of 2026-12-24 on that branch, extracted slice. The trim and
range_decision runs were made on an earlier state of it, whose lines could
both stay on, the staircase, sequence and history runs on a later one and
the deadline run on the last:

- range path probe at ff (the earlier state): the range preamplifier's output before the latch
  clock was +25.7 mV at +375 mV and +409 mV at full scale (main: +104 and
  +777 mV; the branch before: -58.5 and +192 mV), the same after either
  sign of the previous sample; at tt +15 and +437 mV.
- trim at ff: thresholds 375.75 to 385.38 mV, met (limit 355 to 395 mV).
- range_decision: -0.211 ns at tt, -0.275 ns at ss and -0.178 ns at ff, met.
- deadline at tt: 0 wrong selections in all four samples, met.
- sequence (range_jump) at tt: 0, met.
- staircase at tt: still 2 bad steps, the same four inputs (-362.5, -337.5,
  +337.5 and +362.5 mV) in full range; power 15.18 mW.
- history at ss: memory 15.62 mV (deadline case; 5.81 and 5.12 mV away from
  it), range shift 28.87 mV (deadline case; 6.95 / 7.75 mV full and 2.08 /
  3.75 mV reduced), ladder error 4.70 mV, met; deadline case window 0.91 ns
  and track phase 1.01 ns.
- history at ff: memory 3.60 mV, range shift 23 to 52 mV in every case,
  ladder error 1.64 mV.

So the range comparators' thresholds inside the converter still move by
tens of millivolts against the range path alone, and at tt by more than
the 37.5 mV between the staircase's nearest steps and the threshold; on
main the range shift is 7.1 mV at tt and 12.8 mV at ff. The cause is not yet
found. The branch is not merged.

