whole converter, samples read at the taps and at the plates and gates of slice 8

* ------------------------------------------------------------
* model_converter.sp  latch-edge taps, tracking and memory
* ------------------------------------------------------------

.include ${header}
.include ${netlist}
.include ${root}/ip/cuarta_flash.spice

* Supplies and references
vdd    vdd    0  {vdd}
vss    vss    0  0
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5

* Clock, first rising edge at 1 ns
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
rclkin clkd   clk   50

* Input, one level a sample, moved 1 ns after the previous rising edge
vinpd  vinpd  0  pwl(${vinp})
vinnd  vinnd  0  pwl(${vinn})
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Trim codes
${trims}

* Converter, a register load on each output
xadc   vinp vinn vrefp vrefn clk tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0
+      therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+      therm6 therm5 therm4 therm3 therm2 therm1 therm0 full vdd vss cuarta_flash
ctherm14 therm14 0 2f
ctherm13 therm13 0 2f
ctherm12 therm12 0 2f
ctherm11 therm11 0 2f
ctherm10 therm10 0 2f
ctherm9  therm9  0 2f
ctherm8  therm8  0 2f
ctherm7  therm7  0 2f
ctherm6  therm6  0 2f
ctherm5  therm5  0 2f
ctherm4  therm4  0 2f
ctherm3  therm3  0 2f
ctherm2  therm2  0 2f
ctherm1  therm1  0 2f
ctherm0  therm0  0 2f
cfull    full    0 2f

* Auto-zero switch threshold at 100 nA a square, as in the history bench
vsaz   saz    0  1.4
xvtaz  daz    daz  saz  vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
iaz    daz    0  3.33u

* Clock, latch clock, range flag, slice 8 and every tap that a slice holds
.save ${probes}

.control
tran ${tstep}p ${stop}n
wrdata ${record} ${probes}
.endc
.end
