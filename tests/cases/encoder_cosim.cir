Encoder in d_cosim, driven through bridges from analog levels
* ------------------------------------------------------------
* encoder_cosim.cir  encoder cosimulation with known codes
* ------------------------------------------------------------

.param vdd=1.8

* ------------------------------------------------------------
* Encoder and bridges
* ------------------------------------------------------------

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

* ------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------

* Rising edges at 2 + 4m ns, and rst_n released at 3 ns, so edge 1 at 6 ns
* takes the first sample. A second reset at 65 ns falls between edges.
vclk   clk   0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
vrst_n rst_n 0 pwl(0 0 3n 0 3.1n {vdd} 65n {vdd} 65.1n 0)

* ------------------------------------------------------------
* Samples
* ------------------------------------------------------------

* Sample m (1 to 12) is applied from 4m ns and taken at edge m.
*  m  therm[14:0]       full  k   code
*  1  000000000000000   1     0    0
*  2  111111111111111   1    15   31
*  3  000000011111111   0     8   16
*  4  000000001111111   1     7   14
*  5  000000011111111   1     8   17
*  6  000000111110111   0     8   16   bubble
*  7  000000000000000   0     0    8
*  8  111111111111111   0    15   23
*  9  000111111111011   1    11   23   bubble
* 10  000001111111111   0    10   18
* 11  100000000000001   0     2   10   two stray ones
* 12  011111111111111   1    14   29
vtherm14 therm14 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 44n 0 44.1n {vdd} 48n {vdd} 48.1n 0)
vtherm13 therm13 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 48n 0 48.1n {vdd})
vtherm12 therm12 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 48n 0 48.1n {vdd})
vtherm11 therm11 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0 48n 0 48.1n {vdd})
vtherm10 therm10 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0 48n 0 48.1n {vdd})
vtherm9  therm9  0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm8  therm8  0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 24n 0 24.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm7  therm7  0 pwl(0 0 8n 0 8.1n {vdd} 16n {vdd} 16.1n 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm6  therm6  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm5  therm5  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm4  therm4  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm3  therm3  0 pwl(0 0 8n 0 8.1n {vdd} 24n {vdd} 24.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm2  therm2  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 40n 0 40.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm1  therm1  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 44n {vdd} 44.1n 0 48n 0 48.1n {vdd})
vtherm0  therm0  0 pwl(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd})
vfull    full    0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0 48n 0 48.1n {vdd})

* ------------------------------------------------------------
* Readout
* ------------------------------------------------------------

* Each line printed is a name and a number. Sample m is read back from the
* sources at its edge (4m + 2 ns), and its code and range half way between
* edges m + 3 and m + 4 (4m + 16 ns). The code is read again 0.1 ns before
* edge m + 3, 0.15 ns after it (inside the 0.2 ns output delay) and 0.4 ns
* after it, so a wrong latency or a missing delay shows in the values.
.control
set num_threads=1
tran 10p 68n
linearize v(clk) v(rst_n) v(full) v(therm14) v(therm13) v(therm12) v(therm11) v(therm10) v(therm9) v(therm8) v(therm7) v(therm6) v(therm5) v(therm4) v(therm3) v(therm2) v(therm1) v(therm0) v(range_full) v(code4) v(code3) v(code2) v(code1) v(code0)
let half = 0.9
let per_ns = 100

let m = 1
while m le 12
  let i = (4*m + 2)*per_ns
  let word = 0
  let bit = 14
  while bit ge 0
    let word = word + (2^bit)*(v(therm{$&bit})[i] gt half)
    let bit = bit - 1
  end
  let f = v(full)[i] gt half
  echo "sample_therm_$&m = $&word"
  echo "sample_full_$&m = $&f"

  let i = (4*m + 16)*per_ns
  let d = 16*(v(code4)[i] gt half) + 8*(v(code3)[i] gt half) + 4*(v(code2)[i] gt half) + 2*(v(code1)[i] gt half) + (v(code0)[i] gt half)
  let r = v(range_full)[i] gt half
  echo "code_$&m = $&d"
  echo "range_full_$&m = $&r"

  let i = (4*m + 13.9)*per_ns
  let d = 16*(v(code4)[i] gt half) + 8*(v(code3)[i] gt half) + 4*(v(code2)[i] gt half) + 2*(v(code1)[i] gt half) + (v(code0)[i] gt half)
  echo "code_before_edge_$&m = $&d"
  let i = (4*m + 14.15)*per_ns
  let d = 16*(v(code4)[i] gt half) + 8*(v(code3)[i] gt half) + 4*(v(code2)[i] gt half) + 2*(v(code1)[i] gt half) + (v(code0)[i] gt half)
  echo "code_in_delay_$&m = $&d"
  let i = (4*m + 14.4)*per_ns
  let d = 16*(v(code4)[i] gt half) + 8*(v(code3)[i] gt half) + 4*(v(code2)[i] gt half) + 2*(v(code1)[i] gt half) + (v(code0)[i] gt half)
  echo "code_after_edge_$&m = $&d"
  let m = m + 1
end

let i = 65.6*per_ns
let d = 16*(v(code4)[i] gt half) + 8*(v(code3)[i] gt half) + 4*(v(code2)[i] gt half) + 2*(v(code1)[i] gt half) + (v(code0)[i] gt half)
let r = v(range_full)[i] gt half
echo "code_in_reset = $&d"
echo "range_full_in_reset = $&r"
.endc

.end
