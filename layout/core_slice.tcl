# ------------------------------------------------------------
# core_slice.tcl  layout of the core comparator slice
# ------------------------------------------------------------

file mkdir build/layout
cd build/layout
cellname create core_slice
load core_slice
snap internal

# ------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------

# From the bottom: the logic strip (its vdd rail, channel F, pmos, channel
# E, nmos, channel D) hanging from the shared vss rail, then channel A, nmos
# row, channel B, pmos row, channel C, capacitors over the vdd rail. Tracks
# are metal2, links between channels metal3, and the ladder and input
# switch controls cross to the right bank on metal4 buses.

set bottom   -11.805
set height    24.15
set left     -28.5
set right     30.0
set vss_y      0.24
set vdd_y     23.74
set nmos_base  4.2
set pmos_base 11.6
set cap_y     21.3

# The strip nmos hang from a fixed top edge and the pmos stand on a fixed
# bottom edge, so that their gate contacts face channel E
set strip_vdd_y -11.42
set strip_ntop   -1.0
set strip_pbase -10.295

array set track_base  {A 0.95  B 7.0  C 14.6  D -0.77  E -5.54  F -10.95}
set track_pitch 0.46

# Buses en enb slf slfb slr slrb, spread to keep their coupling low
set bus_levels {4.8 6.2 7.6 9.0 10.4 11.6}

# ------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------

proc internal {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square m4 $x $y 0.165
    square via3 $x $y 0.16
}

proc track_y {chan index} {
    global track_base track_pitch
    return [expr {$track_base($chan) + $index * $track_pitch}]
}

proc bus_y {index} {
    global bus_levels
    return [lindex $bus_levels $index]
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [internal $x] [internal $y]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name center $layer
    port make
}

# ------------------------------------------------------------
# Devices
# ------------------------------------------------------------

# Every transistor is a generator cell without guard ring. An nmos has its
# gate contact on top and its sources and drains leave downwards to channel
# A; a pmos is the other way up. Pins are collected and wired to their
# tracks once all tracks are known.

set pins {}
set serial 0
array set made {}

proc transistor {model w l nf x row strips gate} {
    global nmos_base pmos_base vss_y vdd_y strip_vdd_y strip_ntop strip_pbase
    global pins serial made strip_top strip_nbottom strip_ptop
    if {$row in {n ln}} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set key "$model $w $l $nf [string index $row end]"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 {*}$contacts]
        load core_slice
    }
    # The generator's cells sit off centre when they have one gate contact;
    # these offsets of the diffusion and the contact were read from its
    # cells. The strip places the same cells upside down.
    set orient 0
    switch $row {
        n {
            set y [expr {$nmos_base + $w / 2.0 + 0.155}]
            set bottom $nmos_base
            set pad [expr {$nmos_base + $w + 0.275}]
        }
        p {
            set y [expr {$pmos_base + $w / 2.0 - 0.18}]
            set bottom $pmos_base
            set pad [expr {$pmos_base - 0.32}]
        }
        ln {
            set orient v
            set bottom [expr {$strip_ntop - $w}]
            set y [expr {$strip_ntop - $w / 2.0 - 0.155}]
            set pad [expr {$bottom - 0.275}]
        }
        lp {
            set orient v
            set bottom $strip_pbase
            set y [expr {$strip_pbase + $w / 2.0 + 0.18}]
            set pad [expr {$strip_pbase + $w + 0.32}]
        }
    }
    place $made($key) m[incr serial] $x $y $orient
    set top [expr {$bottom + $w}]
    set pitch [expr {$l + 0.29}]

    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set key [format %.3f $sx]
        set net [lindex $strips $k]
        switch $row {
            n  {set rail $vss_y;       set end $bottom; set chan A; set pin $top}
            p  {set rail $vdd_y;       set end $top;    set chan C; set pin $bottom}
            ln {set rail $vss_y;       set end $top;    set chan D; set pin $bottom}
            lp {set rail $strip_vdd_y; set end $bottom; set chan F; set pin $top}
        }
        if {$net in {vss vdd}} {
            rect m1 [expr {$sx - 0.13}] [expr {min($rail, $end)}] [expr {$sx + 0.13}] [expr {max($rail, $end)}]
            continue
        }
        lappend pins [list $chan $net $sx $pin]
        switch $row {
            n  {set strip_top($key) $top}
            ln {set strip_nbottom($key) $bottom}
            lp {set strip_ptop($key) $top}
        }
    }

    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch - $half}]
    set last  [expr {$x + ($nf - 1) / 2.0 * $pitch + $half}]
    if {$nf > 1} { rect m1 $first [expr {$pad - 0.115}] $last [expr {$pad + 0.115}] }
    if {$gate eq "vss"} {
        rect m1 [expr {$x - $l / 2.0 - 0.26}] [expr {$top - 0.2}] \
                [expr {$x + $l / 2.0 + 0.26}] [expr {$pad + 0.115}]
    } else {
        lappend pins [list [expr {$row in {n p} ? "B" : "E"}] $gate $x $pad]
    }
}

# Dummies: all terminals on vss, so that LVS drops them
proc dummy {l x} {
    transistor nfet_01v8 2 $l 1 $x n {vss vss} vss
}

# Differential pairs of devices about the vertical axis
array set partner {
    vinp vinn  platep platen  tapfp tapfn  taprp taprn  outp outn  gp gn
    dip din  sp sn  dp dn
}
foreach {a b} [array get partner] { set partner($b) $a }

proc swapped {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}

proc mirrored {model w l nf x row strips gate} {
    transistor $model $w $l $nf $x $row $strips $gate
    set other {}
    foreach net [lreverse $strips] { lappend other [swapped $net] }
    transistor $model $w $l $nf [expr {-$x}] $row $other [swapped $gate]
}

# ------------------------------------------------------------
# Routing helpers
# ------------------------------------------------------------

set segments {}

proc segment {chan index net x1 x2} {
    global segments
    lappend segments [list $chan $index $net $x1 $x2]
    set y [track_y $chan $index]
    rect m2 [expr {$x1 - 0.185}] [expr {$y - 0.13}] [expr {$x2 + 0.185}] [expr {$y + 0.13}]
}

proc segment_pair {chan index net x1 x2} {
    segment $chan $index $net $x1 $x2
    segment $chan $index [swapped $net] [expr {-$x2}] [expr {-$x1}]
}

# A link is a metal3 column through the listed tracks and buses
proc link {x stops} {
    set ys {}
    foreach {chan index} $stops {
        if {$chan eq "at"} {
            set y $index
        } elseif {$chan eq "bus"} {
            set y [bus_y $index]
            via3 $x $y
        } else {
            set y [track_y $chan $index]
            via2 $x $y
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set bottom [expr {[lindex $ys 0] - 0.165}]
    set top [expr {max([lindex $ys end] + 0.165, $bottom + 0.75)}]
    rect m3 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] $top
}

proc link_pair {x stops} {
    link $x $stops
    link [expr {-$x}] $stops
}

# A strap joins the drains of a logic column straight across channel B:
# metal3 from the top of the nmos strip to the foot of the pmos strip
proc strap {net x stops} {
    global strip_top pmos_base strapped
    set key [format %.3f $x]
    set strapped($net,$key) 1
    set low [expr {$strip_top($key) - 0.2}]
    set high [expr {$pmos_base + 0.2}]
    foreach y [list $low $high] { via1 $x $y; via2 $x $y }
    link $x [concat $stops [list at $low at $high]]
}

# The strip's straps run from the nmos strip's foot to the pmos strip's
# head across channel E
proc strip_strap {net x stops} {
    global strip_nbottom strip_ptop strapped
    set key [format %.3f $x]
    set strapped($net,$key) 1
    set high [expr {$strip_nbottom($key) + 0.2}]
    set low [expr {$strip_ptop($key) - 0.2}]
    foreach y [list $low $high] { via1 $x $y; via2 $x $y }
    link $x [concat $stops [list at $low at $high]]
}

proc bus {index x1 x2} {
    set y [bus_y $index]
    rect m4 [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
}

# Each pin drops a metal1 stub to the segment of its net that covers it
proc wire_pins {} {
    global pins segments strapped
    foreach pin $pins {
        lassign $pin chan net x y
        set found 0
        foreach s $segments {
            lassign $s schan index snet x1 x2
            if {$schan eq $chan && $snet eq $net && $x >= $x1 - 0.01 && $x <= $x2 + 0.01} {
                set ty [track_y $chan $index]
                # Stubs run the whole strip, so that they and a strap's
                # via at the strip's far end leave no notch
                rect m1 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
                via1 $x $ty
                set found 1
                break
            }
        }
        if {!$found && ![info exists strapped($net,[format %.3f $x])]} {
            error "no track for $net at $x in channel $chan"
        }
    }
}

# ------------------------------------------------------------
# Input pair and latch pair, common centroid
# ------------------------------------------------------------

# D A B B A d a b b a d A B B A D, A and B the preamplifier halves,
# a and b the latch inputs, d and D dummies
foreach side {-1 1} {
    set flip [expr {$side > 0}]
    foreach {model l x strips gate} {
        nfet_01v8 0.25 0.55 {din satail}  outn
        nfet_01v8 0.25 1.65 {dip satail}  outp
        nfet_01v8 0.15 3.8  {outp tail}   gp
        nfet_01v8 0.15 4.8  {outn tail}   gn
        nfet_01v8 0.15 5.8  {tail outn}   gn
        nfet_01v8 0.15 6.8  {tail outp}   gp
    } {
        if {$flip} { set strips [lreverse $strips] }
        transistor $model 2 $l 1 [expr {$side * $x}] n $strips $gate
    }
    dummy 0.25 [expr {$side * 2.75}]
    dummy 0.15 [expr {$side * 7.8}]
}

# ------------------------------------------------------------
# Analog devices, mirrored
# ------------------------------------------------------------

# Latch core and latch tail; the dual-rail inverters are in the strip
mirrored nfet_01v8      2    0.15 1 -8.8  n {sp dip}                          sn
mirrored nfet_01v8      1.5  0.15 1 -10.8 n {satail vss}                      lclk
mirrored pfet_01v8      2    0.15 1 -7.4  p {sp vdd}                          sn
mirrored pfet_01v8      1    0.15 1 -8.4  p {sp vdd}                          lclk
mirrored pfet_01v8      1    0.15 1 -10.8 p {dip vdd}                         lclk
mirrored nfet_01v8      1.5  0.15 1 -11.8 n {satail vss}                      lclk

# Preamplifier tail, auto-zero switches
# The tail halves sit at the ends, beyond the ladder and input switches,
# so that those switches are next to the plates on both sides
transistor nfet_01v8    2    1    6 -23.45 n {vss tail vss tail vss tail vss} vbn
transistor nfet_01v8    2    1    6  23.45 n {vss tail vss tail vss tail vss} vbn
mirrored pfet_01v8      2.7  0.15 1 -3.4  p {gp outp}                         azb
mirrored pfet_01v8      2.7  0.15 1 -4.4  p {outp gp}                         azb
mirrored pfet_01v8      2.7  0.15 1 -5.4  p {gp outp}                         azb
mirrored pfet_01v8      2.7  0.15 1 -6.4  p {outp gp}                         azb

# Ladder select and input switches
mirrored nfet_01v8_lvt  1.5  0.15 1 -12.8 n {platep tapfp}                    slf
mirrored nfet_01v8_lvt  1.5  0.15 1 -13.8 n {tapfp platep}                    slf
mirrored nfet_01v8_lvt  1.5  0.15 1 -14.8 n {platep taprp}                    slr
mirrored nfet_01v8_lvt  1.5  0.15 1 -15.8 n {taprp platep}                    slr
mirrored pfet_01v8_lvt  2    0.35 2 -13.3 p {tapfp platep tapfp}              slfb
mirrored pfet_01v8_lvt  2    0.35 2 -15.3 p {taprp platep taprp}              slrb
mirrored nfet_01v8_lvt  2    0.15 1 -16.8 n {platep vinp}                     en
mirrored nfet_01v8_lvt  2    0.15 1 -17.8 n {platep vinp}                     en
mirrored nfet_01v8_lvt  2    0.15 1 -18.8 n {platep vinp}                     en
mirrored pfet_01v8_lvt  2    0.35 4 -17.8 p {vinp platep vinp platep vinp}    enb

# ------------------------------------------------------------
# Logic strip
# ------------------------------------------------------------

# One column per gate input: the nmos above, the pmos below, one gate net.
# Ladder select at the left, then the dual-rail inverters, set-reset latch,
# output inverter and done detector under the latch core, where sp and sn
# come down, then the track gating, auto-zero and input gate drive. The
# pmos stand up to 4 um tall and wider devices are split over two columns.
# The second pmos of tmob stands beyond the auto-zero drive, in a column
# that had held a delay pair of the input gate drive.
set column -25.5
set column_pitch 1.5
foreach {gate nmos pmos} {
    phfb    {slf vss 1}         {slf lfx 2}
    phfb    {}                  {lfx slf 2}
    track   {vss slf 2}         {lfx vdd 2}
    track   {}                  {vdd lfx 2}
    slf     {slfb vss 1.5}      {slfb vdd 1.5}
    slf     {}                  {vdd slfb 1.5}
    phrb    {slr vss 1}         {slr lrx 2}
    phrb    {}                  {lrx slr 2}
    track   {vss slr 2}         {lrx vdd 2}
    track   {}                  {vdd lrx 2}
    slr     {slrb vss 1.5}      {slrb vdd 1.5}
    slr     {}                  {vdd slrb 1.5}
    sp      {vss dp 1.5}        {vdd dp 3}
    dp      {vss dpb 0.42}      {vdd dpb 0.84}
    dpb     {s sx 0.84}         {s vdd 0.84}
    r       {sx vss 0.84}       {vdd s 0.84}
    r       {q vss 1}           {q vdd 2}
    s       {vss rx 0.84}       {r vdd 0.84}
    dnb     {rx r 0.84}         {vdd r 0.84}
    dn      {dnb vss 0.42}      {dnb vdd 0.84}
    dp      {doneb vss 1.5}     {dx vdd 2.5}
    dn      {vss doneb 1.5}     {dx doneb 2.5}
    doneb   {done vss 0.42}     {done vdd 0.84}
    sn      {vss dn 1.5}        {vdd dn 3}
    doneb   {track tkx 2}       {track vdd 4}
    doneb   {}                  {vdd track 4}
    tmob    {tkx vss 2}         {track vdd 4}
    az      {azb azx 2}         {azb vdd 3}
    track   {azx vss 2}         {vdd azb 3}
    tmob    {}                  {vdd track 4}
    tmo     {tmob vss 1.5}      {tmob vdd 3}
    smp     {enb enx 2}         {enb vdd 2}
    smp     {enx enb 2}         {}
    track   {enx vss 2}         {vdd enb 2}
    track   {vss enx 2}         {}
    enb     {en vss 2}          {en vdd 4}
    enb     {}                  {vdd en 4}
} {
    if {[llength $nmos]} {
        transistor nfet_01v8 [lindex $nmos 2] 0.15 1 $column ln [lrange $nmos 0 1] $gate
    }
    if {[llength $pmos]} {
        transistor pfet_01v8 [lindex $pmos 2] 0.15 1 $column lp [lrange $pmos 0 1] $gate
    }
    set column [expr {$column + $column_pitch}]
}

# ------------------------------------------------------------
# Passives
# ------------------------------------------------------------

# Loads: dummy, outp, outn, dummy, their heads at 9.74 and 23.4 um, the
# top ones on the vdd rail. The dummies are strapped over their whole
# length and so are shorted.
set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 9.5 nx 4 guard 0]
load core_slice
place $loads loads 0 16.57
foreach x {-0.585 0.585} {
    rect m1 [expr {$x - 0.295}] 23.3 [expr {$x + 0.295}] 23.6
}
foreach x {-1.755 1.755} {
    rect m1 [expr {$x - 0.295}] 9.77 [expr {$x + 0.295}] $vdd_y
}

# Input capacitors with dummies, contact strips outwards
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.8 l 4.8]
load core_slice
# The centre gap keeps each capm 1.34 um from the other plate (capm.11)
place $cap cdl -11.39 $cap_y
place $cap cp   -3.93 $cap_y h
place $cap cn    3.93 $cap_y
place $cap cdr  11.39 $cap_y h

# Dummy plates shorted and tied to vdd
foreach side {-1 1} {
    set inner [expr {$side * 8.29}]
    set plate [expr {$side * 10.09}]
    rect m4 [expr {min($inner, $plate)}] 21.0 [expr {max($inner, $plate)}] 21.6
    set x [expr {$side * 13.5}]
    set spur [expr {$side * 12.9}]
    rect m3 [expr {$x - 0.165}] 18.035 [expr {$x + 0.165}] 18.8
    via2 $x 18.2
    rect m2 [expr {min($x, $spur)}] 18.07 [expr {max($x, $spur)}] 18.33
    via1 $spur 18.2
    rect m1 [expr {$spur - 0.13}] 18.2 [expr {$spur + 0.13}] $vdd_y
}

# Top plates down to metal3 1.34 um below the capm (capm.11), bottom plates
# to C5
foreach side {-1 1} {
    set x [expr {$side * 2.35}]
    rect m4 [expr {$x - 0.165}] 17.135 [expr {$x + 0.165}] 19.3
    via3 $x 17.3
    rect m3 [expr {$x - 0.165}] [track_y C 1] [expr {$x + 0.165}] 17.3
    set x [expr {$side * 6.5}]
    rect m3 [expr {$x - 0.165}] [expr {[track_y C 5] - 0.165}] [expr {$x + 0.165}] 18.8
    via2 $x [track_y C 5]
}

# Load resistors to the output links, above the top track of channel B
foreach x {-0.585 0.585} { via1 $x 11.7; via2 $x 11.7 }

# ------------------------------------------------------------
# Supplies and taps
# ------------------------------------------------------------

rect m1 $left [expr {$vss_y - 0.24}] $right [expr {$vss_y + 0.24}]
rect m1 $left [expr {$vdd_y - 0.24}] $right [expr {$vdd_y + 0.24}]

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

tap psd psc [expr {$left + 0.3}] [expr {$right - 0.3}] $vss_y

# The load resistors sit in a gap of the n-well
foreach {x1 x2} [list $left -2.6 2.6 $right] {
    rect nwell $x1 10.95 $x2 $height
}
tap nsd nsc [expr {$left + 0.4}] -2.9 $vdd_y
tap nsd nsc 2.9 [expr {$right - 0.4}] $vdd_y

# Strip rail, its well and its ties up to the vdd rail at both ends
rect m1 $left [expr {$strip_vdd_y - 0.15}] $right [expr {$strip_vdd_y + 0.15}]
rect nwell $left $bottom $right -5.7
tap nsd nsc [expr {$left + 0.4}] [expr {$right - 0.4}] $strip_vdd_y
foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
    foreach y [list $strip_vdd_y $vdd_y] { via1 $x $y; via2 $x $y }
    link $x [list at $strip_vdd_y at $vdd_y]
}

# ------------------------------------------------------------
# Channel A tracks
# ------------------------------------------------------------

# Each differential net has its partner's neighbours, mirrored: dip outp
# tail outn din from the bottom, and the latch nodes well away from them
segment      A 0 dip      -8.58   1.92
segment      A 1 outp     -6.58   6.58
segment      A 2 tail    -26.03  26.03
segment      A 3 outn     -6.58   6.58
segment      A 4 din      -1.92   8.58
segment      A 6 satail  -12.02  12.02

# Shield between din and the latch tail, tied down to the vss track B0, so
# that din sees vss above as dip sees the device row below. Unshielded, din
# coupled 2.1 fF to the tail against 0.9 fF for dip, and the latch decided
# +15 mV low at ss and 125 C.
segment      A 5 vss     -12.02  12.02
link_pair    4.6 {A 5 B 0}
segment_pair A 7 sp       -9.02  -8.3
segment_pair A 0 platep  -19.02 -12.3
segment_pair A 1 vinp    -19.6  -16.58
segment_pair A 4 tapfp   -14.02 -12.58
segment_pair A 3 taprp   -16.02 -14.58

# ------------------------------------------------------------
# Channel B tracks
# ------------------------------------------------------------

# Nested about the gates: outp gp gn outn, shields on B0, B1 and B4, and
# the latch nodes sn and sp above them on B5 and B6. On B0, over the row of
# gate contacts, sp had coupled 0.1 fF more to gp than to gn.
segment      B 6 sp       -8.3    8.8
segment      B 1 outp     -1.65   1.65
segment      B 2 gp       -6.8    6.8
segment      B 3 gn       -6.8    6.8
segment      B 4 outn     -1.65   1.65
segment      B 5 sn       -8.8    8.3
segment      B 7 azb      -6.4   11.0
segment      B 8 lclk    -11.8   11.8
segment      B 9 vbn     -23.45  23.45
segment_pair B 0 en      -18.8  -16.72
segment_pair B 1 slf     -13.8  -12.8
segment_pair B 2 slr     -15.8  -14.8
segment      B 3 enb     -17.9  -17.8
segment      B 3 enb      17.8   20.78
segment_pair B 4 slfb    -14.4  -13.3
segment_pair B 5 slrb    -16.5  -15.3

# Shields beside the outputs and over the gate contacts, tied to the gates
# of the inner dummies: the latch resets after the sampling instant, while
# the gates float, so gp and gn must not see sp and sn
segment      B 0 vss      -9.0    9.0
segment_pair B 1 vss      -9.0   -2.2
segment_pair B 4 vss      -9.0   -2.2
foreach x {-2.75 2.75} {
    rect m1 [expr {$x - 0.13}] [expr {$nmos_base + 2.275}] [expr {$x + 0.13}] [track_y B 4]
    via1 $x [track_y B 0]
    via1 $x [track_y B 1]
    via1 $x [track_y B 4]
}

# ------------------------------------------------------------
# Channel C tracks
# ------------------------------------------------------------

segment_pair C 0 outp     -6.62  -0.585
segment_pair C 0 vinp    -19.6  -16.52
segment_pair C 1 gp       -6.18  -2.35
segment_pair C 1 tapfp   -13.94 -12.66
segment_pair C 2 sp       -8.62  -7.62
segment_pair C 2 taprp   -15.94 -14.66
segment_pair C 3 dip     -11.02  -7.3
segment_pair C 5 platep  -18.44  -6.5

# ------------------------------------------------------------
# Strip channels
# ------------------------------------------------------------

foreach {chan index net x1 x2} {
    D 0 slf     -25.72 -22.28
    D 0 slr     -16.72 -13.28
    D 0 sx       -4.28  -3.22
    D 0 rx        0.22   1.28
    D 0 doneb     4.28   6.22
    D 0 tkx      10.72  13.28
    D 0 azx      15.22  16.28
    D 0 enb      20.78  22.72
    D 1 enx      21.22  25.72

    E 0 phfb    -25.5  -24.0
    E 0 track   -22.5  -12.0
    D 1 track   -12.4   10.28
    E 0 track    10.28  25.5
    E 1 slf     -25.72 -18.0
    E 1 slr     -16.72  -9.0
    E 1 dp       -7.28   4.5
    E 1 sn        8.3    9.0
    E 1 az       15.0   15.0
    E 1 smp      21.0   22.5
    E 2 slfb    -20.5  -19.72
    E 2 phrb    -16.5  -15.0
    E 2 s        -4.72   0.0
    E 2 dn        3.0    9.22
    E 2 enb      20.78  28.5
    E 3 dpb      -5.78  -4.5
    E 3 r        -3.0    1.72
    E 3 azb      11.0   14.78
    E 4 sp       -8.3   -7.5
    E 4 dnb       1.5    2.78
    E 4 doneb     6.22  12.0
    E 4 tmob     13.5   19.28
    E 3 tmo      19.5   19.5

    F 0 slf     -25.72 -23.78
    F 0 slfb    -19.72 -17.78
    F 0 slr     -16.72 -14.78
    F 0 slrb    -10.72  -8.78
    F 0 dx        4.28   5.78
    F 0 azb      14.78  16.72
    F 0 enb      20.78  24.22
    F 0 en       26.78  28.72
    F 1 lfx     -25.28 -20.78
    F 1 lrx     -16.28 -11.78
    F 1 s        -4.72  -2.78
    F 1 r        -0.22   1.72
    F 1 track    10.28  18.22
} { segment $chan $index $net $x1 $x2 }

# ------------------------------------------------------------
# Links and buses
# ------------------------------------------------------------

# Slice outputs and latch nodes, mirrored; each link of a pair is drawn
# as long as its partner
link    -0.585 {A 1 B 1 C 0}
link     0.585 [list A 3 B 4 C 0 at [track_y A 1]]
link    -2.35  {B 2 C 1}
link     2.35  [list B 3 C 1 at [track_y B 2]]
link    -7.3   {A 0 C 3}
link     7.3   [list A 4 C 3 at [track_y A 0]]
link    -8.3   [list A 7 B 6 C 2 E 4 at [track_y E 1]]
link     8.3   {A 7 B 5 C 2 E 1}

# Input side: plates, taps, inputs and the drops from the buses
link_pair -12.3  {A 0 C 5}
link_pair -13.0  {A 4 C 1}
link_pair -15.1  {A 3 C 2}
link_pair -19.6  {A 1 C 0}
link_pair -13.7  {B 1 bus 2}
link_pair -14.4  {B 4 bus 3}
link_pair -15.8  {B 2 bus 4}
link_pair -16.5  {B 5 bus 5}
link_pair -16.72 {B 0 bus 0}
link      -17.9  {B 3 bus 1}

# Strip: drain straps, some running on up to the buses or the switches
foreach {net x stops} {
    slf     -25.72 {E 1 bus 2}
    slfb    -19.72 {E 2}
    slr     -16.72 {E 1}
    slrb    -10.72 {bus 5}
    dp       -7.28 {E 1}
    dpb      -5.78 {E 3}
    s        -4.72 {E 2}
    q        -1.72 {}
    r         1.72 {E 3}
    dnb       2.78 {E 4}
    doneb     6.22 {E 4}
    done      7.28 {}
    dn        9.22 {E 2}
    track    10.28 {E 0 D 1}
    tmob     19.28 {E 4}
    azb      14.78 {E 3}
    enb      20.78 {E 2 bus 1 B 3}
    en       26.78 {bus 0}
} { strip_strap $net $x $stops }

# Risers where the strap itself would meet a link of the latch
link -20.5  {E 2 bus 3}
link -11.5  {E 1 bus 4}
link  11.0  {E 3 B 7}

# track passes under the latch on D1, away from dp and the set-reset nets
link -12.4  {E 0 D 1}

foreach {index x1 x2} {
    0 -16.72 26.78
    1 -17.9  20.78
    2 -25.72 13.7
    3 -20.5  14.4
    4 -15.8  15.8
    5 -16.5  16.5
} { bus $index $x1 $x2 }

wire_pins

# ------------------------------------------------------------
# Ports
# ------------------------------------------------------------

# phf and phr have no load in the slice and are labelled pieces only
foreach {name layer x1 y1 x2 y2} [list \
    vinp  m2 -19.785 [expr {[track_y A 1] - 0.13}] -19.4 [expr {[track_y A 1] + 0.13}] \
    vinn  m2  19.4   [expr {[track_y A 1] - 0.13}] 19.785 [expr {[track_y A 1] + 0.13}] \
    tapfp m2 -14.2   [expr {[track_y A 4] - 0.13}] -13.8 [expr {[track_y A 4] + 0.13}] \
    tapfn m2  13.8   [expr {[track_y A 4] - 0.13}] 14.2  [expr {[track_y A 4] + 0.13}] \
    taprp m2 -16.2   [expr {[track_y A 3] - 0.13}] -15.8 [expr {[track_y A 3] + 0.13}] \
    taprn m2  15.8   [expr {[track_y A 3] - 0.13}] 16.2  [expr {[track_y A 3] + 0.13}] \
    phf   m2 -27.3   [expr {[track_y B 5] - 0.13}] -26.7 [expr {[track_y B 5] + 0.13}] \
    phfb  m2 -25.05  [expr {[track_y E 0] - 0.13}] -24.45 [expr {[track_y E 0] + 0.13}] \
    phr   m2 -26.3   [expr {[track_y B 5] - 0.13}] -25.7 [expr {[track_y B 5] + 0.13}] \
    phrb  m2 -16.05  [expr {[track_y E 2] - 0.13}] -15.45 [expr {[track_y E 2] + 0.13}] \
    az    m2  14.85  [expr {[track_y E 1] - 0.13}] 15.15 [expr {[track_y E 1] + 0.13}] \
    smp   m2  21.45  [expr {[track_y E 1] - 0.13}] 22.05 [expr {[track_y E 1] + 0.13}] \
    lclk  m2  10.9   [expr {[track_y B 8] - 0.13}] 11.8  [expr {[track_y B 8] + 0.13}] \
    tmo   m2  19.35  [expr {[track_y E 3] - 0.13}] 19.65 [expr {[track_y E 3] + 0.13}] \
    vbn   m2 -24.4   [expr {[track_y B 9] - 0.13}] -23.45 [expr {[track_y B 9] + 0.13}] \
    q     m3 -1.885  -4.5 -1.555 -3.9 \
    done  m3  7.115  -4.5 7.445  -3.9 \
    vdd   m1  $left  23.5 [expr {$left + 1.0}] 23.98 \
    vss   m1  $left  0    [expr {$left + 1.0}] 0.48 \
] { port_label $name $layer $x1 $y1 $x2 $y2 }

# ------------------------------------------------------------
# Output
# ------------------------------------------------------------

select top cell
writeall force core_slice
gds write core_slice.gds
quit -noprompt
