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

.subckt pg_nand3 a b c y vdd vss wn=0.65 wp=1.0
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends pg_nand3

.subckt pg_nand4 a b c d y vdd vss wn=1.0 wp=1.0
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends pg_nand4

* y = not((a or b or c) and d)
.subckt pg_oai31 a b c d y vdd vss wn=0.65 wp=1.5
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp+0.3} ps={wp+0.3}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
xnd y d mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_oai31

* Inverter pair delay stage, its channel length sets the delay
.subckt pg_delay a y vdd vss l=0.5
x1 a m vdd vss pg_inv wn=0.42 wp=0.84 l={l}
x2 m y vdd vss pg_inv wn=0.42 wp=0.84 l={l}
.ends pg_delay

* Delay of the rising edge only: the output falls one gate after the input,
* so a chain of these clears at once when its input drops.
.subckt pg_rdelay a y vdd vss l=0.25
x1 a m1 vdd vss pg_inv wn=0.42 wp=0.84 l={l}
x2 m1 m2 vdd vss pg_inv wn=0.42 wp=0.84 l={l}
x3 a m2 yb vdd vss pg_nand2
x4 yb y vdd vss pg_inv
.ends pg_rdelay

* Grant passes only when its own side leads the other by a threshold, so a
* metastable mutex drives neither ladder. The release pull-down discharges the
* output once its request is withdrawn, since the PMOS stops at a threshold.
.subckt pg_filter own other release y vdd vss wp=3.0
xp y other own vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y other vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr y release vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends pg_filter

* ------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------

.subckt phase_generator clk a_above a_below b_above b_below az smp rhold rclk lclk tmo phf phfb phr phrb full farf farr vdd vss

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

* track windows, closed at the sampling instant then the input gates
xaz     ck    ck1   az1   vdd vss pg_nand2
xazd    az1   az0   vdd vss pg_inv wn=1.3  wp=2.6
xazo    az0   az    vdd vss pg_inv wn=4.0  wp=8.0
xsm     ck    ck2   smp1  vdd vss pg_nand2
xsmd    smp1  smp0  vdd vss pg_inv wn=1.3  wp=2.6
xsmo    smp0  smp   vdd vss pg_inv wn=4.0  wp=8.0

* range hold and range latch clock
* The range latches reset from ck2, after the sampling instant, to ck6, and
* hold their decisions through the falling edge, so the ladder requests
* last the whole cycle and no hold latch sits in the select path. One wide
* NAND drives the latch clock; its inputs come through their own buffers,
* so that its 16 um of gates do not slow the delay line.
xrh     ck    ck3   rholdb vdd vss pg_nand2
xrho    rholdb rhold vdd vss pg_inv wn=1.3  wp=2.6
xsci    ck6   ck6b  vdd vss pg_inv wn=1.0  wp=2.0
xrq1    ck2   ck2n  vdd vss pg_inv wn=0.65 wp=1.3      ; keeps the NAND's load off the delay line
xrq2    ck2n  ck2r  vdd vss pg_inv wn=2.0  wp=4.0
xrf1    ck5   ck5n  vdd vss pg_inv wn=1.0  wp=2.0      ; one taper from ck5 stands in for the sixth delay stage
xrf2    ck5n  ck5t  vdd vss pg_inv wn=2.0  wp=4.0
xrf3    ck5t  ck6r  vdd vss pg_inv wn=4.0  wp=8.0
xrc     ck2r  ck6r  rclk   vdd vss pg_nand2 wn=8.0 wp=8.0  ; three latches, 72 um of gates

* selection window, shut from the rising edge to ck6
xsel    ck    ck6b  select vdd vss pg_nand2 wn=1.0 wp=1.0

* deadline replica, delayed on its rising edge only
* The deadline drops with the range latch clock, because the replica's own
* done falls only late in the reset window.
xrep    repp  repn  rclk  rep_dp rep_dn rep_q rep_done vdd vss strongarm wtail=12 win=6 lin=0.15 wrst=3  ; as the range latches
xdl1    rep_done dl1 vdd vss pg_delay l=0.15
xdl2    rep_done dl1 rclk deadline_b vdd vss pg_nand3
xdl3    deadline_b deadline vdd vss pg_inv wn=1.3 wp=2.6

* replica imbalance, 100 mV at about the range preamp output level
xr1     vdd   repp  vss sky130_fd_pr__res_high_po w=0.35 l=9.5  ; 9 kohm, sets 1.40 V at 1.8 V
xr2     repp  repn  vss sky130_fd_pr__res_high_po w=0.35 l=2.1  ; 2.25 kohm, 100 mV step
xr3     repn  vss   vss sky130_fd_pr__res_high_po w=0.35 l=30.9 ; 29 kohm
xcrp    repp  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5          ; 50 fF against latch kickback
xcrn    repn  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* range requests, withdrawn as soon as the range latches reset
* The mutex must be clear before the next range latch clock, and the
* latches' own reset leaves their rails too late for that.
xfg     a_above b_above deadline rclk fgate_b vdd vss pg_oai31 wn=2.6 wp=3.0
xrg     a_below b_below rclk rgate_b vdd vss pg_nand3 wn=2.6 wp=1.3

* NOR mutex between the two ladders
xmx1    fgate_b gr    gf    vdd vss pg_nor2 wn=1.0 wp=8.0     ; three pfets in series to the driver
xmx2    rgate_b gf    gr    vdd vss pg_nor2 wn=1.0 wp=8.0
xflf    gf    gr    fgate_b phf0  vdd vss pg_filter wp=8.0
xflr    gr    gf    rgate_b phr0  vdd vss pg_filter wp=8.0

* ladder select drivers
* A ladder line follows its grant inside the selection window. The inverted
* lines, which the slices' gates take, come from the drivers in one stage.
xpf5    phf0  select phfb vdd vss pg_nand2 wn=8.0 wp=6.0
xpr5    phr0  select phrb vdd vss pg_nand2 wn=8.0 wp=6.0
xpf2    phfb  phf   vdd vss pg_inv wn=1.3  wp=2.6
xpr2    phrb  phr   vdd vss pg_inv wn=1.3  wp=2.6

* full flag, set by the full ladder and cleared by the reduced one
xff1    phfb  fullb_n fullq vdd vss pg_nand2
xff2    phrb  fullq   fullb_n vdd vss pg_nand2
xffo    fullb_n full  vdd vss pg_inv wn=0.65 wp=1.3

* ------------------------------------------------------------
* Core latch clock
* ------------------------------------------------------------

* selection seen at the far end of the column, or the backstop
* The backstop is the deadline three slow stages later, so the latches
* still fire when the mutex never grants; a granted ladder always comes
* sooner.
* Each stage delays only the rising edge, so the chain is clear one gate
* after the deadline drops with the range latch clock, before it can rise
* again.
xbk1    deadline bk1 vdd vss pg_rdelay l=0.25
xbk2    bk1   bk2   vdd vss pg_rdelay l=0.25
xbk3    bk2   bk3   vdd vss pg_rdelay l=0.25
xbk4    deadline bk3 rclk bkb vdd vss pg_nand3            ; clear one gate into the reset window

* trigger, set by the first far line to fall or by the backstop, cleared in
* the reset window from ck2 to ck6; the lines are deselected from the rising
* edge and the backstop clears one gate into the window, so it always clears
xtrg    farf  farr  bkb  trig_k trig vdd vss pg_nand4 wn=1.0 wp=3.0
xtrk    trig  rclk  trig_k vdd vss pg_nand2
xtrb    trig  rclk  trig_b vdd vss pg_nand2 wn=1.3 wp=2.6

* settling replica: one loaded tap of the strings
* The latches fire once the replica node, string units into mim, crosses the
* detector, because the strings' kick recovers with their own resistors and
* plates and not with gate delays.
xrch    ru1   trig_b vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; a tenth of the replica's resistance
xru1    ru1   ru2   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru2    ru2   ru3   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru3    ru3   ru4   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru4    ru4   ru5   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru5    ru5   ru6   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru6    ru6   ru7   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru7    ru7   ru8   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru8    ru8   ru9   vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru9    ru9   ru10  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru10   ru10  ru11  vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru11   ru11  rn    vss sky130_fd_pr__res_high_po w=5.73 l=0.95  ; 11 units of 125 ohm
xrcap   rn    vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; 208 fF
xrdis   rn    trig_b vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; empties the replica from the reset window to the next trigger

* latch clock drivers
* The latches reset at the sampling instant, as az opens the slices'
* auto-zero switches, so that they are reset and their track phase over
* before the selected ladder reaches the far slice. The pulse from ck1 to
* ck3, the reset window and the trigger hold lclk low in turn until the
* next trigger.
xdet    rn    lclk0 vdd vss pg_inv wn=1.0  wp=2.0
xlci    lclk0 lclk1 vdd vss pg_inv wn=2.0  wp=4.0
xl3i    ck3   ck3b  vdd vss pg_inv
xlrs    ck1   ck3b  lrst  vdd vss pg_nand2 wn=0.65 wp=0.65 ; low from ck1 to ck3, light on the delay line
xlce    trig  rclk  lrst  lcenb vdd vss pg_nand3          ; enable, settled before lclk1 rises
xlcf    lcenb lcen  vdd vss pg_inv wn=1.3 wp=2.6 l=0.3   ; holds the reset about 0.1 ns behind the sampling instant
xlcn    lclk1 lcen  lclkn vdd vss pg_nand2 wn=6.0 wp=6.0  ; two stages from the detector to lclk
xlco    lclkn lclk  vdd vss pg_inv wn=8.0  wp=16.0     ; fifteen latch tails and the column wire

* track timeout about 0.45 ns into the latch phase at ss
xlcp    lclkn lclkp vdd vss pg_inv
xt1     lclkp lt1   vdd vss pg_delay l=0.25
xt2     lt1   lt2   vdd vss pg_delay l=0.25
xt3     lt2   lt3   vdd vss pg_delay l=0.25
xtn     lclkp lt3   tmob  vdd vss pg_nand2 wn=1.3 wp=2.0
xto     tmob  tmo   vdd vss pg_inv wn=4.0  wp=8.0     ; fifteen slices' tmo inverters, 68 um

.ends phase_generator
