input on the range threshold, ladder selection after the deadline

* ------------------------------------------------------------
* deadline.sp  undecided range latch against the deadline
* ------------------------------------------------------------

* Input, a constant differential level set by the search below
.param vdiff=0.375
vinpd  vinpd  0  {0.9+vdiff/2}
vinnd  vinnd  0  {0.9-vdiff/2}
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Clock, rising at 1, 5 and 9 ns, the second clock checked, on the
* threshold and then 30 mV inside it
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclkin clkd   clk   50

* Range path
.include benches/range_path.inc

* Comparator 12, 425 mV on the full ladder and 200 mV on the reduced one,
* so an input near 375 mV tells the ladders apart
xc12   vinp vinn g25 g8 w20 w12 phf phfb phr phrb az smp lclk tmo vbn q done vdd vss core_slice
cq     q      0  10f

.csparam half={vdd/2}
.csparam supply={vdd}

.save v(a_above) v(a_below) v(phf) v(phr) v(full) v(q) v(lclk) v(rclk) v(xphase.deadline)

.control
* threshold of the positive range comparator on the second clock, by
* bisection, so that the checked clock has the same history as the search;
* the search stops once the range latch is read
let low  = 0.30
let high = 0.45
let step = 0
* 14 halvings of 150 mV leave 9.2 uV, and the latch is still undecided
* at the deadline (design notes, section 35)
while step < 14
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 10p 7n
  meas tran above find v(a_above) at=6.8n
  if above > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let threshold = (low + high)/2
alterparam vdiff = $&threshold
reset
tran 10p 9.2n
let threshold_mv = threshold*1000
echo "threshold_mv = $&threshold_mv"
.endc

* ------------------------------------------------------------
* Checked clock
* ------------------------------------------------------------

* On the threshold the range latch may still be resolving at the deadline.
* It counts as decided below when a_below is above 80 % of the supply and
* a_above below 20 %, decided above the other way round, and undecided
* otherwise. Decided below must give the reduced ladder and decided above the
* full one. Undecided may give either, provided that the flag and slice 12
* agree with the ladder that closed and the other ladder never closes.
.csparam clock_edge=5n
.csparam next_edge=8.95n
.include benches/deadline_measure.inc

* ------------------------------------------------------------
* Decided clock
* ------------------------------------------------------------

* The same clock 30 mV inside the threshold, where the latch decides below
* well before the deadline, so that a full ladder closed before the
* deadline shows even at corners whose threshold runs stay undecided.
.control
let inside = threshold - 0.03
let inside_mv = inside*1000
echo "inside_mv = $&inside_mv"
alterparam vdiff = $&inside
reset
tran 10p 9.2n
.endc
.include benches/deadline_measure.inc
.end
