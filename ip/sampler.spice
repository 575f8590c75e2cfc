* ------------------------------------------------------------
* sampler.spice  CMOS transmission gate input switch
* ------------------------------------------------------------

* Low-threshold devices, because with the regular ones the gate has a dead
* zone near mid-rail at ss, 1.71 V and -40 C (over 100 kohm at 0.9 V).
.subckt sampler a b en enb vdd vss wn=6 wp=8
xn a en  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  ; 1.9 kohm at ss over 0.5-1.3 V with the pfet
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  ; shortest length of the lvt pfet
.ends sampler
