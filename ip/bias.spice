* ------------------------------------------------------------
* bias.spice  resistor-fed diode reference for the tails
* ------------------------------------------------------------

.subckt bias vbn vdd vss
xr1  vdd  n1   vss sky130_fd_pr__res_high_po w=1.41 l=48.9  ; five segments, 56 kohm for 17 uA at tt
xr2  n1   n2   vss sky130_fd_pr__res_high_po w=1.41 l=48.9
xr3  n2   n3   vss sky130_fd_pr__res_high_po w=1.41 l=48.9
xr4  n3   n4   vss sky130_fd_pr__res_high_po w=1.41 l=48.9
xr5  n4   vbn  vss sky130_fd_pr__res_high_po w=1.41 l=48.9
xd   vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; tails copy it at the same length
xc   vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                             ; 1 pF holds vbn against tail drain kicks
.ends bias
