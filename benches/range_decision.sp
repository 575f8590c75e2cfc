range decision against the deadline at 15 mV overdrive

* ------------------------------------------------------------
* range_decision.sp  range decision margin to the deadline
* ------------------------------------------------------------

* Input, one level a clock: 0, then 15 mV above and below each threshold
* found by the search below
.param thrp=0.375 thrn=0.375 test=0
vinpd  vinpd  0  pwl(0 {0.9+test/2} 4.0n {0.9+test/2} 4.1n {0.9+(thrp+0.015)/2} 8.0n {0.9+(thrp+0.015)/2}
+                    8.1n {0.9+(thrp-0.015)/2} 12.0n {0.9+(thrp-0.015)/2} 12.1n {0.9-(thrn+0.015)/2}
+                    16.0n {0.9-(thrn+0.015)/2} 16.1n {0.9-(thrn-0.015)/2})
vinnd  vinnd  0  pwl(0 {0.9-test/2} 4.0n {0.9-test/2} 4.1n {0.9-(thrp+0.015)/2} 8.0n {0.9-(thrp+0.015)/2}
+                    8.1n {0.9-(thrp-0.015)/2} 12.0n {0.9-(thrp-0.015)/2} 12.1n {0.9+(thrn+0.015)/2}
+                    16.0n {0.9+(thrn+0.015)/2} 16.1n {0.9+(thrn-0.015)/2})
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Clock, rising at 5, 9, 13 and 17 ns
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclkin clkd   clk   50

* Range path
.include benches/range_path.inc

.csparam half={vdd/2}
.save v(a_above) v(a_below) v(b_above) v(b_below) v(xphase.deadline)

.control
* thresholds of both range comparators, by bisection on the first clock
let sign = 1
while sign > -2
  let low  = 0.30
  let high = 0.45
  let step = 0
  while step < 16
    let middle = (low + high)/2
    let level = sign*middle
    alterparam test = $&level
    reset
    tran 10p 2.9n
    if sign > 0
      meas tran above find v(a_above) at=2.8n
    else
      meas tran above find v(b_above) at=2.8n
    end
    if above > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if sign > 0
    let positive = (low + high)/2
  else
    let negative = (low + high)/2
  end
  let sign = sign - 2
end
alterparam thrp = $&positive
alterparam thrn = $&negative
alterparam test = 0
reset
tran 5p 20n

* one decision a clock, each against the deadline of the same clock
meas tran dl1  when v(xphase.deadline)=$&half rise=1 from=5n
meas tran dl2  when v(xphase.deadline)=$&half rise=1 from=9n
meas tran dl3  when v(xphase.deadline)=$&half rise=1 from=13n
meas tran dl4  when v(xphase.deadline)=$&half rise=1 from=17n
meas tran pa   when v(a_above)=$&half rise=1 from=5n
meas tran pb   when v(a_below)=$&half rise=1 from=9n
meas tran na   when v(b_above)=$&half rise=1 from=13n
meas tran nb   when v(b_below)=$&half rise=1 from=17n
let above_positive = (pa - dl1)*1e9
let below_positive = (pb - dl2)*1e9
let above_negative = (na - dl3)*1e9
let below_negative = (nb - dl4)*1e9
let margin = max(max(above_positive, below_positive), max(above_negative, below_negative))
echo "margin_positive_above_ns = $&above_positive"
echo "margin_positive_below_ns = $&below_positive"
echo "margin_negative_above_ns = $&above_negative"
echo "margin_negative_below_ns = $&below_negative"
let positive_mv = positive*1000
let negative_mv = negative*1000
echo "threshold_positive_mv = $&positive_mv"
echo "threshold_negative_mv = $&negative_mv"
echo "margin_ns = $&margin"
.endc
.end
