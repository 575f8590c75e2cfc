reference ladders at their operating point

* ------------------------------------------------------------
* model_ladder.sp  full and reduced ladder tap voltages
* ------------------------------------------------------------

.include ${header}
.include ${netlist}

* References as the converter benches drive them
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5
vss    vss    0  0

xlad   vrefp vrefn vss
+      g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+      g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder

.control
op
echo "tap volts" > ${record}
let k = 1
while k < 32
  let value = v(g$$&k)
  echo "g$$&k $$&value" >> ${record}
  let value = v(w$$&k)
  echo "w$$&k $$&value" >> ${record}
  let k = k + 1
end
.endc
.end
