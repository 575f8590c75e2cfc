* ------------------------------------------------------------
* range_comparator.spice  trimmed 375 mV range comparator
* ------------------------------------------------------------

* ------------------------------------------------------------
* Gates
* ------------------------------------------------------------

.subckt rc_inv a y vdd vss wn=0.65 wp=1.3
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rc_inv


* ------------------------------------------------------------
* Range comparator
* ------------------------------------------------------------

.subckt range_comparator vinp vinn tapn taplo taphi t3 t2 t1 t0 az smp rhold rclk vbn above below vdd vss

* Phase buffers
xazi  az    azb   vdd vss rc_inv
xsmi  smp   smpb  vdd vss rc_inv wn=4 wp=8                    ; 200 fF of sampler pfet gates
xrhi  rhold rholdb vdd vss rc_inv wn=1 wp=2                    ; light load on the shared rhold line
xrh1  rholdb hold  vdd vss rc_inv wn=6 wp=12                   ; 110 fF of hold nfet gates
xrh2  hold  holdb  vdd vss rc_inv wn=8 wp=16                   ; 280 fF of hold pfet gates, one stage later

* Static trim selects
* Each group's hold switch goes to its own node, which a static gate ties to
* taplo or taphi, so that the hold edge passes no trim logic.
xbi3  t3    t3b   vdd vss rc_inv
xbi2  t2    t2b   vdd vss rc_inv
xbi1  t1    t1b   vdd vss rc_inv
xbi0  t0    t0b   vdd vss rc_inv
xsl3  s3    taplo t3b  t3   vdd vss sampler wn=30.72 wp=40.96  ; twice the hold switch
xsh3  s3    taphi t3   t3b  vdd vss sampler wn=30.72 wp=40.96
xsl2  s2    taplo t2b  t2   vdd vss sampler wn=15.36 wp=20.48
xsh2  s2    taphi t2   t2b  vdd vss sampler wn=15.36 wp=20.48
xsl1  s1    taplo t1b  t1   vdd vss sampler wn=7.68  wp=10.24
xsh1  s1    taphi t1   t1b  vdd vss sampler wn=7.68  wp=10.24
xsl0  s0    taplo t0b  t0   vdd vss sampler wn=3.84  wp=5.12
xsh0  s0    taphi t0   t0b  vdd vss sampler wn=3.84  wp=5.12

* Input samplers, 8 fF units at the core's time constant
xip3  vinp  p3    smp  smpb vdd vss sampler wn=7.68  wp=10.24  ; eight units
xip2  vinp  p2    smp  smpb vdd vss sampler wn=3.84  wp=5.12   ; four units
xip1  vinp  p1    smp  smpb vdd vss sampler wn=1.92  wp=2.56   ; two units
xip0  vinp  p0    smp  smpb vdd vss sampler wn=0.96  wp=1.28   ; one unit
xipf  vinp  pf    smp  smpb vdd vss sampler wn=0.96  wp=1.28   ; fixed unit on taplo
xin   vinn  pn    smp  smpb vdd vss sampler wn=15.36 wp=20.48  ; sixteen units

* Hold switches, twice the sampler for tap settling before rclk
xhs3  p3    s3    hold holdb vdd vss sampler wn=15.36 wp=20.48
xhs2  p2    s2    hold holdb vdd vss sampler wn=7.68  wp=10.24
xhs1  p1    s1    hold holdb vdd vss sampler wn=3.84  wp=5.12
xhs0  p0    s0    hold holdb vdd vss sampler wn=1.92  wp=2.56
xhsf  pf    taplo hold holdb vdd vss sampler wn=1.92  wp=2.56
xhsn  pn    tapn  hold holdb vdd vss sampler wn=30.72 wp=40.96

* Positive input units, 8 fF each
xcp30 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82           ; 8.0 fF with the perimeter
xcp31 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp32 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp33 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp34 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp35 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp36 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp37 gp p3 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp20 gp p2 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp21 gp p2 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp22 gp p2 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp23 gp p2 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp10 gp p1 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp11 gp p1 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcp00 gp p0 sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcpf  gp pf sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82

* Negative input units
xcn0  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn1  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn2  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn3  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn4  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn5  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn6  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn7  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn8  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn9  gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn10 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn11 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn12 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn13 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn14 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xcn15 gn pn sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82

* Preamplifier
xazp  gp    azb   outp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; clears a full-scale step by the sampling instant at ss
xazn  gn    azb   outn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp   outp  gp    tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gain about 5 with the loads
xmn   outn  gn    tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlp  vdd   outp  vss sky130_fd_pr__res_high_po w=0.69 l=7.55      ; 4 kohm, outputs near 1.4 V
xrln  vdd   outn  vss sky130_fd_pr__res_high_po w=0.69 l=7.55
xtl   tail  vbn   vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=6.82 as=6.82 pd=47.58 ps=47.58  ; 200 uA, 11.75 times the bias diode

* Latch
xsa   outp  outn  rclk above below saq sadone vdd vss strongarm
.ends range_comparator
