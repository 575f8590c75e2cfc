* ------------------------------------------------------------
* core_slice.spice  core comparator with local track gating
* ------------------------------------------------------------

.subckt core_slice vinp vinn tapfp tapfn taprp taprn phf phfb phr phrb az smp lclk tmo vbn q done vdd vss

* Input gates
xsp   vinp platep en enb vdd vss sampler
xsn   vinn platen en enb vdd vss sampler

* Preamplifier and latch
xpre  platep platen gp gn outp outn tapfp tapfn taprp taprn slf slfb slr slrb azb vbn vdd vss preamp
xsa   outp outn lclk dp dn q doneb vdd vss strongarm_latch
xdon  done  doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; port only, light on doneb
xdop  done  doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Track gating, track = done or tmo
* The NAND takes the latch's doneb, so track rises two gates after the
* latch rails. tmo is inverted here and its pull-up matches the one on
* doneb, so that the timeout starts the track phase as fast as a decision.
xtmn  tmob  tmo   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  ; 10 um of NAND gates
xtmp  tmob  tmo   vdd   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtkn1 track doneb tkx   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; doneb next to the output, so a decision need not charge tkx
xtkn2 tkx   tmob  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtkp1 track doneb vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 22 um of gates and 16 fF of drawn wire
xtkp2 track tmob  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Auto-zero drive, azb low closes the switches
xazn1 azb   az    azx   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; closes the two 10.8 um switches
xazn2 azx   track vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazp1 azb   az    vdd   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; opens 21.6 um of switch gates at the sampling instant
xazp2 azb   track vdd   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Ladder select, held until the slice tracks
* The ladder stays on the plates through the latch decision, because opening
* it first leaves the plates floating and the switches' charge injection,
* which differs between a tap near vrefp and one near vrefn, moved the
* extreme thresholds by more than 100 mV.
xlfn1 slf  phfb  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlfn2 slf  track vss  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; releases 26 fF of line and gates
xlfp1 slf  phfb  lfx  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; two 3 um nfet gates and the wire
xlfp2 lfx  track vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlfin slfb slf   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xlfip slfb slf   vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlrn1 slr  phrb  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn2 slr  track vss  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrp1 slr  phrb  lrx  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrp2 lrx  track vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrin slrb slr   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xlrip slrb slr   vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input gate drive, two gates later than the ladder release
* The ladder lines fall on one gate from track and en rises on two, the
* NAND and the inverter, so the ladder is off first. A further two-inverter
* delay here cost the drawn slice 0.15 ns of track time at ss.
xenn1 enb   smp   enx   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives two 8 um pfet gates and the en inverter
xenn2 enx   track vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenp1 enb   smp   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp2 enb   track vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeni  en    enb   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives two 6 um nfet gates
xeip  en    enb   vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 12 um of gates and 12 fF of drawn wire, on the track edge
.ends core_slice
