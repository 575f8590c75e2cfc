whole converter, deadline case then full-scale history: memory, ladders, range taps, cycle times

* ------------------------------------------------------------
* history.sp  sample and reference memory of the converter
* ------------------------------------------------------------

.param period=4n

* Input, one level a clock, moved 1 ns after each rising edge. Sample 0 is
* taken at the first edge on the positive range threshold that the search
* below finds (+thr), so its selection waits for the deadline.
* sample   0      1       2       3      4      5      6       7      8
*        +thr -787.5  -787.5  -787.5  +375  +725   +725  -787.5  +725  mV
* sample   9     10      11      12     13     14     15      16
*       -375  +312.5   +375     0    -375 -787.5 -787.5  +787.5        mV
vinpd  vinpd  vdeadp pwl(0n 0.9 2n 0.9 2.1n 0.50625 14n 0.50625 14.1n 1.0875 18n 1.0875
+ 18.1n 1.2625 26n 1.2625 26.1n 0.50625 30n 0.50625 30.1n 1.2625 34n 1.2625
+ 34.1n 0.7125 38n 0.7125 38.1n 1.05625 42n 1.05625 42.1n 1.0875 46n 1.0875
+ 46.1n 0.9 50n 0.9 50.1n 0.7125 54n 0.7125 54.1n 0.50625 62n 0.50625 62.1n 1.29375)
vinnd  vinnd  vdeadn pwl(0n 0.9 2n 0.9 2.1n 1.29375 14n 1.29375 14.1n 0.7125 18n 0.7125
+ 18.1n 0.5375 26n 0.5375 26.1n 1.29375 30n 1.29375 30.1n 0.5375 34n 0.5375
+ 34.1n 1.0875 38n 1.0875 38.1n 0.74375 42n 0.74375 42.1n 0.7125 46n 0.7125
+ 46.1n 0.9 50n 0.9 50.1n 1.0875 54n 1.0875 54.1n 1.29375 62n 1.29375 62.1n 0.50625)

* Deadline case on top of the levels above, set by the search with alter,
* since alterparam needs a reset, which parses the models again every trial
vdeadp vdeadp 0  pwl(0n 0.1875 2n 0.1875 2.1n 0)
vdeadn vdeadn 0  pwl(0n -0.1875 2n -0.1875 2.1n 0)
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Converter and encoder
.include benches/converter.inc

* ------------------------------------------------------------
* Range path alone, on the same sources
* ------------------------------------------------------------

rinpa  vinpd  vinpa  50
rinna  vinnd  vinna  50
rrpa   vrefpd vrefpa 5
rrna   vrefnd vrefna 5
rclka  clkd   clka   50
rtpa3  t1d    tpa3   1k
rtpa2  t0d    tpa2   1k
rtpa1  t0d    tpa1   1k
rtpa0  t0d    tpa0   1k
rtna3  t1d    tna3   1k
rtna2  t0d    tna2   1k
rtna1  t0d    tna1   1k
rtna0  t0d    tna0   1k
xlada  vrefpa vrefna vss
+      ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15 ga16
+      ga17 ga18 ga19 ga20 ga21 ga22 ga23 ga24 ga25 ga26 ga27 ga28 ga29 ga30 ga31
+      wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 wa16
+      wa17 wa18 wa19 wa20 wa21 wa22 wa23 wa24 wa25 wa26 wa27 wa28 wa29 wa30 wa31
+      ra9 ra22 ra28 ladder
xbiasa vbna vdd vss bias
xphasa clka aa_above aa_below ba_above ba_below aza smpa rholda rclka lclka tmoa
+      phfa phfba phra phrba fulla vdd vss phase_generator
xrnga  vinpa vinna ra9 ra22 ra28 tpa3 tpa2 tpa1 tpa0 aza smpa rholda rclka vbna aa_above aa_below vdd vss range_comparator
xrngb  vinna vinpa ra9 ra22 ra28 tna3 tna2 tna1 tna0 aza smpa rholda rclka vbna ba_above ba_below vdd vss range_comparator
caza   aza    0  120f
csmpa  smpa   0  120f
clclka lclka  0  250f
ctmoa  tmoa   0  80f
cphfa  phfa   0  200f
cphfba phfba  0  200f
cphra  phra   0  200f
cphrba phrba  0  200f

* ------------------------------------------------------------
* Auto-zero switch threshold at 100 nA a square
* ------------------------------------------------------------

vsaz   saz    0  1.4
xvtaz  daz    daz  saz  vdd sky130_fd_pr__pfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
iaz    daz    0  3.33u

.csparam half={vdd/2}
.csparam period={period}
.csparam supply={vdd}
.save v(clk) v(xadc.rclk) v(xadc.xphase.deadline) v(xadc.lclk_b) v(rclka) v(vrefp) v(vrefn)
+ v(xadc.a_above) v(xadc.a_below) v(xadc.phf_b) v(xadc.phfb_b) v(xadc.phr_b) v(xadc.phrb_b)
+ v(xadc.g2) v(xadc.g4) v(xadc.g6) v(xadc.g8) v(xadc.g10) v(xadc.g12) v(xadc.g14)
+ v(xadc.g19) v(xadc.g21) v(xadc.g23) v(xadc.g25) v(xadc.g27) v(xadc.g29) v(xadc.g31)
+ v(xadc.w9) v(xadc.w10) v(xadc.w11) v(xadc.w12) v(xadc.w13) v(xadc.w14) v(xadc.w15)
+ v(xadc.w17) v(xadc.w18) v(xadc.w19) v(xadc.w20) v(xadc.w21) v(xadc.w22) v(xadc.w23)
+ v(xadc.xc8.gp) v(xadc.xc8.gn) v(xadc.xc8.outp) v(xadc.xc8.outn)
+ v(xadc.xc8.azb) v(xadc.xc8.en) v(xadc.xc8.enb) v(vinp) v(vinn) v(vinpd) v(vinnd)
+ v(xadc.xc4.gp) v(xadc.xc4.gn) v(xadc.xc4.outp) v(xadc.xc4.outn) v(xadc.xc4.azb)
+ v(xadc.xc4.en) v(xadc.xc4.enb) v(xadc.xc4.slf) v(xadc.xc4.slfb) v(xadc.xc4.slr) v(xadc.xc4.slrb)
+ v(xadc.xrangep.gp) v(xadc.xrangep.gn) v(xadc.xrangen.gp) v(xadc.xrangen.gn)
+ v(xrnga.gp) v(xrnga.gn) v(xrngb.gp) v(xrngb.gn) v(daz)

.control
set xtrtol=7

* threshold of the positive range comparator at the first edge, by bisection
* Every trial runs the same netlist with the step and options of the final
* run and ends just after the first deadline, so the final run repeats the
* trajectory of the last trial up to there.
let low  = 0.30
let high = 0.45
let step = 0
while step < 14
  let middle = (low + high)/2
  let level = middle/2
  alter @vdeadp[pwl] = [ 0 $&level 2n $&level 2.1n 0 ]
  alter @vdeadn[pwl] = [ 0 -$&level 2n -$&level 2.1n 0 ]
  tran 10p 3n
  meas tran above find v(xadc.a_above) at=2.8n
  if above > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let threshold = (low + high)/2
let level = threshold/2
alter @vdeadp[pwl] = [ 0 $&level 2n $&level 2.1n 0 ]
alter @vdeadn[pwl] = [ 0 -$&level 2n -$&level 2.1n 0 ]
tran 10p 70n
let threshold_mv = threshold*1000
meas tran input_at find v(vinpd) at=1n
meas tran input_bt find v(vinnd) at=1n
let deadline_input_mv = 1000*(input_at - input_bt)
echo "threshold_mv = $&threshold_mv"
echo "deadline_input_mv = $&deadline_input_mv"

* range latch rails at the first deadline, near half supply when undecided
meas tran deadline_at when v(xadc.xphase.deadline)=$&half rise=1 from=1n to=3n
meas tran above_at find v(xadc.a_above) at=$&deadline_at
meas tran below_at find v(xadc.a_below) at=$&deadline_at
echo "deadline_above_v = $&above_at"
echo "deadline_below_v = $&below_at"
.endc

.include benches/history_measure.inc
.end
