* ------------------------------------------------------------
* range_path.inc  range comparators with ladder, bias and phases
* ------------------------------------------------------------

* Supplies and references
vdd    vdd    0  {vdd}
vss    vss    0  0
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5

* Trim code 8 on both comparators
vt1    t1d    0  {vdd}
vt0    t0d    0  0
rtp3   t1d    tp3   1k
rtp2   t0d    tp2   1k
rtp1   t0d    tp1   1k
rtp0   t0d    tp0   1k
rtn3   t1d    tn3   1k
rtn2   t0d    tn2   1k
rtn1   t0d    tn1   1k
rtn0   t0d    tn0   1k

* Range path
xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias
xphase clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full vdd vss phase_generator
xrngp  vinp vinn r9 r22 r28 tp3 tp2 tp1 tp0 az smp rhold rclk vbn a_above a_below vdd vss range_comparator
xrngn  vinn vinp r9 r22 r28 tn3 tn2 tn1 tn0 az smp rhold rclk vbn b_above b_below vdd vss range_comparator

* Slice loads on the phases
caz    az     0  120f
csmp   smp    0  120f
clclk  lclk   0  250f
ctmo   tmo    0  80f
cphf   phf    0  200f
cphfb  phfb   0  200f
cphr   phr    0  200f
cphrb  phrb   0  200f
