======================
Cuarta-flash datasheet
======================

1 Description
=============

Cuarta-flash is a 250 MS/s adaptive-range 5-bit flash ADC hard macro on SKY130
for the baseband of an automotive pulse-radar receiver. A fixed-range flash
sets its LSB for the largest echo, so small echoes lose their amplitude. In
this converter two range comparators compare every sample with about
+-375 mV differential. Inside that window the fifteen core comparators
compare the held sample with a reduced ladder of 50 mV steps (0.8 Vpp), and
outside it with a full ladder of 100 mV steps (1.6 Vpp). The encoder counts
the core decisions and merges the count with the range flag into a 5-bit code
in reduced LSBs, so a small echo keeps twice the resolution of a large one.

The macro contains the analog converter (cuarta_flash, transistor level) and
its encoder (cuarta_encoder, synthesisable SystemVerilog for the
sky130_fd_sc_hd library). The blocks are connected as shown below.

::

   vinp, vinn --+--------------------------+----------------------+
                |                          |                      |
      range_comparator x2          core_slice x15               ladder
      (trim_pos, trim_neg)         sampler, preamplifier      full 32 x 31.25 ohm
                |                  with full/reduced select,  reduced 32 x 31.25 ohm
                | above/below      StrongARM latch            range 32 x 125 ohm
                v                          | therm[14:0]      vrefp, vrefn
      phase_generator -- az smp rhold rclk lclk tmo phf phr --> slices
        clk ->  full -----------------------+
      bias -- vbn to all 17 tails           v
                            cuarta_encoder -- code[4:0], range_full

A code D stands for (D - 15.5) x 50 mV in both ranges. The reduced ladder
gives codes 8 to 23. On the full ladder the code moves in steps of two, to 0,
2, 4, 6 and 8 below about -375 mV and to 23, 25, 27, 29 and 31 above +375 mV.
Between 350 and 400 mV of either sign both ladders give the same code (8 or
23), so the transfer has no step where the range changes.

2 Pins
======

The analog macro has the pins in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - analog in
     - 0.5 to 1.3 V
     - differential input, common mode 0.90 V, driven through 50 ohm
   * - vrefp, vrefn
     - analog in
     - 1.30 V, 0.50 V
     - ladder ends, source impedance 5 ohm or less
   * - clk
     - in
     - 0 to VDD, 50 % duty
     - conversion clock, sampling at the rising edge
   * - trim_pos[3:0], trim_neg[3:0]
     - in
     - static CMOS
     - range comparator trim, offset binary, 8 is no trim
   * - therm[14:0], full
     - out
     - CMOS
     - core decisions and range of the last sample, to the encoder
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for the converter

The encoder has the ports in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the converter's clock
   * - rst_n
     - in
     - asynchronous reset, active low, clears every register
   * - therm[14:0], full
     - in
     - from the analog macro, registered at the rising edge
   * - code[4:0]
     - out
     - conversion result in reduced LSBs
   * - range_full
     - out
     - high when the code was converted on the full ladder

3 Timing
========

The sample is taken when the auto-zero switches of the slices open, one delay
stage after the rising edge of clk (0.50 ns at tt, extracted slice, model
bench of the CI run of commit 65e98bd). The range comparators sample at the
same instant and their latches fire eight delay stages after the edge. The
phase generator then connects the selected ladder to the core plates, or the
full ladder when no range decision is ready by the deadline, which a replica
latch fired with the range latches sets. The core latches fire two delay
stages after the falling edge and resolve during the next track phase. Each
slice starts to track the input when its own latch has decided, or at a
timeout.

The table below gives the cycle's events from the rising clock edge at
250 MS/s, as the history bench measured them at slice 4 and the far slice in
the CI run of commit 65e98bd (extracted slice): for its sample on the positive
range threshold, found by bisection, whose selection waits for the deadline,
and for a full-range and a reduced-range sample away from the thresholds.
The ladder window runs from the select at the far slice's switch gates to the
core latch clock, and the track phase from the slice's track start to the
next sampling instant. The self-timed core latch clock of design notes 37 and
38 is not in this circuit; at ss the ladder window and the track phase are
short of the 1.0 and 1.25 ns that the cycle's redesign aims at.

.. list-table::
   :header-rows: 1

   * - Event (ns from the rising edge)
     - tt, threshold / full / reduced
     - ss, threshold / full / reduced
     - ff, threshold / full / reduced
   * - Sampling instant
     - 0.52 / 0.52 / 0.51
     - 0.61 / 0.61 / 0.61
     - 0.48 / 0.48 / 0.48
   * - Range latch clock
     - 0.80 / 0.79 / 0.79
     - 1.06 / 1.06 / 1.06
     - 0.65 / 0.65 / 0.65
   * - Deadline
     - 1.16 / 1.14 / 1.15
     - 1.52 / 1.51 / 1.51
     - 0.96 / 0.95 / 0.95
   * - Select at the far slice's switch gates
     - 1.78 / 1.58 / 1.58
     - 2.37 / 2.08 / 2.08
     - 1.48 / 1.35 / 1.35
   * - Core latch clock
     - 2.62 / 2.62 / 2.62
     - 2.80 / 2.80 / 2.80
     - 2.54 / 2.54 / 2.54
   * - Track start
     - 3.07 / 3.07 / 3.09
     - 3.38 / 3.38 / 3.40
     - 2.91 / 2.91 / 2.93
   * - Next sampling instant
     - 4.52 / 4.52 / 4.51
     - 4.61 / 4.61 / 4.61
     - 4.48 / 4.48 / 4.48
   * - Ladder window
     - 0.84 / 1.04 / 1.04
     - 0.42 / 0.72 / 0.71
     - 1.06 / 1.19 / 1.19
   * - Track phase
     - 1.45 / 1.44 / 1.43
     - 1.23 / 1.22 / 1.21
     - 1.57 / 1.57 / 1.54

The encoder registers therm and full at the rising edge after the sample,
registers the merge terms of its two sorted halves at the next edge, the
even levels of the merged vector at the edge after that, and the count with
the range merge at the fourth edge. A sample taken at rising edge n is
therefore available on code after edge n + 4, a latency of four clock
cycles from the sampling instant.

The timing figures in the table below come from the transistor benches with
the extracted slice, in the CI run of commit 65e98bd.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Source
   * - Clock
     - 250 MS/s (400 MS/s stretch, not met)
     -
     -
   * - Aperture, rising clock edge to the auto-zero switches open
     - 0.50 ns
     - tt
     - model bench, extracted slice, CI run
   * - Range latch clock to decision at 15 mV overdrive
     - 0.16 ns
     - tt
     - model bench, schematic range comparator, CI run
   * - Core latch decision at +-5 mV about zero on the decision bench
       (slice alone, after a full-scale sample of the other sign)
     - 0.93 ns
     - ss, 1.71 V, 125 C
     - decision bench, extracted slice, core_slice configuration
   * - Auto-zero off to first input switch off
     - 0.23 ns
     - ss
     - history bench, extracted slice, CI run

While rst_n is low, code and range_full are 0. The reset test in Icarus
(tools/reset_test.py) drives rst_n low with the clock running and with it
stopped and finds no unknown output in either case. The first code after the
release of rst_n that belongs to a sample is the one after the fourth rising
edge. rst_n is not timed against clk, so the first code after a release can
be spoiled, and every later one is correct because no state is held.
After the supply rises, the first conversions are wrong while the bias
settles, whatever rst_n does.

4 Range technique and trim
==========================

The range comparators have the same sampler and preamplifier as the core
slices and a StrongARM latch sized for the short range path. They compare the
input with taps of a 4 kohm range string of their own, with a 4 pF reservoir
at each tap, so the charge that the core plates draw from the full and
reduced strings does not reach them. Each comparator has a 4-bit capacitive
trim (offset binary, code 8 adds nothing). The capacitor ratio gives 9.375 mV
a code. The threshold moves by less than that in the circuit, so the trim
procedure measures each code's threshold rather than computing it.

The trim procedure (tools/trim.py) measures each comparator's threshold on a
ramp bench at 27 C and 1.8 V, first untrimmed and then at the codes around the
one that the untrimmed threshold predicts, and picks the code whose threshold
is nearest 375 mV. The offsets before and after trim are printed by the trim
bench. Between 350 and 400 mV both ladders give the same code, so a threshold
anywhere in the trim window 355 to 395 mV gives the same transfer.

A sample within a few millivolts of a range threshold can leave its range
latch still resolving when the deadline passes. The latch then counts as
undecided (its rails not beyond 20 % of the supply from each end), and the
phase generator may connect either ladder. The ladder used, range_full and
the code always belong to the same conversion, and the two ladders are never
connected to the core plates at the same time. Both ranges give code 23
between 350 and 400 mV (code 8 between -400 and -350 mV), so an undecided
range changes range_full but not the code while the trimmed threshold lies in
its window. A system that uses range_full, for example to count large
echoes, must allow either value for inputs near +-375 mV and should take
amplitude decisions from the code. The width of the input band that leaves
the latch undecided has not been measured.

5 Input and reference
=====================

The three strings between vrefp and vrefn (full 1 kohm, reduced 1 kohm, range
4 kohm) draw 1.78 mA at tt (1.60 mA at ss, 1.99 mA at ff), so a 5 ohm
reference source at each pin leaves a span of 0.782 V at tt (0.784 V at ss,
0.780 V at ff; staircase bench, CI run of commit 65e98bd; the currents are from
the CI run of commit c82a43a, on the same strings). The thresholds are
ratiometric to that span. At the core latch edge the worst tap pair of either
core string is 0.74 mV from its share of that span at tt, 30.37 mV at ss and
1.35 mV at ff (history bench, CI run of commit 65e98bd); at ss that is the sample
on the range threshold, whose ladder window is 0.42 ns, and away from the
thresholds it is 6.41 mV on the full string and 8.20 mV on the reduced one,
with a window of 0.72 ns. The row ladder_settling is missed at ss.

The input pins see the plates of the thirty core and range capacitors switch
between the input and the ladders every clock. Driven through 50 ohm at each
pin, the pin voltage departs from the source by up to the figures in the
table below while the input is held at full scale (history bench,
pin_kick_mv, CI run of commit 65e98bd; the bench's first sample is now the one
on the range threshold, so these differ from the figures of earlier runs). The driver must settle such kicks
within the track phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest pin excursion from the source (mV)
   * - tt
     - 137
   * - ss
     - 125
   * - ff
     - 157

6 Electrical characteristics
============================

Every figure in the table below comes from the clean-clone CI run named in
the verification record, with the drawn slice's extracted netlist
(capacitance only) in all fifteen places and the schematics of the other
blocks, unless the source column says otherwise. Missed rows stand in
signoff/pending with their causes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Corners
     - Source
   * - Staircase steps outside their bound
     - 0
     - 0
     - tt, ss, ff
     - transistors
   * - Largest code error, reduced range
     - 1.0 LSB
     - 0.75 LSB
     - tt, ss, ff
     - transistors
   * - Largest code error, full range
     - 1.5 LSB
     - 1.25 LSB
     - tt, ss, ff
     - transistors
   * - Core offset sigma, untrimmed
     - 8 mV
     - 4.74 mV
     - tt, 30 samples
     - transistors
   * - Range thresholds after trim
     - 355 to 395 mV
     - 365.6 to 385.3 mV
     - tt, ss, ff, 4 samples
     - transistors
   * - SNDR, 0.7 Vpp at 124.3 MHz
     - 22 dB
     - 23.64 to 24.17 dB
     - tt, ss, ff, 3 samples
     - model, parameters from the extracted slice
   * - Model against transistors, staircase transitions
     - 0.5 LSB
     - 0.25 LSB
     - tt
     - model and transistors
   * - Stored sample memory, input-referred
     - 6.25 mV
     - 3.35 mV at tt, 11.67 mV at ss (missed), 3.42 mV at ff
     - tt, ss, ff
     - transistors
   * - Power at 250 MS/s, both ladders included
     - 20 mW
     - 14.50 mW
     - tt
     - transistors
   * - Reference span at the pins, 5 ohm sources
     -
     - 0.782 V
     - tt
     - transistors

7 Power by block
================

The supply current is measured only at the pins, so the split in the table
below is an estimate. The references are the measured power into vrefp and
vrefn; the tails are the bias currents that the tails copy (17 uA a unit,
twelve units a core slice, 200 uA a range comparator) at 1.8 V; the rest is
the measured total less both, and is mostly the clocked circuits (latches,
switches, plate charging and the phase generator).

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Method
   * - Ladders, from vrefp and vrefn
     - 1.39
     - 1.78 mA through a 0.782 V span, staircase bench (current from the CI run of commit c82a43a)
   * - Core preamplifier tails, 15 slices
     - 5.5
     - design currents, not simulated alone
   * - Range comparator tails and bias
     - 0.75
     - design currents, not simulated alone
   * - Latches, switches, phase generator
     - 6.9
     - total less the rows above
   * - Total
     - 14.50
     - staircase bench, CI run of commit 65e98bd

8 Noise
=======

ngspice has no periodic noise analysis and its devices make no noise in
transient, so the comparator noise is an estimate. The model bench holds one
slice in its compare phase (full ladder on the plates, auto-zero switches
open) and runs .noise from 10 MHz to 100 GHz on the preamplifier's
differential output, divides it by the preamplifier's gain, and adds the kT/C
of both sampling capacitors. The result is 0.72 mV input-referred at tt (model
bench, extracted slice, CI run of commit 65e98bd), well below the 50 mV reduced LSB. The
StrongARM's own noise is not included. The model adds this sigma as a seeded
Gaussian to every comparison.

9 Layout
========

The core slice is drawn in Magic Tcl (layout/core_slice.tcl) from the kit's
device generators and measures 58.5 x 34.0 um. The preamplifier pair and the
latch pair are interdigitated with dummies, the two MIM capacitors and the two
load resistors sit side by side with dummies, and the two differential paths
are mirrored. It is clean against the kit's KLayout deck and Magic's full
rules and matches its schematic in Netgen (core_slice configuration). Its
extracted netlist (capacitance only) is simulated in all fifteen places of
every converter bench. The other blocks are not drawn yet.

.. image:: core_slice_layout.png

10 Curves
=========

The staircase at tt with the extracted slice is shown below (plot made by
tools/plot_staircase.py from the staircase bench's record in the CI run of
commit c82a43a).

.. image:: staircase_tt.png

The SNDR of the model against input amplitude is shown below with the adaptive
range and with the full ladder only, from ``make model-records`` at tt
(parameters from one model bench run on the extracted slice). Between -20 and
-6 dBFS the adaptive range gains 5 to 10 dB (design run of commit 63a9978).

.. image:: model_sndr_amplitude.png

The model's spectrum at 0.7 Vpp, from the same run, is shown below.

.. image:: model_spectrum.png
