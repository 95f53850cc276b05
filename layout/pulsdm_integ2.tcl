# pulsdm_integ2: integrator 2 drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_integ2.tcl
# writes build/layout/pulsdm_integ2.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Mirror twins: the block is drawn about one vertical axis XC. Every device of the P half has its twin of the
# N half mirrored about XC (strips reversed, nets exchanged: FP/FN, OUTP/OUTN, SP/SN, ...), and every
# metal2 track of a P net spans the mirror image of its twin's, so that each net and its twin are drawn the
# same length on the same layers; a track of a net with no twin (supplies, biases, CMC, phases) is its own
# mirror image, so that twins cross the same tracks. Matched pairs are cross-coupled over two rows: the
# NMOS sinks (FP FN in NB, FN FP in NB2) and the PMOS sources (XP TAIL TAIL XN in P1, XN TAIL | TAIL XP
# in P2); the input pair is interdigitated A A B B B B A A.
#
# Floor plan (bottom up):
#   capacitor array: 6 x 6 units of cap_mim_m3_1 6.9 x 6.9 um (0.1 pF, the schematic's unit) in a ring of
#                    28 dummies (both plates on VSS); P units in columns 0 2 4, N units in 1 3 5 (interleaved)
#   OTA2 and switches: six device rows, each with a metal2 routing channel below it (C6 .. C1) and C0 on top,
#                    NMOS in a p-tap ring (NB2 and NB sinks, cascodes and bias devices, NS switches),
#                    PMOS in an n-well with an n-tap ring (P3 switches, P2 input pair, P1 sources and cascodes)
#   side MIMs:       CRP CCP CIBD CCN CRN in a row above the n-well, CIBD on the axis
#   spines:          metal3 verticals joining a net's channels: P nets left of the rings, N nets mirrored right
# Routing layers: metal1 stubs from source/drain strips down to the channel below; metal3 stubs from gates
# up to the channel above; metal2 channel tracks; metal3 spines. In the array: metal2 row tracks for bottom
# plates, metal3 column tracks for top plates and collectors, which rise on metal4 over the NMOS rows into
# channel C4. A stub whose twin lands on a farther track is drawn on to that track, so that twins' stubs are
# equal too.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pulsdm_integ2
box values -10um -10um 400um 400um
erase
erase labels

# ---------------------------------------------------------------- kit devices (layout/devices.tcl)
source [file join [file dirname [info script]] devices.tcl]

# twin nets: the P half's net and the N half's (VREFP/VREFN exchange in the DAC switches of the two halves)
array set TWIN {}
foreach {a b} {FP FN XP XN OUTP OUTN SP SN LP LN RP RN DP DN INP INN CAP CAN CBP CBN RAP RAN RBP RBN
               RXP RXN RYP RYN VREFP VREFN} { set TWIN($a) $b; set TWIN($b) $a }

# ================================================================ capacitor array
# Unit map (P columns 0 2 4 from the left; the N columns 5 3 1 hold the mirror image, the same kinds):
#   row 5:  I D I     I = Ci2 unit (top S., bottom OUT.)    D = Cd2 unit (top R., bottom D.)
#   row 4:  S I S     S = Cs2 unit (top R., bottom L.)      C = CMFB Cs unit (top CB., bottom CA.)
#   row 3:  I S I     Per half: I 10, S 5, D 2, C 1. The I units and the S units are placed symmetric about
#   row 2:  I C I     the half's centre row and column (S off by one unit), so a2 = Cs2/Ci2 sees little
#   row 1:  S I S     gradient; each P unit has its N twin in the mirrored column, so P and N alternate by
#   row 0:  I D I     column across the whole array.
set S 6.9
set KIND {I D I  S I S  I S I  I C I  S I S  I D I}
proc ukind {c r} {
    global KIND
    if {$c % 2 == 1} { set c [expr {5 - $c}] }
    return [lindex $KIND [expr {(5 - $r)*3 + $c/2}]]
}
proc half {c} { return [expr {$c % 2 == 0 ? "P" : "N"}] }
proc nets {c r} {
    # top, bottom net of unit (c, r)
    set h [half $c]
    switch [ukind $c $r] {
        I { return [list S$h OUT$h] }
        S { return [list R$h L$h] }
        D { return [list R$h D$h] }
        C { return [list CB$h CA$h] }
    }
}
# column channels: metal3 tracks (0.4 wide, 0.8 pitch), left to right; key = the column on their left
set CCH(-1) {CAP DP LP OUTP RP SP}
set CCH(1)  {RN SN SP RP CBP}
set CCH(3)  {CBN RN SN SP RP}
set CCH(5)  {SN RN OUTN LN DN CAN}
# row channels: metal2 tracks (0.4 wide, 0.8 pitch), bottom to top, twins nested; key = the row below them
set RCH(-1) {OUTP DP DN OUTN}
set RCH(1)  {CAP OUTP LP LN OUTN CAN}
set RCH(3)  {OUTP LP LN OUTN}
set RCH(5)  {OUTP DP DN OUTN}
# bottom-plate tabs: row 0 down, 1 up, 2 down, 3 up, 4 down, 5 up; top-plate tabs: P left, N right
array set RTAB {0 -1 1 1 2 -1 3 1 4 -1 5 1}
# gaps between capm edges: a capm keeps 1.34 um from any unrelated metal3 (capm.11), so a channel of n tracks
# (0.4 wide, 0.8 pitch) is 2.3 + 0.8 n wide, its first track 1.55 from the capm; with no track, 1.55
set AX0 2.0
set AY0 2.0
set cx(-1) $AX0
for {set c -1} {$c < 6} {incr c} {
    set g [expr {[info exists CCH($c)] ? 2.3 + 0.8*[llength $CCH($c)] : 1.55}]
    set cx([expr {$c+1}]) [expr {$cx($c) + $S + $g}]
}
set ry(-1) $AY0
for {set r -1} {$r < 6} {incr r} {
    set g [expr {[info exists RCH($r)] ? 2.3 + 0.8*[llength $RCH($r)] : 1.55}]
    set ry([expr {$r+1}]) [expr {$ry($r) + $S + $g}]
}
set XC [expr {($cx(2) + $S + $cx(3))/2.0}]
proc ctx {c net} {
    global CCH cx S
    set i [lsearch -exact $CCH($c) $net]
    if {$i < 0} { error "no column track $net right of column $c" }
    return [expr {$cx($c) + $S + 1.55 + 0.8*$i}]
}
proc rty {r net} {
    global RCH ry S
    set i [lsearch -exact $RCH($r) $net]
    if {$i < 0} { error "no row track $net above row $r" }
    return [expr {$ry($r) + $S + 1.55 + 0.8*$i}]
}
set RING_D 1.3
set AX2 [expr {$cx(6) + $S}]
set AY2 [expr {$ry(6) + $S}]

# units, their tabs, and what each track must reach
for {set c -1} {$c <= 6} {incr c} {
    for {set r -1} {$r <= 6} {incr r} {
        set x $cx($c); set y $ry($r)
        mim $x $y $S
        set xc [expr {$x + $S/2.0}]
        set yc [expr {$y + $S/2.0}]
        if {$c >= 0 && $c <= 5 && $r >= 0 && $r <= 5} {
            lassign [nets $c $r] top bot
            set s [expr {[half $c] eq "P" ? 1 : -1}]
            # bottom plate: metal3 tab to its row track (offset from the centre so that the tabs of the two
            # rows that share a channel pass each other), via2 down onto the metal2 track
            # (on to its twin's track when that lies farther, so that twins' tabs are equal)
            if {$RTAB($r) > 0} {
                set t [rty $r $bot]; set xt [expr {$xc - 1.5*$s}]
                R m3 [expr {$xt-0.3}] [expr {$y+$S}] [expr {$xt+0.3}] [expr {max($t, [rty $r [tw $bot]])+0.2}]
            } else {
                set t [rty [expr {$r-1}] $bot]; set xt [expr {$xc + 1.5*$s}]
                R m3 [expr {$xt-0.3}] [expr {min($t, [rty [expr {$r-1}] [tw $bot]])-0.2}] [expr {$xt+0.3}] $y
            }
            V2 $xt $t
            lappend RUSE($bot,$t) $xt
            # top plate: metal4 tab to its column track, via3 down onto the metal3 track
            if {$s > 0} { set xk [ctx [expr {$c-1}] $top] } else { set xk [ctx $c $top] }
            R m4 [expr {min($xc,$xk)-0.2}] [expr {$yc-0.5}] [expr {max($xc,$xk)+0.2}] [expr {$yc+0.5}]
            V3 $xk $yc
            lappend CUSE($top,[format %.3f $xk]) $yc
        } else {
            # dummy: bottom plate widened outward over the VSS ring (via2), top plate joined to it (via3)
            if {$r == -1} { set side s } elseif {$r == 6} { set side n } elseif {$c == -1} { set side w } else { set side e }
            mimdummy $x $y $S $side $RING_D
        }
    }
}
# VSS ring (metal2) under the dummies' outer edge
set rx1 [expr {$AX0-$RING_D}]; set ry1 [expr {$AY0-$RING_D}]
set rx2 [expr {$AX2+$RING_D}]; set ry2 [expr {$AY2+$RING_D}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry1+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry2-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx1+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx2-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]

# row tracks (metal2): a P net from its collector (column channel -1) to its last tab, an N net mirrored
foreach key [array names RUSE] {
    lassign [split $key ,] net t
    set xs $RUSE($key)
    if {[string index $net end] eq "P"} { lappend xs [ctx -1 $net] } else { lappend xs [ctx 5 $net] }
    set xs [lsort -real $xs]
    R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.2}]
    if {[string index $net end] eq "P"} { set xk [ctx -1 $net] } else { set xk [ctx 5 $net] }
    V2 $xk $t
    lappend CUSE($net,[format %.3f $xk]) $t
}

# ================================================================ device rows and channels
# Channels (CH(name) = {base net ...}, track centre base + 0.25 + 0.5 i). Twins are nested about one centre
# (... LP SP | SN LN ...), so that each net's neighbours are its twin's neighbours' twins. "_" is a spare track.
set CH(C6) {0 VSS FP FN VCN VCNX}
set CH(C5) {0 CMC VCN IB VBP VSS OUTP FP FN OUTN VCP}
set CH(C4) {0 CMC VCN IB _ VSS VOCM RYP RXP RBP RAP CBP CAP OUTP VREFP INP DP RP LP SP
              SN LN RN DN INN VREFN OUTN CAN CBN RAN RBN RXN RYN VCMI}
set CH(C3) {0 P1 P2 P1D P2D RST PD DACP DACN}
set CH(C2) {0 P1B P2B P1DB P2DB RSTB DACPB DACNB VDD VCN XP FP TAIL FN XN VCP}
set CH(C1) {0 VCP VDD TAIL XP OUTP SP SN OUTN XN VBP}
set CH(C0) {0 VBP VCP PDB _ VSS RBP RAP OUTP CMC OUTN RAN RBN IB}

set YR [expr {$ry2 + 0.25 + 1.0}]          ;# p-tap ring, lower side
lset CH(C6) 0 [expr {$YR + 0.9}]
set yNB2 [expr {[chtop C6] + 0.45}]
lset CH(C5) 0 [expr {$yNB2 + 1.5 + 1.6}]
set yNB [expr {[chtop C5] + 0.45}]
lset CH(C4) 0 [expr {$yNB + 1.6 + 1.6}]
set yNS [expr {[chtop C4] + 0.45}]
lset CH(C3) 0 [expr {$yNS + 1.0 + 1.6}]
set YRT [expr {[chtop C3] + 0.3}]            ;# p-tap ring, upper side (outer edge = YRT + 0.29)
set YNW [expr {$YRT + 0.29 + 0.6}]           ;# n-well lower edge
set YNR [expr {$YNW + 0.2}]                  ;# n-tap ring, lower side
set yP3 [expr {$YNR + 0.29 + 0.6}]
lset CH(C2) 0 [expr {$yP3 + 2.0 + 1.7}]
set yP2 [expr {[chtop C2] + 0.45}]
lset CH(C1) 0 [expr {$yP2 + 1.5 + 1.7}]
set yP1 [expr {[chtop C1] + 0.45}]
lset CH(C0) 0 [expr {$yP1 + 1.6 + 1.7}]
set YNRT [expr {[chtop C0] + 0.3}]           ;# n-tap ring, upper side

# Rows of mirror twins: iwid, imirror, dev, iput and row of layout/devices.tcl (an item is {kind W L P strips
# gates}, kind n nlvt p plvt, or {tg Wn Wp strips gates-n gates-p}: a transmission gate, its nlvt half in row
# NS and its plvt half in row P3 above it on the same strips); STUB records the stubs for the twins' equal lengths.
set STUB {}
set GAP 1.0
set XGAP 0.0

# ---- NB2: the sinks' second half (L 5: FN | FP, crossed with NB's FP | FN), the VCN diodes (2 x L 15)
row $yNB2 C6 C5 \
    [list {n 1.5 5 5.29 {FN VSS FP} {CMC CMC}}] \
    {} \
    [list {n 0.42 15 15.29 {VCN VCNX} {VCN}}] \
    [list {n 0.42 15 15.29 {VCNX VSS} {VCN}}]

# ---- NB: the sinks' first half (FP | FN), cascodes, the IB diode and the VBP and VCP sinks (L 10, L 15)
row $yNB C5 C4 \
    [list {n 1.5 5 5.29 {FP VSS FN} {CMC CMC}}] \
    [list {n 1.6 0.5 0.79 {OUTP FP} {VCN}}] \
    [list {n 1.5 5 5.29 {IB VSS} {IB}} {n 1.5 10 10.29 {VBP VSS} {IB}}] \
    [list {n 1.5 15 15.29 {VCP VSS} {IB}}]

# ---- NS and P3: transmission gates (lvt) and switches; the reset switch of the summing nodes in the centre
row $yNS C4 C3 \
    [list {tg 1 2 {LP LN} {P2D} {P2DB}} {n 0.42 0.15 0.84 {SP VCMI SN} {RST RST}} {tg 1 2 {DP DN} {P1D} {P1DB}}] \
    [list {tg 1 2 {INP LP} {P1D} {P1DB}} \
          {n 0.6 0.15 0.84 {VCMI RP SP} {P1 P2}} \
          {tg 1 2 {VREFP DP VREFN} {DACP DACN} {DACPB DACNB}} \
          {tg 0.42 0.42 {VOCM CAP OUTP} {P2 P1} {P2B P1B}} \
          {tg 0.42 0.42 {VOCM RAP RXP OUTP} {P2 P1 RST} {P2B P1B RSTB}} \
          {n 0.42 0.15 0.84 {IB CBP CMC} {P2 P1}} \
          {n 0.42 0.15 0.84 {IB RBP RYP CMC} {P2 P1 RST}} \
          {n 0.42 0.15 0.84 {OUTP VSS} {PD}}] \
    [list {n 0.42 0.15 0.84 {IB VSS VCN} {PD PD}}] \
    [list {tg 1 2 {OUTP OUTN} {RST} {RSTB}} {n 0.42 0.15 0.84 {CMC VSS} {PD}}]

# ---- P2: input pair, 8 fingers W 1 L 1, A A B B B B A A (common centroid); the sources' second half
# (XN TAIL | TAIL XP, crossed with P1's); bias devices at the ends
set GAP 2.5    ;# room for the input pair's dummy poly lines
row $yP2 C2 C1 \
    [list {plvt 1 1 1.29 {TAIL FP TAIL FN TAIL FN TAIL FP TAIL} {SP SP SN SN SN SN SP SP}}] \
    [list {p 1.5 2 2.29 {XN VDD TAIL} {VBP VBP}}] \
    [list {p 0.42 7 7.29 {VDD VCP} {VCP}}] \
    [list {p 1.5 4 4.29 {VDD VCN} {VBP}}]
set GAP 1.0
set xip [expr {$XC - (0.29 + 8*1.29)/2.0}]
dpoly [expr {$xip-1.1}] [expr {$xip-0.1}] $yP2 1
dpoly [expr {2*$XC-$xip+0.1}] [expr {2*$XC-$xip+1.1}] $yP2 1

# ---- P1: the sources' first half XP | TAIL TAIL | XN on gate VBP (L 2), cascodes, bias diode, pull-ups
row $yP1 C1 C0 \
    [list {p 1.5 2 2.29 {XP VDD TAIL VDD XN} {VBP VBP VBP VBP}}] \
    [list {p 1.6 0.5 0.79 {XP OUTP} {VCP}}] \
    [list {p 1.5 2 2.29 {VDD VBP} {VBP}}] \
    [list {p 0.42 0.15 0.84 {VBP VDD VCP} {PDB PDB}}]
set xcs [expr {$XC - (0.29 + 4*2.29)/2.0}]
dpoly [expr {$xcs-0.6}] [expr {$xcs-0.1}] $yP1 1.5
dpoly [expr {2*$XC-$xcs+0.1}] [expr {2*$XC-$xcs+0.6}] $yP1 1.5

# ---- wells and guard rings (symmetric about XC, wide enough for the widest row and the MIM row)
twinrings 30.5
# tap bars across the tall channels, so that no diffusion lies far from a tap
foreach {k c} {p C4 p C5 n C2} {
    tapbar $k [expr {$XRL+0.15}] [expr {$XRR-0.15}] [expr {[lindex $CH($c) 0] + 0.5*int(([llength $CH($c)]-1)/2)}]
}

# ================================================================ array tracks into channel C4
# column tracks and collectors (metal3) from their lowest tab up past the array's VSS ring, then metal4 over
# the NMOS rows to their net's track in C4 (via3 on via2); a riser and its twin end at the same height
set yv3 [expr {$ry2 + 0.75}]
foreach key [array names CUSE] {
    lassign [split $key ,] net x
    set ys $CUSE($key)
    set mk "[tw $net],[format %.3f [expr {2*$XC - $x}]]"
    if {[info exists CUSE($mk)]} { set ys [concat $ys $CUSE($mk)] }
    set ys [lsort -real $ys]
    R m3 [expr {$x-0.2}] [expr {[lindex $ys 0]-0.5}] [expr {$x+0.2}] [expr {$yv3+0.2}]
    V3 $x $yv3
    set t [ty C4 $net]
    set ttop [expr {max($t, [ty C4 [tw $net]]) + 0.2}]
    R m4 [expr {$x-0.2}] [expr {$yv3-0.2}] [expr {$x+0.2}] $ttop
    V3 $x $t
    V2 $x $t
    R m3 [expr {$x-0.245}] [expr {$t-0.245}] [expr {$x+0.245}] [expr {$t+0.245}]
    use C4 $net $x
}
# the array's VSS ring joins VSS, the lowest track of C6, on metal2 on the axis
R m2 [expr {$XC-0.25}] $ry2 [expr {$XC+0.25}] [ty C6 VSS]
use C6 VSS $XC

# ================================================================ MIMs above the n-well, landing in C0
# CRP (RBP over RAP), CCP (CMC over OUTP), CIBD (IB over VSS) on the axis, CCN, CRN mirrored. Each bottom plate
# drops a metal3 tab onto its track; each top plate a metal4 tab to 1.6 below the capm (capm.11), then
# metal3 to its track. Tabs of twins end at the lower of their two tracks.
set YCM [expr {$YNRT + 0.29 + 2.4}]
set MIMS [list CIBD 15.6 [expr {$XC - 7.8}] IB VSS 1 \
               CCP 9.7 [expr {$XC - 7.8 - 1.55 - 9.7}] CMC OUTP 1 \
               CRP 9.7 [expr {$XC - 7.8 - 2*1.55 - 2*9.7}] RBP RAP 1 \
               CCN 9.7 [expr {$XC + 7.8 + 1.55}] CMC OUTN -1 \
               CRN 9.7 [expr {$XC + 7.8 + 2*1.55 + 9.7}] RBN RAN -1]
proc drop {lay net x ytop w} {
    # a tab from ytop down to its net's track in C0 (and on to its twin's if lower), via2 at its own
    set t [ty C0 $net]
    set tb [expr {min($t, [ty C0 [tw $net]]) - 0.2}]
    R $lay [expr {$x-$w/2.0}] $tb [expr {$x+$w/2.0}] $ytop
    V2 $x $t
    use C0 $net $x
}
foreach {nm s x top bot side} $MIMS {
    mim $x $YCM $s
    set xm [expr {$x + $s/2.0}]
    set xb [expr {$xm - 2.0*$side}]
    set xt [expr {$xm + 2.0*$side}]
    drop m3 $bot $xb $YCM 0.6
    set yv [expr {$YCM - 1.6}]
    R m4 [expr {$xt-0.5}] [expr {$yv-0.3}] [expr {$xt+0.5}] [expr {$YCM+1.0}]
    V3 $xt $yv
    drop m3 $top $xt [expr {$yv+0.2}] 0.6
}

# ================================================================ spines (metal3) joining a net's channels
# VSS stands on both sides next to the twins, so that the outermost twins see the same neighbour
set SPL {FP XP OUTP SP RAP RBP VSS IB VCN CMC}
set SPR {FN XN OUTN SN RAN RBN VSS VDD VBP VCP TAIL}
# the spines stand clear of the rings and of the array's risers
set XSP [expr {max($HW + 0.9, $XC - [ctx -1 CAP] + 0.95)}]
# a spine spans its twin's channels' tracks too, so that twins' spines are equal
proc spine {net xs} {
    global CH TR
    set ys {}
    set n 0
    foreach c {C0 C1 C2 C3 C4 C5 C6} {
        if {[info exists TR($c,$net)]} {
            set t [ty $c $net]
            V2 $xs $t
            use $c $net $xs
            lappend ys $t
            incr n
            if {[tw $net] ne $net} { lappend ys [ty $c [tw $net]] }
        }
    }
    if {$n < 2} { error "spine net $net reaches $n channel" }
    set ys [lsort -real $ys]
    R m3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.2}]
}
set k 0
foreach a $SPL { spine $a [expr {$XC - $XSP - 0.9*$k}]; incr k }
set k 0
foreach b $SPR { spine $b [expr {$XC + $XSP + 0.9*$k}]; incr k }
# the rings take their supply where the supply tracks cross their sides
foreach {c net} {C1 VDD C2 VDD C4 VSS C5 VSS C6 VSS} {
    foreach xr [list [expr {$XRL+0.145}] [expr {$XRR-0.145}]] { V1 $xr [ty $c $net]; use $c $net $xr }
}

# ================================================================ twins: equal stubs, mirrored tracks
# a strip's metal1 stub runs on down to its twin's track when that lies lower; a gate's metal3 stub on up
twinstubs
# each twin track spans the mirror image of the union of the two, and a net of no twin its own mirror image,
# so that the spines of twins cross the same tracks
twintracks

# ================================================================ the tracks themselves
foreach key [array names TR] {
    lassign [split $key ,] c net
    set xs [lsort -real $TR($key)]
    set t [ty $c $net]
    R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.16}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.16}]
}

# ================================================================ labels: every port, and the probed nets
set PORTS {VDD VSS INP INN VREFP VREFN VCMI VOCM IB PD PDB RST RSTB P1 P1B P1D P1DB P2 P2B P2D P2DB
           DACP DACPB DACN DACNB OUTP OUTN}
set PROBES {SP SN LP LN DP DN RP RN CMC}
set LABEL_CHANNELS {C4 C3 C2 C1 C0 C5 C6}
set i 1
foreach p $PORTS { labelnet $p $i $LABEL_CHANNELS; incr i }
foreach p $PROBES { labelnet $p 0 $LABEL_CHANNELS }

select top cell
puts "pulsdm_integ2 bounding box (um): [box values]"
# written from inside the folder, so that the cell keeps its name
set here [pwd]
cd $out
save pulsdm_integ2
gds write pulsdm_integ2
cd $here
quit -noprompt
