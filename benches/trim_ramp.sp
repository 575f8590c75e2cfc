trim ramp of both range comparators
* ------------------------------------------------------------
* trim_ramp.sp  stepped input ramp, one range decision a clock
* ------------------------------------------------------------
.include ${header}
.include ${netlist}

* Supplies and references
vdd    vdd      0  ${vdd}
vss    vss      0  0
vrefp  vrefp_s  0  1.3
rrefp  vrefp_s  vrefp 5
vrefn  vrefn_s  0  0.5
rrefn  vrefn_s  vrefn 5

* Clock, first rising edge at 1 ns
vclk   clk_s    0  pulse(0 ${vdd} 0.95n 0.1n 0.1n 1.9n 4n)
rclk   clk_s    clk 50

* Input ramp
vinp   vinp_s   0  pwl(${vinp})
rinp   vinp_s   vinp 50
vinn   vinn_s   0  pwl(${vinn})
rinn   vinn_s   vinn 50

* Trim codes
${trims}

* Blocks
xladder vrefp vrefn vss
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16
+ g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 r9 r22 r28 ladder
xbias  vbn vdd vss bias
xphase clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full vdd vss phase_generator
xa     vinp vinn r9 r22 r28 ta3 ta2 ta1 ta0 az smp rhold rclk vbn a_above a_below vdd vss range_comparator
xb     vinn vinp r9 r22 r28 tb3 tb2 tb1 tb0 az smp rhold rclk vbn b_above b_below vdd vss range_comparator

.control
set num_threads=1
save v(a_above) v(a_below) v(b_above) v(b_below)
tran 20p ${stop}n
wrdata ${record} v(a_above) v(a_below) v(b_above) v(b_below)
quit
.endc
.end
