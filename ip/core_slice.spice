* ------------------------------------------------------------
* core_slice.spice  core comparator with local track gating
* ------------------------------------------------------------

.subckt core_slice vinp vinn tapfp tapfn taprp taprn phf phfb phr phrb az smp lclk tmo vbn q done vdd vss

* Input gates
xsp   vinp platep en enb vdd vss sampler
xsn   vinn platen en enb vdd vss sampler

* Preamplifier and latch
xpre  platep platen outp outn tapfp tapfn taprp taprn phf phfb phr phrb azb vbn vdd vss preamp
xsa   outp outn lclk dp dn q done vdd vss strongarm

* Track gating
xtkn1 trackb done vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtkn2 trackb tmo  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtkp1 trackb done tkx   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkp2 tkx    tmo  vdd   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin  track  trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip  track  trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Auto-zero drive, azb low closes the switches
xazn1 azb  az    azx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xazn2 azx  track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xazp1 azb  az    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xazp2 azb  track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Input gate drive
xenn1 enb  smp   enx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  ; drives two 8 um pfet gates
xenn2 enx  track vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xenp1 enb  smp   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xenp2 enb  track vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xeni  en   enb   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  ; drives two 6 um nfet gates
xeip  en   enb   vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends core_slice
