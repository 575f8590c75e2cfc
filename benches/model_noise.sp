core slice sampler and preamplifier noise while the latch compares

* ------------------------------------------------------------
* model_noise.sp  preamplifier output noise and gain
* ------------------------------------------------------------

.include ${header}
.include ${netlist}

* KLU has no noise analysis, so this deck goes back to Sparse.
.option sparse

* Supplies and references
vdd    vdd    0  {vdd}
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
xbias  vbn vdd vss bias

* Compare phase held still: full ladder on the plates, input gates and
* auto-zero switches open, latch in reset
vphf   phf    0  {vdd}
vphfb  phfb   0  0
vphr   phr    0  0
vphrb  phrb   0  {vdd}
vaz    az     0  0
vsmp   smp    0  0
vlclk  lclk   0  0
vtmo   tmo    0  0
vinp   vinp   0  0.9
vinn   vinn   0  0.9

* Differential test signal in series with the mid tap
vtestp g16    tapp  dc 0 ac 0.5
vtestn g16    tapn  dc 0 ac 0.5 180

xdut   vinp vinn tapp tapn w16 w16 phf phfb phr phrb az smp lclk tmo vbn q done vdd vss core_slice
cq     q      0  10f

* The open auto-zero switches leave the preamplifier gates floating. These
* noiseless resistors hold them at the auto-zero level for the operating
* point. 10 Mohm keeps the switch leakage at ff and 125 C from moving the
* gates (1 Gohm let them drift 96 mV), and its 0.4 MHz corner with the
* sampling capacitors still lies below the band.
rholdp xdut.gp xdut.outp 10meg noisy=0
rholdn xdut.gn xdut.outn 10meg noisy=0

.control
op
let gate_error = max(abs(v(xdut.gp) - v(xdut.outp)), abs(v(xdut.gn) - v(xdut.outn)))
let cap_p = @c.${cap_p}[capacitance]
let cap_n = @c.${cap_n}[capacitance]
echo "name value" > ${record}
echo "gate_error_v $$&gate_error" >> ${record}
echo "cap_p_f $$&cap_p" >> ${record}
echo "cap_n_f $$&cap_n" >> ${record}

ac dec 10 ${fstart} ${fstop}
let gain = mag(v(xdut.outp) - v(xdut.outn))
meas ac gain_low find gain at=${fstart}
echo "gain $$&gain_low" >> ${record}

noise v(xdut.outp, xdut.outn) vtestp dec 20 ${fstart} ${fstop}
setplot noise2
let output_noise = onoise_total
echo "output_noise_v $$&output_noise" >> ${record}
.endc
.end
