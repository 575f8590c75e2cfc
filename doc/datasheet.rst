======================
Cuarta-flash datasheet
======================

1 Description
=============

Cuarta-flash is a 250 MS/s adaptive-range 5-bit flash ADC hard macro on SKY130
for the baseband of an automotive pulse-radar receiver. Two range comparators
compare every sample with about +-375 mV differential. Inside that window the
fifteen core comparators compare the held sample with a reduced ladder of
50 mV steps (0.8 Vpp), and outside it with a full ladder of 100 mV steps
(1.6 Vpp). The encoder merges the core count with the range flag into a 5-bit
code in reduced LSBs, with a latency of two clock cycles.

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - analog in
     - 0.5 to 1.3 V
     - differential input, common mode 0.90 V
   * - vrefp, vrefn
     - analog in
     - 1.30 V, 0.50 V
     - ladder ends, 1 kohm between them
   * - clk
     - in
     - 0 to VDD, 50 % duty
     - conversion clock, input sampled at the rising edge
   * - trim_pos[3:0], trim_neg[3:0]
     - in
     - static CMOS
     - range comparator trim, offset binary, 8 is no trim
   * - therm[14:0], full
     - out
     - CMOS
     - core decisions and range of the last sample, valid at the next rising edge
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for everything

3 Timing
========

The sampling instant is the opening of the auto-zero switches, one delay stage
after the rising edge of clk. The range latches fire eight delay stages after
the edge, the selected ladder is held on the core plates until each slice's
own latch has decided, and the core latches fire two delay stages after the
falling edge. Each slice starts to track the input when its latch has decided,
or at a timeout. The encoder registers therm and full at the next rising edge.
In a probe of the schematic at ss (1.71 V, -40 C), the selected ladder reached
the slices 1.9 ns after the edge and the core latches fired at 2.6 ns.

4 Reference and input
=====================

The three strings between vrefp and vrefn (full 1 kohm, reduced 4 kohm, range
4 kohm) draw about 1.2 mA, so a 5 ohm reference source at each pin leaves a
span of 0.788 V at tt (0.789 V at ss, 0.787 V at ff; CI run of commit dee9098,
extracted slice). The thresholds are ratiometric to that span.

The input pins see the plates of the thirty core and range capacitors switch
between the input and the ladders every clock. Driven through 50 ohm at each
pin, the pin voltage departs from the source by up to the figures below while
the input is held at full scale. The driver must settle such kicks within the
track phase. The figures are the history bench's pin_kick_mv, from the CI run
of commit dee9098 with the extracted slice in all fifteen places (123, 116 and
127 mV at tt, ss and ff in design runs on the schematic of commit b544a99).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest pin excursion from the source (mV)
   * - tt
     - 108
   * - ss
     - 90
   * - ff
     - 137
