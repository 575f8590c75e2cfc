* ------------------------------------------------------------
* ladder.spice  full and reduced 25 mV reference strings
* ------------------------------------------------------------

.subckt ladder vrefp vrefn vss
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+ g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 w1
+ w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17
+ w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28

* Full string
* Four units a segment, 1 kohm in all, because the core plates' kick on the
* string had not settled by the core latch edge at ss: on 2 kohm it read 2.5
* mV short with the schematic slices and 27 mV with the drawn ones.
xrg0a   vrefn  g1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; 31.25 ohm a segment
xrg0b   vrefn  g1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg0c   vrefn  g1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg0d   vrefn  g1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg1a   g1     g2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg1b   g1     g2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg1c   g1     g2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg1d   g1     g2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg2a   g2     g3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg2b   g2     g3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg2c   g2     g3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg2d   g2     g3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg3a   g3     g4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg3b   g3     g4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg3c   g3     g4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg3d   g3     g4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg4a   g4     g5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg4b   g4     g5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg4c   g4     g5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg4d   g4     g5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg5a   g5     g6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg5b   g5     g6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg5c   g5     g6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg5d   g5     g6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg6a   g6     g7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg6b   g6     g7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg6c   g6     g7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg6d   g6     g7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg7a   g7     g8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg7b   g7     g8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg7c   g7     g8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg7d   g7     g8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg8a   g8     g9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg8b   g8     g9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg8c   g8     g9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg8d   g8     g9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg9a   g9     g10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg9b   g9     g10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg9c   g9     g10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg9d   g9     g10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg10a   g10    g11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg10b   g10    g11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg10c   g10    g11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg10d   g10    g11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg11a   g11    g12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg11b   g11    g12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg11c   g11    g12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg11d   g11    g12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg12a   g12    g13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg12b   g12    g13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg12c   g12    g13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg12d   g12    g13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg13a   g13    g14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg13b   g13    g14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg13c   g13    g14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg13d   g13    g14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg14a   g14    g15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg14b   g14    g15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg14c   g14    g15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg14d   g14    g15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg15a   g15    g16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg15b   g15    g16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg15c   g15    g16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg15d   g15    g16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg16a   g16    g17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg16b   g16    g17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg16c   g16    g17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg16d   g16    g17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg17a   g17    g18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg17b   g17    g18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg17c   g17    g18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg17d   g17    g18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg18a   g18    g19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg18b   g18    g19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg18c   g18    g19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg18d   g18    g19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg19a   g19    g20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg19b   g19    g20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg19c   g19    g20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg19d   g19    g20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg20a   g20    g21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg20b   g20    g21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg20c   g20    g21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg20d   g20    g21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg21a   g21    g22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg21b   g21    g22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg21c   g21    g22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg21d   g21    g22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg22a   g22    g23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg22b   g22    g23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg22c   g22    g23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg22d   g22    g23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg23a   g23    g24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg23b   g23    g24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg23c   g23    g24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg23d   g23    g24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg24a   g24    g25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg24b   g24    g25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg24c   g24    g25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg24d   g24    g25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg25a   g25    g26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg25b   g25    g26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg25c   g25    g26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg25d   g25    g26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg26a   g26    g27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg26b   g26    g27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg26c   g26    g27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg26d   g26    g27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg27a   g27    g28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg27b   g27    g28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg27c   g27    g28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg27d   g27    g28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg28a   g28    g29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg28b   g28    g29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg28c   g28    g29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg28d   g28    g29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg29a   g29    g30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg29b   g29    g30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg29c   g29    g30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg29d   g29    g30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg30a   g30    g31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg30b   g30    g31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg30c   g30    g31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg30d   g30    g31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg31a   g31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg31b   g31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg31c   g31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrg31d   g31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* Reduced string
* Built like the full string, 1 kohm in all, because at 4 kohm the plates'
* kick left the reduced taps 42 mV short at the core latch edge at ss.
xrw0a   vrefn  w1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; 31.25 ohm a segment
xrw0b   vrefn  w1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw0c   vrefn  w1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw0d   vrefn  w1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw1a   w1     w2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw1b   w1     w2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw1c   w1     w2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw1d   w1     w2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw2a   w2     w3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw2b   w2     w3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw2c   w2     w3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw2d   w2     w3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw3a   w3     w4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw3b   w3     w4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw3c   w3     w4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw3d   w3     w4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw4a   w4     w5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw4b   w4     w5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw4c   w4     w5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw4d   w4     w5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw5a   w5     w6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw5b   w5     w6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw5c   w5     w6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw5d   w5     w6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw6a   w6     w7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw6b   w6     w7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw6c   w6     w7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw6d   w6     w7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw7a   w7     w8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw7b   w7     w8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw7c   w7     w8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw7d   w7     w8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw8a   w8     w9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw8b   w8     w9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw8c   w8     w9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw8d   w8     w9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw9a   w9     w10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw9b   w9     w10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw9c   w9     w10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw9d   w9     w10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw10a  w10    w11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw10b  w10    w11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw10c  w10    w11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw10d  w10    w11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw11a  w11    w12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw11b  w11    w12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw11c  w11    w12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw11d  w11    w12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw12a  w12    w13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw12b  w12    w13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw12c  w12    w13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw12d  w12    w13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw13a  w13    w14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw13b  w13    w14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw13c  w13    w14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw13d  w13    w14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw14a  w14    w15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw14b  w14    w15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw14c  w14    w15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw14d  w14    w15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw15a  w15    w16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw15b  w15    w16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw15c  w15    w16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw15d  w15    w16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw16a  w16    w17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw16b  w16    w17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw16c  w16    w17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw16d  w16    w17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw17a  w17    w18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw17b  w17    w18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw17c  w17    w18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw17d  w17    w18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw18a  w18    w19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw18b  w18    w19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw18c  w18    w19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw18d  w18    w19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw19a  w19    w20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw19b  w19    w20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw19c  w19    w20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw19d  w19    w20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw20a  w20    w21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw20b  w20    w21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw20c  w20    w21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw20d  w20    w21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw21a  w21    w22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw21b  w21    w22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw21c  w21    w22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw21d  w21    w22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw22a  w22    w23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw22b  w22    w23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw22c  w22    w23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw22d  w22    w23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw23a  w23    w24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw23b  w23    w24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw23c  w23    w24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw23d  w23    w24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw24a  w24    w25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw24b  w24    w25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw24c  w24    w25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw24d  w24    w25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw25a  w25    w26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw25b  w25    w26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw25c  w25    w26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw25d  w25    w26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw26a  w26    w27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw26b  w26    w27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw26c  w26    w27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw26d  w26    w27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw27a  w27    w28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw27b  w27    w28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw27c  w27    w28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw27d  w27    w28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw28a  w28    w29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw28b  w28    w29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw28c  w28    w29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw28d  w28    w29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw29a  w29    w30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw29b  w29    w30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw29c  w29    w30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw29d  w29    w30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw30a  w30    w31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw30b  w30    w31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw30c  w30    w31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw30d  w30    w31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw31a  w31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw31b  w31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw31c  w31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrw31d  w31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* Range string
* The range comparators hold on a string of their own, because on the full
* string the reservoirs kept the charge that the core plates draw in a
* full-range hold, which moved the range taps with the input history.
xrr0   vrefn  r1     vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; same unit as the core strings
xrr1   r1     r2     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr2   r2     r3     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr3   r3     r4     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr4   r4     r5     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr5   r5     r6     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr6   r6     r7     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr7   r7     r8     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr8   r8     r9     vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr9   r9     r10    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr10  r10    r11    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr11  r11    r12    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr12  r12    r13    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr13  r13    r14    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr14  r14    r15    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr15  r15    r16    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr16  r16    r17    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr17  r17    r18    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr18  r18    r19    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr19  r19    r20    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr20  r20    r21    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr21  r21    r22    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr22  r22    r23    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr23  r23    r24    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr24  r24    r25    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr25  r25    r26    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr26  r26    r27    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr27  r27    r28    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr28  r28    r29    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr29  r29    r30    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr30  r30    r31    vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrr31  r31    vrefp  vss sky130_fd_pr__res_high_po w=5.73 l=0.95

* End decoupling
xcp1    vrefp  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF each, 2 pF a pin
xcp2    vrefp  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn1    vrefn  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn2    vrefn  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Range tap reservoirs
* These take the range plates' charge at the hold edge, so that the plates
* settle through the switches alone before the range latch fires.
xcr9a   r9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 4 pF a tap against the other comparator's kick
xcr9b   r9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr9c   r9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr9d   r9     vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22a  r22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22b  r22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22c  r22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr22d  r22    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28a  r28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28b  r28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28c  r28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr28d  r28    vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ladder
