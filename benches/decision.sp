core comparator decision time after a full-scale sample of the other sign

* ------------------------------------------------------------
* decision.sp  core comparator 8 decision and track gating times
* ------------------------------------------------------------

* Supplies and references
vdd    vdd    0  {vdd}
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5

* Input, one sample a clock, sampled 0.1 ns after each rising edge
* samples  +FS  -FS  +5 mV  -FS  +FS  -5 mV  +FS
vinpd  vinpd  0  pwl(0 1.29375 5.0n 1.29375 5.1n 0.50625 9.0n 0.50625 9.1n 0.9025 13.0n 0.9025 13.1n 0.50625
+                    17.0n 0.50625 17.1n 1.29375 21.0n 1.29375 21.1n 0.8975 25.0n 0.8975 25.1n 1.29375)
vinnd  vinnd  0  pwl(0 0.50625 5.0n 0.50625 5.1n 1.29375 9.0n 1.29375 9.1n 0.8975 13.0n 0.8975 13.1n 1.29375
+                    17.0n 1.29375 17.1n 0.50625 21.0n 0.50625 21.1n 0.9025 25.0n 0.9025 25.1n 0.50625)
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Clock and range decisions, both inside the range window and held until
* the next rising edge as the range latches hold them
vclkd  clkd   0  pulse(0 {vdd} -0.05n 100p 100p 1.90n 4n)
vabd   abd    0  0
vbbd   bbd    0  0
vald   ald    0  pulse(0 {vdd} 0.55n 100p 100p 3.3n 4n)
vbld   bld    0  pulse(0 {vdd} 0.55n 100p 100p 3.3n 4n)
rclkin clkd   clk      50
rab    abd    a_above  50
rbb    bbd    b_above  50
ral    ald    a_below  50
rbl    bld    b_below  50
vss    vss    0  0

xphase clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full vdd vss phase_generator
xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias

* Comparator 8 with a next-stage load on q
xdut   vinp vinn g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q done vdd vss core_slice
cq     q      0  10f

.csparam half={vdd/2}
.save v(lclk) v(q) v(xdut.en)
.tran 5p 30n

.control
run

* Decision at 5 mV of each sign
meas tran up   trig v(lclk) val=$&half td=14.0n rise=1 targ v(q) val=$&half td=14.0n rise=1
meas tran down trig v(lclk) val=$&half td=26.0n rise=1 targ v(q) val=$&half td=26.0n fall=1
meas tran qup0   find v(q) at=14.05n
meas tran qup1   find v(q) at=16.0n
meas tran qdown0 find v(q) at=26.05n
meas tran qdown1 find v(q) at=28.0n
if qup0 < half and qup1 > half and qdown0 > half and qdown1 < half
  let worst = up
  if down > up
    let worst = down
  end
  let delay = worst*1e9
  echo "delay_ns = $&delay"
else
  echo "decision wrong or missing"
end

* Track gating after the full-scale samples, -FS from 16 ns and +FS from 20 ns
* The input gates must be open at the latch clock and closed 0.2 ns after
* the next clock edge, so that an edge of the wrong sample is not timed.
meas tran lclk_neg when v(lclk)=$&half rise=1 td=18.0n
meas tran lclk_pos when v(lclk)=$&half rise=1 td=22.0n
meas tran track_neg when v(xdut.en)=$&half rise=1 td=18.0n
meas tran track_pos when v(xdut.en)=$&half rise=1 td=22.0n
meas tran en_neg0 find v(xdut.en) at=$&lclk_neg
meas tran en_pos0 find v(xdut.en) at=$&lclk_pos
meas tran en_neg1 find v(xdut.en) at=20.2n
meas tran en_pos1 find v(xdut.en) at=24.2n
if en_neg0 < half and en_pos0 < half and en_neg1 > half and en_pos1 > half
  let slow = track_neg - lclk_neg
  if track_pos - lclk_pos > slow
    let slow = track_pos - lclk_pos
  end
  let track = slow*1e9
  echo "track_ns = $&track"
else
  echo "track gating wrong or missing"
end
.endc
.end
