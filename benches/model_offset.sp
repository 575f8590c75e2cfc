offsets of the fifteen core slices by successive approximation

* ------------------------------------------------------------
* model_offset.sp  fifteen core slice offsets, one deck
* ------------------------------------------------------------

.include ${header}
.include ${netlist}

.csparam half={vdd/2}

* Supplies and references
vdd    vdd    0  {vdd}
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5
vss    vss    0  0

* Inputs, one pair a slice, held for the whole conversion
vinp1   vinp1_s 0  0.9
vinn1   vinn1_s 0  0.9
rinp1   vinp1_s vinp1 50
rinn1   vinn1_s vinn1 50
vinp2   vinp2_s 0  0.9
vinn2   vinn2_s 0  0.9
rinp2   vinp2_s vinp2 50
rinn2   vinn2_s vinn2 50
vinp3   vinp3_s 0  0.9
vinn3   vinn3_s 0  0.9
rinp3   vinp3_s vinp3 50
rinn3   vinn3_s vinn3 50
vinp4   vinp4_s 0  0.9
vinn4   vinn4_s 0  0.9
rinp4   vinp4_s vinp4 50
rinn4   vinn4_s vinn4 50
vinp5   vinp5_s 0  0.9
vinn5   vinn5_s 0  0.9
rinp5   vinp5_s vinp5 50
rinn5   vinn5_s vinn5 50
vinp6   vinp6_s 0  0.9
vinn6   vinn6_s 0  0.9
rinp6   vinp6_s vinp6 50
rinn6   vinn6_s vinn6 50
vinp7   vinp7_s 0  0.9
vinn7   vinn7_s 0  0.9
rinp7   vinp7_s vinp7 50
rinn7   vinn7_s vinn7 50
vinp8   vinp8_s 0  0.9
vinn8   vinn8_s 0  0.9
rinp8   vinp8_s vinp8 50
rinn8   vinn8_s vinn8 50
vinp9   vinp9_s 0  0.9
vinn9   vinn9_s 0  0.9
rinp9   vinp9_s vinp9 50
rinn9   vinn9_s vinn9 50
vinp10  vinp10_s 0  0.9
vinn10  vinn10_s 0  0.9
rinp10  vinp10_s vinp10 50
rinn10  vinn10_s vinn10 50
vinp11  vinp11_s 0  0.9
vinn11  vinn11_s 0  0.9
rinp11  vinp11_s vinp11 50
rinn11  vinn11_s vinn11 50
vinp12  vinp12_s 0  0.9
vinn12  vinn12_s 0  0.9
rinp12  vinp12_s vinp12 50
rinn12  vinn12_s vinn12 50
vinp13  vinp13_s 0  0.9
vinn13  vinn13_s 0  0.9
rinp13  vinp13_s vinp13 50
rinn13  vinn13_s vinn13 50
vinp14  vinp14_s 0  0.9
vinn14  vinn14_s 0  0.9
rinp14  vinp14_s vinp14 50
rinn14  vinn14_s vinn14 50
vinp15  vinp15_s 0  0.9
vinn15  vinn15_s 0  0.9
rinp15  vinp15_s vinp15 50
rinn15  vinn15_s vinn15 50

* One conversion, the phases of the offset bench 1.8 ns sooner
* The operating point has the slices tracking, so a short track is ample.
vazd   azd    0  pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
vsmpd  smpd   0  pwl(0 {vdd} 0.35n {vdd} 0.45n 0)
vtmod  tmod   0  pwl(0 {vdd} 0.45n {vdd} 0.55n 0)
vphrd  phrd   0  pwl(0 0 0.90n 0 1.00n {vdd})
vphrbd phrbd  0  pwl(0 {vdd} 0.90n {vdd} 1.00n 0)
vlckd  lclkd  0  pwl(0 0 2.25n 0 2.35n {vdd})
vphfd  phfd   0  0
vphfbd phfbd  0  {vdd}
raz    azd    az    50
rsmp   smpd   smp   50
rlck   lclkd  lclk  50
rtmo   tmod   tmo   50
rphr   phrd   phr   50
rphrb  phrbd  phrb  50
rphf   phfd   phf   50
rphfb  phfbd  phfb  50

* Ladder and bias
xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias

* Slices on the mid taps, a next-stage load on each q
* Each slice is its own instance, so each has its own mismatch draw.
xc1   vinp1 vinn1 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q1 done1 vdd vss core_slice
xc2   vinp2 vinn2 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q2 done2 vdd vss core_slice
xc3   vinp3 vinn3 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q3 done3 vdd vss core_slice
xc4   vinp4 vinn4 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q4 done4 vdd vss core_slice
xc5   vinp5 vinn5 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q5 done5 vdd vss core_slice
xc6   vinp6 vinn6 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q6 done6 vdd vss core_slice
xc7   vinp7 vinn7 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q7 done7 vdd vss core_slice
xc8   vinp8 vinn8 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q8 done8 vdd vss core_slice
xc9   vinp9 vinn9 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q9 done9 vdd vss core_slice
xc10  vinp10 vinn10 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q10 done10 vdd vss core_slice
xc11  vinp11 vinn11 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q11 done11 vdd vss core_slice
xc12  vinp12 vinn12 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q12 done12 vdd vss core_slice
xc13  vinp13 vinn13 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q13 done13 vdd vss core_slice
xc14  vinp14 vinn14 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q14 done14 vdd vss core_slice
xc15  vinp15 vinn15 g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q15 done15 vdd vss core_slice
cq1   q1 0 10f
cq2   q2 0 10f
cq3   q3 0 10f
cq4   q4 0 10f
cq5   q5 0 10f
cq6   q6 0 10f
cq7   q7 0 10f
cq8   q8 0 10f
cq9   q9 0 10f
cq10  q10 0 10f
cq11  q11 0 10f
cq12  q12 0 10f
cq13  q13 0 10f
cq14  q14 0 10f
cq15  q15 0 10f

.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Every slice halves its own window at each run, from +-${window} mV. The
* inputs are altered rather than the parameters, because a reset parses the
* fifteen slices again. The latch fires at 2.3 ns and the decision is read at
* the stop time, which leaves the slow corner's latch more than 1.5 ns.
.control
let slices = 15
let low = vector(slices)*0 - ${window}m
let high = vector(slices)*0 + ${window}m
let step = 0
while step < ${steps}
  let mid = (low + high)/2
  let k = 0
  while k < slices
    let n = k + 1
    let plus = 0.9 + mid[k]/2
    let minus = 0.9 - mid[k]/2
    alter vinp$$&n dc = $$&plus
    alter vinn$$&n dc = $$&minus
    let k = k + 1
  end
  tran ${tstep}p ${stop}n
  let k = 0
  while k < slices
    let n = k + 1
    let last = length(v(q$$&n)) - 1
    let decision = v(q$$&n)[last]
    if decision > half
      let high[k] = mid[k]
    else
      let low[k] = mid[k]
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end
echo "slice offset_v" > ${record}
let k = 0
while k < slices
  let n = k + 1
  let offset = (low[k] + high[k])/2
  echo "$$&n $$&offset" >> ${record}
  let k = k + 1
end
.endc
.end
