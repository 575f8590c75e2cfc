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

* Clock, rising at 1, 5 and 9 ns, the second clock checked
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclkin clkd   clk   50

* Range path
.include benches/range_path.inc

* Comparator 12, 425 mV on the full ladder and 200 mV on the reduced one,
* so an input near 375 mV tells the ladders apart
xc12   vinp vinn g25 g8 w20 w12 phf phfb phr phrb az smp lclk tmo vbn q done vdd vss core_slice
cq     q      0  10f

.csparam half={vdd/2}

.save v(a_above) v(a_below) v(phf) v(phr) v(full) v(q) v(lclk) v(rclk) v(xphase.deadline)

.control
* threshold of the positive range comparator on the second clock, by
* bisection, so that the checked clock has the same history as the search
let low  = 0.30
let high = 0.45
let step = 0
while step < 24
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 10p 9.2n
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

* the checked clock: a range latch still undecided at the deadline, or
* decided above, must give the full ladder 0.3 ns before the core latch
* fires, no reduced ladder from the range latch clock on, the full flag and a
* slice decision against the full tap (below 425 mV); a latch decided below
* before the deadline must give the reduced ladder, its flag and decision
let rise = 5.0n
let next = rise + 3.95n
meas tran fire when v(lclk)=$&half rise=1 from=$&rise
let late = fire - 0.3n
meas tran window when v(rclk)=$&half rise=1 from=$&rise
meas tran deadline_at when v(xphase.deadline)=$&half rise=1 from=$&rise
meas tran above_at find v(a_above) at=$&deadline_at
meas tran below_at find v(a_below) at=$&deadline_at
meas tran full_on find v(phf) at=$&late
meas tran reduced_on find v(phr) at=$&late
meas tran full_max max v(phf) from=$&window to=$&next
meas tran reduced_max max v(phr) from=$&window to=$&next
meas tran flag find v(full) at=$&next
meas tran decision find v(q) at=$&next
let wrong = 0
if below_at > half
  let chosen = reduced_on
  let other = full_max
  let flag_ok = flag lt half
  let decision_ok = decision gt half
else
  let chosen = full_on
  let other = reduced_max
  let flag_ok = flag gt half
  let decision_ok = decision lt half
end
if chosen < half
  let wrong = wrong + 1
end
if other > half
  let wrong = wrong + 1
end
if flag_ok < 0.5
  let wrong = wrong + 1
end
if decision_ok < 0.5
  let wrong = wrong + 1
end
let undecided = (above_at lt half) & (below_at lt half)
echo "range_undecided_at_deadline = $&undecided"
let threshold_mv = threshold*1000
echo "threshold_mv = $&threshold_mv"
echo "wrong_selections = $&wrong"
.endc
.end
