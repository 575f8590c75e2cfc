range comparator thresholds by bisection and decision times at two overdrives

* ------------------------------------------------------------
* model_range.sp  range thresholds, decision times, deadline
* ------------------------------------------------------------

.include ${header}
.include ${netlist}

.csparam half={vdd/2}

* Supplies and references
vdd    vdd    0  {vdd}
vss    vss    0  0
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5

* Clock, one rising edge at 1 ns
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclkin clkd   clk   50

* Input, held from the operating point on, so that the one decision has
* the history of a steady input, as in a slow ramp
vinpd  vinpd  0  0.9
vinnd  vinnd  0  0.9
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Trim codes
${trims}

* Range path
xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias
xphase clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full vdd vss phase_generator
xa     vinp vinn r9 r22 r28 ta3 ta2 ta1 ta0 az smp rhold rclk vbn a_above a_below vdd vss range_comparator
xb     vinn vinp r9 r22 r28 tb3 tb2 tb1 tb0 az smp rhold rclk vbn b_above b_below vdd vss range_comparator

* Slice loads on the phases
caz    az     0  120f
csmp   smp    0  120f
clclk  lclk   0  250f
ctmo   tmo    0  80f
cphf   phf    0  200f
cphfb  phfb   0  200f
cphr   phr    0  200f
cphrb  phrb   0  200f

.save v(rclk) v(a_above) v(a_below) v(b_above) v(b_below) v(xphase.deadline)

* Each comparator's own input, positive for both, is halved in its own
* window, a run for each since they share the input, then set to each
* overdrive above and below the threshold found.
.control
let low = vector(2)*0
let high = vector(2)*0
let low[0] = ${low_a}
let high[0] = ${high_a}
let low[1] = ${low_b}
let high[1] = ${high_b}
let step = 0
while step < ${steps}
  let mid = (low + high)/2
  let side = 0
  while side < 2
    let level = (1 - 2*side)*mid[side]
    let plus = 0.9 + level/2
    let minus = 0.9 - level/2
    alter vinpd dc = $$&plus
    alter vinnd dc = $$&minus
    tran ${bisect_tstep}p 2.9n
    if side = 0
      meas tran decision find v(a_above) at=2.8n
    else
      meas tran decision find v(b_above) at=2.8n
    end
    if decision > half
      let high[side] = mid[side]
    else
      let low[side] = mid[side]
    end
    destroy all
    let side = side + 1
  end
  let step = step + 1
end
let threshold = (low + high)/2
let threshold_a = threshold[0]
let threshold_b = threshold[1]
echo "name volts" > ${record}
echo "threshold_a $$&threshold_a" >> ${record}
echo "threshold_b $$&threshold_b" >> ${record}

* overdrive runs: comparator a above and below, then b, at each magnitude
compose magnitude values ${overdrives}
let trial = 0
while trial < ${runs}
  let side = floor(trial/2) - 2*floor(trial/4)
  let sign = 1 - 2*(trial - 2*floor(trial/2))
  let overdrive = sign*magnitude[floor(trial/4)]
  let level = (1 - 2*side)*(threshold[side] + overdrive)
  let plus = 0.9 + level/2
  let minus = 0.9 - level/2
  alter vinpd dc = $$&plus
  alter vinnd dc = $$&minus
  tran ${final_tstep}p ${stop}n
  wrdata ${waves}_$$&trial v(rclk) v(a_above) v(a_below) v(b_above) v(b_below) v(xphase.deadline)
  echo "overdrive_$$&trial $$&overdrive" >> ${record}
  destroy all
  let trial = trial + 1
end
.endc
.end
