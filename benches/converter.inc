* ------------------------------------------------------------
* converter.inc  converter, encoder and static pins for decks
* ------------------------------------------------------------

* Supplies and references
vdd    vdd    0  {vdd}
vss    vss    0  0
vrp    vrefpd 0  1.3
vrn    vrefnd 0  0.5
rrp    vrefpd vrefp 5
rrn    vrefnd vrefn 5

* Clock, first rising edge at 1 ns
vclkd  clkd   0  pulse(0 {vdd} 0.95n 100p 100p {period/2-0.1n} {period})
rclkin clkd   clk   50

* Trim code 8 on both range comparators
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

* Converter
.include ip/cuarta_flash.spice
xadc   vinp vinn vrefp vrefn clk tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0
+      therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+      therm6 therm5 therm4 therm3 therm2 therm1 therm0 full vdd vss cuarta_flash

* Encoder inputs, a register load each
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

* Encoder in d_cosim, reset released before the first sample
vrstd  rstd   0  pwl(0 0 0.5n 0 0.6n {vdd})
rrst   rstd   rst_n 1k
.model encoder_bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model encoder_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f
.model encoder_logic      d_cosim simulation="$ROOT/build/encoder/cuarta_encoder_cosim.so" delay=200p
abridge_in [clk rst_n full therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [d_clk d_rst_n d_full d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ encoder_bridge_in
aencoder [d_clk d_rst_n d_full d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_range_full d_code4 d_code3 d_code2 d_code1 d_code0]
+ encoder_logic
abridge_out [d_range_full d_code4 d_code3 d_code2 d_code1 d_code0] [range_full code4 code3 code2 code1 code0]
+ encoder_bridge_out
