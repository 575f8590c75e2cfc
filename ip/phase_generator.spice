* ------------------------------------------------------------
* phase_generator.spice  clock phases, range select and deadline
* ------------------------------------------------------------

* ------------------------------------------------------------
* Gates
* ------------------------------------------------------------

.subckt pg_inv a y vdd vss wn=0.65 wp=1.3 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_inv

.subckt pg_nand2 a b y vdd vss wn=0.65 wp=1.0
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends pg_nand2

.subckt pg_nor2 a b y vdd vss wn=0.42 wp=1.3
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_nor2

.subckt pg_nor3 a b c y vdd vss wn=0.42 wp=1.5
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp+0.3} ps={wp+0.3}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_nor3

* Inverter pair delay stage, its channel length sets the delay
.subckt pg_delay a y vdd vss l=0.5
x1 a m vdd vss pg_inv wn=0.42 wp=0.84 l={l}
x2 m y vdd vss pg_inv wn=0.42 wp=0.84 l={l}
.ends pg_delay

* Grant passes only when its own side leads the other by a threshold, so a
* metastable mutex drives neither ladder. The release pull-down discharges the
* output once its request is withdrawn, since the PMOS stops at a threshold.
.subckt pg_filter own other release y vdd vss
xp y other own vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y other vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr y release vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends pg_filter

* ------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------

.subckt phase_generator clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full vdd vss

* clock input buffer
xbuf1   clk   ckb0  vdd vss pg_inv wn=0.65 wp=1.3
xbuf2   ckb0  ck    vdd vss pg_inv wn=1.3  wp=2.6

* tapped delay line from the buffered clock
xd1     ck    ck1   vdd vss pg_delay l=0.15
xd2     ck1   ck2   vdd vss pg_delay l=0.15
xd3     ck2   ck3   vdd vss pg_delay l=0.15
xd4     ck3   ck4   vdd vss pg_delay l=0.15
xd5     ck4   ck5   vdd vss pg_delay l=0.15
xd6     ck5   ck6   vdd vss pg_delay l=0.15
xd7     ck6   ck7   vdd vss pg_delay l=0.15
xd8     ck7   ck8   vdd vss pg_delay l=0.15

* track windows, closed at the sampling instant then the input gates
xaz     ck    ck1   az1   vdd vss pg_nand2
xazd    az1   az0   vdd vss pg_inv wn=1.3  wp=2.6
xazo    az0   az    vdd vss pg_inv wn=4.0  wp=8.0
xsm     ck    ck2   smp1  vdd vss pg_nand2
xsmd    smp1  smp0  vdd vss pg_inv wn=1.3  wp=2.6
xsmo    smp0  smp   vdd vss pg_inv wn=4.0  wp=8.0

* range hold and range latch clock, and the ladder selection window
* The selection window opens with the range latch clock and stays open to the
* next rising clock edge, so a ladder chosen in the hold phase stays on
* through the core latch decisions after the range latches have reset.
xrh     ck    ck3   rholdb vdd vss pg_nand2
xrho    rholdb rhold vdd vss pg_inv wn=1.3  wp=2.6
xrc     ck    ck8   rclkb  vdd vss pg_nand2
xrco    rclkb rclk  vdd vss pg_inv wn=1.3  wp=2.6
xrci    ck8   ck8b  vdd vss pg_inv
xsel    ck    ck8b  select vdd vss pg_nand2

* core latch clock, the delayed clock inverted
* The core latches fire about 0.6 ns after clk falls at ss, late enough for
* the selected ladder to settle on the plates and early enough to leave the
* slices a long track phase. They reset as long after clk rises, one stage
* after the sampling instant.
xlc     ck2   lclk0 vdd vss pg_inv
xlcb    lclk0 lclkb vdd vss pg_inv wn=1.3  wp=2.6
xlco    lclkb lclk  vdd vss pg_inv wn=5.0  wp=10.0

* track timeout about 0.6 ns into the latch phase
xt1     lclk0 lt1   vdd vss pg_delay l=0.25
xt2     lt1   lt2   vdd vss pg_delay l=0.25
xt3     lt2   lt3   vdd vss pg_delay l=0.25
xt4     lt3   lt4   vdd vss pg_delay l=0.25
xtn     lclk0 lt4   tmob  vdd vss pg_nand2
xto     tmob  tmo   vdd vss pg_inv wn=1.3  wp=2.6

* deadline replica, delayed on its rising edge only
xrep    repp  repn  rclk  rep_dp rep_dn rep_q rep_done vdd vss strongarm
xdl1    rep_done dl1 vdd vss pg_delay l=0.25
xdl2    rep_done dl1 deadline_b vdd vss pg_nand2
xdl3    deadline_b deadline vdd vss pg_inv

* replica imbalance, 100 mV at about the range preamp output level
xr1     vdd   repp  vss sky130_fd_pr__res_high_po w=0.35 l=9.5  ; 9 kohm, sets 1.40 V at 1.8 V
xr2     repp  repn  vss sky130_fd_pr__res_high_po w=0.35 l=2.1  ; 2.25 kohm, 100 mV step
xr3     repn  vss   vss sky130_fd_pr__res_high_po w=0.35 l=30.9 ; 29 kohm
xcrp    repp  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5          ; 50 fF against latch kickback
xcrn    repn  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* range requests
xfg     a_above b_above deadline fgate_b vdd vss pg_nor3 wn=0.65 wp=2.0
xrg     a_below b_below rgate_b vdd vss pg_nand2 wn=1.0 wp=1.0

* NOR mutex between the two ladders
xmx1    fgate_b gr    gf    vdd vss pg_nor2 wn=0.65 wp=3.0
xmx2    rgate_b gf    gr    vdd vss pg_nor2 wn=0.65 wp=3.0
xflf    gf    gr    fgate_b phf0  vdd vss pg_filter
xflr    gr    gf    rgate_b phr0  vdd vss pg_filter

* ladder select, held in the selection window
xpf0    phf0  phf0b vdd vss pg_inv
xpfh    phf0b fkeep_b phfh vdd vss pg_nand2 wn=2.6 wp=2.6
xpft    phfh  select fkeep_b vdd vss pg_nand2
xpf1    phfh  phfb0 vdd vss pg_inv wn=1.3 wp=2.6
xpr0    phr0  phr0b vdd vss pg_inv
xprh    phr0b rkeep_b phrh vdd vss pg_nand2 wn=2.6 wp=2.6
xprt    phrh  select rkeep_b vdd vss pg_nand2
xpr1    phrh  phrb0 vdd vss pg_inv wn=1.3 wp=2.6

* ladder select drivers
* The inverted lines, which the slices' gates take, come straight from the
* held selection, two stages sooner than the true ones.
xpf2    phfb0 phf   vdd vss pg_inv wn=5.0  wp=10.0
xpf5    phfh  phfb  vdd vss pg_inv wn=5.0  wp=10.0
xpr2    phrb0 phr   vdd vss pg_inv wn=5.0  wp=10.0
xpr5    phrh  phrb  vdd vss pg_inv wn=5.0  wp=10.0

* full flag, set by the full ladder and cleared by the reduced one
xff1    phfb0 fullb_n fullq vdd vss pg_nand2
xff2    phrb0 fullq   fullb_n vdd vss pg_nand2
xffo    fullb_n full  vdd vss pg_inv wn=0.65 wp=1.3

.ends phase_generator
