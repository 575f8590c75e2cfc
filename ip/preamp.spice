* ------------------------------------------------------------
* preamp.spice  switched-capacitor preamplifier with ladder select
* ------------------------------------------------------------

.subckt preamp platep platen gp gn outp outn tapfp tapfn taprp taprn phf phfb phr phrb azb vbn vdd vss

* Ladder select
xsfp  tapfp platep phf phfb vdd vss sampler wn=3 wp=4  ; settling short of the tap costs gain, not threshold
xsrp  taprp platep phr phrb vdd vss sampler wn=3 wp=4
xsfn  tapfn platen phf phfb vdd vss sampler wn=3 wp=4
xsrn  taprn platen phr phrb vdd vss sampler wn=3 wp=4

* Input capacitors
xcp   gp   platep sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8  ; 50 fF
xcn   gn   platen sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8  ; 50 fF

* Auto-zero switches
* At ss their sources sit near 1.2 V, so the pfets have little overdrive,
* and the drawn gates settle within the track phase only with wide switches:
* four fingers as tall as the pmos row allows.
xazp  gp   azb  outp vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.13 as=3.13 pd=22.18 ps=22.18
xazn  gn   azb  outn vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.13 as=3.13 pd=22.18 ps=22.18

* Pair and loads
xmp   outp gp   tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gain 4.4 at tt, 5.0 at ss
xmn   outn gn   tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp   vdd  outp vss sky130_fd_pr__res_high_po w=0.69 l=9.5  ; 4.9 kohm, 1.3 V outputs
xrn   vdd  outn vss sky130_fd_pr__res_high_po w=0.69 l=9.5  ; 4.9 kohm, 1.3 V outputs

* Tail, twelve copies of the bias diode
xt1   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 12 x 17 uA
xt2   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt11  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt12  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends preamp
