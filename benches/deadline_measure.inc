* ------------------------------------------------------------
* deadline_measure.inc  range latch class and ladder selection
* ------------------------------------------------------------

.control

* ------------------------------------------------------------
* Range latch at the deadline
* ------------------------------------------------------------

* A latch counts as decided only with both rails past a fifth of the supply
* from their ends, since a rail near half supply may read either way in the
* phase generator's gates. Rails exactly on a band edge count as undecided.
meas tran deadline_at when v(xphase.deadline)=$&half rise=1 from=$&clock_edge
meas tran above_at find v(a_above) at=$&deadline_at
meas tran below_at find v(a_below) at=$&deadline_at
let rail_high = 0.8*supply
let rail_low = 0.2*supply
let decided_above = (above_at gt rail_high) & (below_at lt rail_low)
let decided_below = (below_at gt rail_high) & (above_at lt rail_low)
let undecided = 1 - decided_above - decided_below
let latch_class = decided_above - decided_below
echo "above_at_deadline_v = $&above_at"
echo "below_at_deadline_v = $&below_at"
echo "latch_class = $&latch_class"

* ------------------------------------------------------------
* Ladders, flag and slice decision
* ------------------------------------------------------------

* ladder state 0.3 ns before the core latch fires, the other ladder from the
* range latch clock to the next sampling instant
meas tran fire when v(lclk)=$&half rise=1 from=$&clock_edge
let late = fire - 0.3n
meas tran window when v(rclk)=$&half rise=1 from=$&clock_edge
meas tran full_on find v(phf) at=$&late
meas tran reduced_on find v(phr) at=$&late
meas tran full_max max v(phf) from=$&window to=$&next_edge
meas tran reduced_max max v(phr) from=$&window to=$&next_edge
meas tran flag find v(full) at=$&next_edge
meas tran decision find v(q) at=$&next_edge

* ------------------------------------------------------------
* Expected ladder
* ------------------------------------------------------------

* Decided above gives the full ladder and decided below the reduced one.
* Undecided allows either, judged as the ladder closed before the core latch
* fires, so the flag, the decision and the other ladder must agree with it.
* A check whose value is missing falls to its else branch in ngspice, so only
* passes are counted and anything unread stays wrong.
let ladder = 0
if decided_above
  let ladder = 1
end
if decided_below
  let ladder = -1
end
if undecided
  if reduced_on ge half
    let ladder = -1
  end
  if reduced_on lt half
    let ladder = 1
  end
end

* ------------------------------------------------------------
* Wrong selections
* ------------------------------------------------------------

* full ladder: flag high, comparator 12 below its 425 mV full tap
let passed = 0
if ladder = 1
  if full_on ge half
    let passed = passed + 1
  end
  if reduced_max le half
    let passed = passed + 1
  end
  if flag gt half
    let passed = passed + 1
  end
  if decision lt half
    let passed = passed + 1
  end
end

* reduced ladder: flag low, comparator 12 above its 200 mV reduced tap
if ladder = -1
  if reduced_on ge half
    let passed = passed + 1
  end
  if full_max le half
    let passed = passed + 1
  end
  if flag lt half
    let passed = passed + 1
  end
  if decision gt half
    let passed = passed + 1
  end
end
let wrong = 4 - passed
echo "wrong_selections = $&wrong"
.endc
