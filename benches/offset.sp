core comparator input-referred offset by successive approximation

* ------------------------------------------------------------
* offset.sp  core comparator 8 offset, one mismatch sample
* ------------------------------------------------------------

.param vd=0
.csparam half={vdd/2}

* Supplies and references
vdd    vdd    0  {vdd}
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5
vss    vss    0  0

* Input, held for the whole conversion
vinpd  vinpd  0  {0.9+vd/2}
vinnd  vinnd  0  {0.9-vd/2}
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* One conversion, clock phases shifted by -2 ns from a 250 MS/s cycle
* The track timeout is high from the start so the slice tracks before its first decision.
vazd   azd    0  pwl(0 {vdd} 2.05n {vdd} 2.15n 0)
vsmpd  smpd   0  pwl(0 {vdd} 2.15n {vdd} 2.25n 0)
vtmod  tmod   0  pwl(0 {vdd} 2.25n {vdd} 2.35n 0)
vphrd  phrd   0  pwl(0 0 2.70n 0 2.80n {vdd})
vphrbd phrbd  0  pwl(0 {vdd} 2.70n {vdd} 2.80n 0)
vlckd  lclkd  0  pwl(0 0 4.05n 0 4.15n {vdd})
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

xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias

* Comparator 8 with a next-stage load on q
xdut   vinp vinn g16 g16 w16 w16 phf phfb phr phrb az smp lclk tmo vbn q done vdd vss core_slice
cq     q      0  10f

.save v(q)
.tran 10p 4.8n

* Ten halvings of 64 mV either side of zero leave 0.125 mV.
.control
let low = -64m
let high = 64m
let step = 0
while step < 10
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  run
  let decision = v(q)[length(v(q))-1]
  if decision > half
    let high = mid
  else
    let low = mid
  end
  destroy all
  let step = step + 1
end
let offset = 1e3*(low + high)/2
echo "offset_mv = $&offset"
.endc
.end
