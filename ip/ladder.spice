* ------------------------------------------------------------
* ladder.spice  full and reduced 25 mV reference strings
* ------------------------------------------------------------

.subckt ladder vrefp vrefn vss
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+ g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 w1
+ w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17
+ w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31

* Full string
xrg0   vrefn  g1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; 125 ohm with both heads, wide for 0.9 % matching
xrg1   g1     g2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg2   g2     g3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg3   g3     g4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg4   g4     g5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg5   g5     g6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg6   g6     g7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg7   g7     g8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg8   g8     g9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg9   g9     g10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg10  g10    g11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg11  g11    g12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg12  g12    g13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg13  g13    g14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg14  g14    g15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg15  g15    g16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg16  g16    g17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg17  g17    g18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg18  g18    g19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg19  g19    g20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg20  g20    g21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg21  g21    g22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg22  g22    g23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg23  g23    g24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg24  g24    g25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg25  g25    g26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg26  g26    g27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg27  g27    g28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg28  g28    g29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg29  g29    g30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg30  g30    g31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg31  g31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* Reduced string
xrw0   vrefn  w1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; 125 ohm with both heads, wide for 0.9 % matching
xrw1   w1     w2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw2   w2     w3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw3   w3     w4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw4   w4     w5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw5   w5     w6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw6   w6     w7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw7   w7     w8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw8   w8     w9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw9   w9     w10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw10  w10    w11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw11  w11    w12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw12  w12    w13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw13  w13    w14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw14  w14    w15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw15  w15    w16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw16  w16    w17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw17  w17    w18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw18  w18    w19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw19  w19    w20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw20  w20    w21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw21  w21    w22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw22  w22    w23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw23  w23    w24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw24  w24    w25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw25  w25    w26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw26  w26    w27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw27  w27    w28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw28  w28    w29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw29  w29    w30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw30  w30    w31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw31  w31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* End decoupling
xcp1    vrefp  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF each, 2 pF a pin
xcp2    vrefp  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn1    vrefn  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn2    vrefn  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Range tap reservoirs
* The range comparators hold their plates on g9, g22 and g28, which no core
* comparator uses. These caps take their charge at the hold edge, so that the
* plates settle through the switches alone before the range latch fires.
xcr9a   g9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 4 pF a tap against the other comparator's kick
xcr9b   g9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr9c   g9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr9d   g9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22a  g22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22b  g22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22c  g22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22d  g22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28a  g28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28b  g28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28c  g28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28d  g28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ladder
