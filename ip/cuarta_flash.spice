* ------------------------------------------------------------
* cuarta_flash.spice  adaptive-range flash converter, top level
* ------------------------------------------------------------

.subckt cuarta_flash vinp vinn vrefp vrefn clk
+ trim_pos3 trim_pos2 trim_pos1 trim_pos0 trim_neg3 trim_neg2 trim_neg1 trim_neg0
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 full vdd vss

* ------------------------------------------------------------
* Ladders and bias
* ------------------------------------------------------------

xladder vrefp vrefn vss
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+ g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias   vbn vdd vss bias

* ------------------------------------------------------------
* Phases and range selection
* ------------------------------------------------------------

xphase  clk a_above a_below b_above b_below az smp rhold rclk lclk tmo
+ phf phfb phr phrb full vdd vss phase_generator

xrangep vinp_b vinn_b r9 r22 r28 trim_pos3 trim_pos2 trim_pos1 trim_pos0
+ az_b smp_b rhold rclk vbn a_above a_below vdd vss range_comparator
xrangen vinn_b vinp_b r9 r22 r28 trim_neg3 trim_neg2 trim_neg1 trim_neg0
+ az_b smp_b rhold rclk vbn b_above b_below vdd vss range_comparator

* ------------------------------------------------------------
* Core slices
* ------------------------------------------------------------

xc1   vinp_b vinn_b g2  g31 w9  w23 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm0  done0  vdd vss core_slice
xc2   vinp_b vinn_b g4  g29 w10 w22 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm1  done1  vdd vss core_slice
xc3   vinp_b vinn_b g6  g27 w11 w21 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm2  done2  vdd vss core_slice
xc4   vinp_b vinn_b g8  g25 w12 w20 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm3  done3  vdd vss core_slice
xc5   vinp_b vinn_b g10 g23 w13 w19 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm4  done4  vdd vss core_slice
xc6   vinp_b vinn_b g12 g21 w14 w18 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm5  done5  vdd vss core_slice
xc7   vinp_b vinn_b g14 g19 w15 w17 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm6  done6  vdd vss core_slice
xc8   vinp_b vinn_b g16 g16 w16 w16 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm7  done7  vdd vss core_slice
xc9   vinp_b vinn_b g19 g14 w17 w15 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm8  done8  vdd vss core_slice
xc10  vinp_b vinn_b g21 g12 w18 w14 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm9  done9  vdd vss core_slice
xc11  vinp_b vinn_b g23 g10 w19 w13 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm10 done10 vdd vss core_slice
xc12  vinp_b vinn_b g25 g8  w20 w12 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm11 done11 vdd vss core_slice
xc13  vinp_b vinn_b g27 g6  w21 w11 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm12 done12 vdd vss core_slice
xc14  vinp_b vinn_b g29 g4  w22 w10 phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm13 done13 vdd vss core_slice
xc15  vinp_b vinn_b g31 g2  w23 w9  phf_b phfb_b phr_b phrb_b az_b smp_b lclk_b tmo_b vbn therm14 done14 vdd vss core_slice

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------

* input bus, 2 um metal 3 along the 17-slice column
rinp    vinp   vinp_b 10
rinn    vinn   vinn_b 10
cinp1   vinp   vss    20f
cinp2   vinp_b vss    20f
cinn1   vinn   vss    20f
cinn2   vinn_b vss    20f

* clock lines, 0.3 um metal 2 over 420 um
raz     az     az_b   175
rsmp    smp    smp_b  175
rlclk   lclk   lclk_b 175
rtmo    tmo    tmo_b  175
rphf    phf    phf_b  175
rphfb   phfb   phfb_b 175
rphr    phr    phr_b  175
rphrb   phrb   phrb_b 175
caz1    az     vss    30f
caz2    az_b   vss    30f
csmp1   smp    vss    30f
csmp2   smp_b  vss    30f
clclk1  lclk   vss    30f
clclk2  lclk_b vss    30f
ctmo1   tmo    vss    30f
ctmo2   tmo_b  vss    30f
cphf1   phf    vss    30f
cphf2   phf_b  vss    30f
cphfb1  phfb   vss    30f
cphfb2  phfb_b vss    30f
cphr1   phr    vss    30f
cphr2   phr_b  vss    30f
cphrb1  phrb   vss    30f
cphrb2  phrb_b vss    30f

* tap lines, about 100 um of metal 1 from the ladder column
cg2  g2  vss 15f
cg4  g4  vss 15f
cg6  g6  vss 15f
cg8  g8  vss 15f
cg10 g10 vss 15f
cg12 g12 vss 15f
cg14 g14 vss 15f
cg16 g16 vss 15f
cg19 g19 vss 15f
cg21 g21 vss 15f
cg23 g23 vss 15f
cg25 g25 vss 15f
cg27 g27 vss 15f
cg29 g29 vss 15f
cg31 g31 vss 15f
cw9  w9  vss 15f
cw10 w10 vss 15f
cw11 w11 vss 15f
cw12 w12 vss 15f
cw13 w13 vss 15f
cw14 w14 vss 15f
cw15 w15 vss 15f
cw16 w16 vss 15f
cw17 w17 vss 15f
cw18 w18 vss 15f
cw19 w19 vss 15f
cw20 w20 vss 15f
cw21 w21 vss 15f
cw22 w22 vss 15f
cw23 w23 vss 15f

.ends cuarta_flash
