# pulsdm_integ1: integrator 1 drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_integ1.tcl
# writes build/layout/pulsdm_integ1.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Mirror twins: the block is drawn about one vertical axis XC. Every device of the P half has its twin of the
# N half mirrored about XC (strips reversed, nets exchanged: FP/FN, OUTP/OUTN, SP/SN, ...); devices that both
# halves share (the PMOS mirrors, the NMOS sinks, the input pair, the reset switch of the outputs) sit on the
# axis as islands that are their own mirror image. The PMOS sources stay common-centroid over rows P1 and P2
# (XP | XN in P1, XN | XP in P2); the NMOS sinks are FP FP FN FN FP FP FN FN, mirror twins on one gate line
# (a row that is its own mirror image with P and N exchanged cannot also put both centroids on the axis).
# In every channel the twins' tracks are nested about one centre (... RP SP | SN RN ...), each block of twins
# between two tracks of one quiet net (VSS or VDD, a second track of it named NET_k), so that each net's
# neighbours are the twins of its twin's neighbours; each twin track spans the mirror image of the union of the
# two, each stub and riser runs on to its twin's track, and each net's spine has its twin's mirrored (P nets
# left, N nets right, shared nets on both sides). The Cs1/Ci1 array's unit map is its own mirror image (P and N
# exchanged) and so are its tabs, tracks and risers.
#
# Floor plan (um, origin lower left, axis XC):
#   array:   6 x 5 units of 22.2 um MIM (4 x 3 active in a ring of 18 dummies), y 4..134
#   sides:   spines, the array's bottom-plate risers, a VSS shield, the res_high_po bars (VCN's left, VCP's right)
#   OTA1:    six channels C5..C0 and five device rows above the array: NB (sinks, cascodes, bias), NS
#            (switches), P3 (lvt pfets of the gates), P2 (input pair, half of the PMOS sources), P1 (the other
#            half, cascodes, bias); NMOS in a p-tap ring, PMOS in an n-well with an n-tap ring
#   MIMs:    CRP CCP CSP | CIBD | CSN CCN CRN in a row above the n-well, CIBD on the axis, tabs into C0
# Routing layers: metal1 stubs from source/drain strips down to the channel below; metal3 stubs from gates
# up to the channel above; metal2 channel tracks; metal3 spines; metal4 risers from the array.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pulsdm_integ1
box values -10um -10um 400um 400um
erase
erase labels

# ---------------------------------------------------------------- kit devices (layout/devices.tcl)
source [file join [file dirname [info script]] devices.tcl]

# twin nets (VREFP and VREFN exchange in the DAC switches of the two halves)
array set TWIN {}
foreach {a b} {FP FN XP XN OUTP OUTN SP SN LP LN RP RN INP INN CAP CAN CBP CBN RAP RAN RBP RBN
               RXP RXN RYP RYN VREFP VREFN} { set TWIN($a) $b; set TWIN($b) $a }
# a second track of a quiet net (shield) is named NET_k; it is the net NET
proc base {n} { regsub {_[0-9]+$} $n {} n; return $n }
proc mx {x} { global XC; return [expr {2*$XC - $x}] }

set XC 100.0

# ================================================================ Cs1 / Ci1 common-centroid array
# 6 x 5 units; the inner 4 x 3 are active, the ring around them dummies (both plates on VSS).
#   row 3:  C C D D     A = Cs1P (top RP, bottom LP)     C = Ci1P unit (top SP, bottom OUTP)
#   row 2:  D A B C     B = Cs1N (top RN, bottom LN)     D = Ci1N unit (top SN, bottom OUTN)
#   row 1:  C C D D
# Centroids (column, row): C's five units average to (2, 2), A's place; D's five to (3, 2), B's place, so a1
# = Cs1/Ci1 of each half sees no linear gradient; the map is its own mirror image about XC with C and D, A and
# B exchanged, so every tab below has its twin at the mirrored place.
set S 22.2
set PX 25.4
set PY 27.0
set X0 [expr {$XC - (5*$PX + $S)/2.0}]
set Y0 4.0
array set UNIT {1,3 C 2,3 C 3,3 D 4,3 D  1,2 D 2,2 A 3,2 B 4,2 C  1,1 C 2,1 C 3,1 D 4,1 D}
array set UNET {C {SP OUTP} D {SN OUTN} A {RP LP} B {RN LN}}
# bottom plate (metal3) down or up to the near track of a row channel: rows 1 and 3 outward, row 2's outer
# units down and its Cs1 units up; each row channel track holds a P net left of XC and its twin right of it
array set BTAB {1,3 {up lo} 2,3 {up lo} 3,3 {up lo} 4,3 {up lo}
                1,2 {dn hi} 2,2 {up lo} 3,2 {up lo} 4,2 {dn hi}
                1,1 {dn hi} 2,1 {dn hi} 3,1 {dn hi} 4,1 {dn hi}}
# top plate (metal4) left or right to the near track of a column channel; the right half mirrors the left
array set TTAB {1,3 lt 2,3 lt 3,3 rt 4,3 rt
                1,2 rt 2,2 rt 3,2 lt 4,2 lt
                1,1 lt 2,1 lt 3,1 rt 4,1 rt}
# row channel j between rows j and j+1: lo track near row j, hi near row j+1
proc rowtrack {j which} {
    global Y0 PY S
    if {$which eq "lo"} { return [expr {$Y0 + $j*$PY + $S + 1.75}] }
    return [expr {$Y0 + ($j+1)*$PY - 1.75}]
}
# column channel i between columns i and i+1: lo track near column i, hi near column i+1
proc coltrack {i which} {
    global X0 PX S
    if {$which eq "lo"} { return [expr {$X0 + $i*$PX + $S + 0.9}] }
    return [expr {$X0 + ($i+1)*$PX - 0.9}]
}
set RING_D 1.3
set AX2 [expr {$X0 + 5*$PX + $S}]
set AY2 [expr {$Y0 + 4*$PY + $S}]

for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$X0 + $i*$PX}]
        set y [expr {$Y0 + $j*$PY}]
        mim $x $y $S
        set xc [expr {$x + $S/2.0}]
        set yc [expr {$y + $S/2.0}]
        if {[info exists UNIT($i,$j)]} {
            lassign $UNET($UNIT($i,$j)) top bot
            lassign $BTAB($i,$j) dir which
            if {$dir eq "up"} {
                set t [rowtrack $j $which]
                R m3 [expr {$xc-1.0}] [expr {$y+$S}] [expr {$xc+1.0}] [expr {$t+0.4}]
            } else {
                set t [rowtrack [expr {$j-1}] $which]
                R m3 [expr {$xc-1.0}] [expr {$t-0.4}] [expr {$xc+1.0}] $y
            }
            lappend ROWUSE($bot,[format %.3f $t]) $xc
            if {$TTAB($i,$j) eq "rt"} {
                set t [coltrack $i lo]
                R m4 [expr {$x+$S-1.0}] [expr {$yc-1.0}] [expr {$t+0.4}] [expr {$yc+1.0}]
            } else {
                set t [coltrack [expr {$i-1}] hi]
                R m4 [expr {$t-0.4}] [expr {$yc-1.0}] [expr {$x+1.0}] [expr {$yc+1.0}]
            }
            lappend COLUSE($top,[format %.3f $t]) $yc
        } else {
            # dummy: bottom plate widened outward over the VSS ring (via2), top plate joined to it (via3)
            if {$j == 0} { set side s } elseif {$j == 4} { set side n } elseif {$i == 0} { set side w } else { set side e }
            mimdummy $x $y $S $side $RING_D
        }
    }
}
# VSS ring (metal2) under the dummies; it joins VSS_0, the lowest track of C5, on the axis
set rx1 [expr {$X0-$RING_D}]; set ry1 [expr {$Y0-$RING_D}]
set rx2 [expr {$AX2+$RING_D}]; set ry2 [expr {$AY2+$RING_D}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry1+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry2-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx1+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx2-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]

# ================================================================ device rows and channels
# Channels (CH(name) = {base net ...}, track centre base + 0.25 + 0.5 i), bottom up. Strips drop from the row
# above onto the upper tracks, gates rise from the row below onto the lower ones; a block of twins sits between
# two tracks of one quiet net, so that the outermost twins see the same neighbour.
set CH(C5) {0 VSS_0 VCNR IB VBP VCP VCN VSS_1 OUTP FP FN OUTN VSS}
set CH(C4) {0 IB CMC VCN VOCM VCMI VSS_1 RYP RBP CBP RXP RAP CAP VREFP INP LP OUTP RP SP
              SN RN OUTN LN INN VREFN CAN RAN RXN CBN RBN RYN VSS}
set CH(C3) {0 P2D P2DB P1D DACP DACN P2 P1 RST PD}
set CH(C2) {0 P1DB DACPB DACNB P2B P1B RSTB VBP VCN TAIL VDD_1 XN FP FN XP VDD}
set CH(C1) {0 VDD_0 SP SN VDD OUTP XP XN OUTN VDD_2 TAIL VCPR VCP VBP}
set CH(C0) {0 VBP VCP PDB VSS_1 RBP RAP CBP CAP OUTP CMC OUTN CAN CBN RAN RBN VSS IB}

set YR [expr {$ry2 + 0.25 + 3.0}]            ;# p-tap ring, lower side
lset CH(C5) 0 [expr {$YR + 0.9}]
set yNB [expr {[chtop C5] + 0.45}]
lset CH(C4) 0 [expr {$yNB + 6.4 + 1.6}]
set yNS [expr {[chtop C4] + 0.45}]
lset CH(C3) 0 [expr {$yNS + 2.0 + 1.6}]
set YRT [expr {[chtop C3] + 0.3}]            ;# p-tap ring, upper side (outer edge = YRT + 0.29)
set YNW [expr {$YRT + 0.29 + 0.6}]           ;# n-well lower edge
set YNR [expr {$YNW + 0.2}]                  ;# n-tap ring, lower side
set yP3 [expr {$YNR + 0.29 + 0.6}]
lset CH(C2) 0 [expr {$yP3 + 4.0 + 1.7}]
set yP2 [expr {[chtop C2] + 0.45}]
lset CH(C1) 0 [expr {$yP2 + 10.0 + 1.7}]
set yP1 [expr {[chtop C1] + 0.45}]
lset CH(C0) 0 [expr {$yP1 + 6.4 + 1.7}]
set YNRT [expr {[chtop C0] + 0.3}]           ;# n-tap ring, upper side

# Rows of mirror twins: iwid, imirror, dev, iput and row of layout/devices.tcl (an item is {kind W L P strips
# gates}, or {tg Wn Wp strips gates-n gates-p}); STUB records the stubs, so that twins' stubs are made equal.
set STUB {}
set GAP 1.0
set XGAP 0.0

# ---- NB: NMOS sinks (L 8) on gate IB, VBP | FP FP FN FN FP FP FN FN | VCP, its own mirror image; the CMFB
# sinks (gate CMC) and the cascodes as twins; the IB diode left, the VCN diode right, 2 um further out (at
# 1 um OUTN took 0.37 fF more of the VCN diode than OUTP of the IB diode)
set XGAP 2.0
set x [row $yNB C5 C4 \
    [list {n 4.2 8 8.29 {VBP VSS FP VSS FN VSS FP VSS FN VSS VCP} {IB IB IB IB IB IB IB IB IB IB}}] \
    [list {n 4.2 8 8.29 {FP VSS} {CMC}} {n 6.4 1 1.29 {OUTP FP} {VCN}}] \
    [list {n 4.2 8 8.29 {IB VSS} {IB}}] \
    [list {n 3.2 1 1.29 {VCN VCNR} {VCN}}]]
set XGAP 0.0
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yNB 4.2
dpoly [mx [expr {$x-0.1}]] [mx [expr {$x-0.6}]] $yNB 4.2

# ---- NS and P3: transmission gates and switches (lvt gates, NMOS under PMOS with the same strips); the
# outputs' reset gate on the axis; the summing nodes' switches nearest to it. The power-down pull-downs of
# IB, VCN and CMC (no twins) turn a VSS strip to the twins on both sides, 2 um further out: IB and CMC strips
# 1.8 um from the outer twins gave OUTP 0.25 fF more to IB and OUTN 0.3 fF more to CMC
set XGAP 2.0
row $yNS C4 C3 \
    [list {tg 1 2 {OUTP OUTN} {RST} {RSTB}}] \
    [list {n 0.42 0.15 0.84 {SP VCMI} {RST}} \
          {n 1 0.15 0.84 {VCMI RP SP} {P1 P2}} \
          {tg 2 4 {INP LP VREFP} {P1D DACP} {P1DB DACPB}} \
          {tg 2 4 {LP VREFN} {DACN} {DACNB}} \
          {tg 0.42 0.42 {VOCM CAP OUTP} {P2 P1} {P2B P1B}} \
          {tg 0.42 0.42 {VOCM RAP RXP OUTP} {P2 P1 RST} {P2B P1B RSTB}} \
          {n 0.42 0.15 0.84 {IB CBP CMC} {P2 P1}} \
          {n 0.42 0.15 0.84 {IB RBP RYP CMC} {P2 P1 RST}} \
          {n 0.42 0.15 0.84 {OUTP VSS} {PD}}] \
    [list {n 0.42 0.15 0.84 {IB VSS} {PD}} {n 0.42 0.15 0.84 {VCN VSS} {PD}}] \
    [list {n 0.42 0.15 0.84 {VSS CMC} {PD}}]
set XGAP 0.0

# ---- P2: the input pair A B B A A B (A = MINP) on a shared tail, its own mirror image, with a dummy poly line
# (L 1, 0.1 um off the diffusion) at each end; half of the PMOS sources (XN TAIL | TAIL XP, crossed with P1's
# XP | XN) on gate VBP; the VBP diode left, VCN's source right
set GAP 2.5
set x [row $yP2 C2 C1 \
    [list {plvt 10 1 1.29 {FP TAIL FN TAIL FP TAIL FN} {SP SN SN SP SP SN}}] \
    [list {p 4.2 4 4.29 {VDD XN VDD TAIL VDD} {VBP VBP VBP VBP}}] \
    [list {p 4.2 4 4.29 {VDD VBP VDD} {VBP VBP}}] \
    [list {p 4.2 4 4.29 {VDD VCN VDD} {VBP VBP}}]]
set GAP 1.0
dpoly [expr {$x-1.1}] [expr {$x-0.1}] $yP2 10
dpoly [mx [expr {$x-0.1}]] [mx [expr {$x-1.1}]] $yP2 10

# ---- P1: the other half of the PMOS sources XP | TAIL x 8 | XN, its own mirror image; the cascodes as twins;
# the VCP diode left, the power-down pull-ups right, 2 um further out (XP took 0.27 fF more of VCP than XN)
set XGAP 2.0
set x [row $yP1 C1 C0 \
    [list {p 4.2 4 4.29 {VDD XP VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD XN VDD}
                  {VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP}}] \
    [list {p 6.4 1 1.29 {XP OUTP} {VCP}}] \
    [list {p 3.2 1 1.29 {VCPR VCP} {VCP}}] \
    [list {p 0.42 0.15 0.84 {VBP VDD VCP} {PDB PDB}}]]
set XGAP 0.0
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yP1 4.2
dpoly [mx [expr {$x-0.1}]] [mx [expr {$x-0.6}]] $yP1 4.2

# ---- wells and guard rings, symmetric about XC
twinrings 55.0
# n-tap bars across C1 and C2, so that no p-diffusion lies 15 um from a tap (LU.3)
foreach c {C1 C2} {
    tapbar n [expr {$XRL+0.15}] [expr {$XRR-0.15}] [expr {[lindex $CH($c) 0] + 0.5*int(([llength $CH($c)]-1)/2)}]
}

# ================================================================ spines, risers and bars: x beside the rings
# spines (metal3) just outside the rings, P nets left and N nets mirrored right, shared nets on both sides
set SPL {OUTP FP XP SP RAP RBP CBP CAP VSS VDD IB VBP VCN VCP CMC TAIL}
set XSP [expr {$HW + 0.9}]
set XRIS [expr {$XSP + 0.9*[llength $SPL] + 1.0}]    ;# the array's bottom-plate risers beyond the spines
# the res_high_po bars beyond the risers and a VSS shield (metal4, the riser slot 3): without it OUTN's outer
# riser took 1 fF more from the VDD bar's riser beside it than OUTP's from VCNR's, which rises only to C5
set XBAR [expr {$XRIS + 4*1.2 + 2.0}]

# ================================================================ array tracks
# column tracks (metal4) from their lowest tab up to their net's track in C4, each riser up to its twin's
# track too; bottom-plate row tracks (metal3) out to a riser beside the array on their own side
proc land {x net c side} {
    # metal4 riser end on net's track in channel c: via3, metal3 towards the outside, via2
    set t [ty $c $net]
    V3 $x $t
    set xv [expr {$x + 0.45*$side}]
    R m3 [expr {min($x,$xv)-0.245}] [expr {$t-0.165}] [expr {max($x,$xv)+0.245}] [expr {$t+0.165}]
    V2 $xv $t
    use $c $net $x
    use $c $net $xv
}
# a metal4 riser at x from below its lowest tab (ys, less d) up past the higher of its net's and its twin's C4
# track, so that twins' risers are of one length, landed on its net's track
proc riser {x ys net d} {
    global XC
    set ys [lsort -real $ys]
    set ttop [expr {max([ty C4 $net], [ty C4 [tw $net]]) + 0.4}]
    R m4 [expr {$x-0.4}] [expr {[lindex $ys 0]-$d}] [expr {$x+0.4}] $ttop
    land $x $net C4 [expr {$x < $XC ? -1 : 1}]
}
foreach key [array names COLUSE] {
    lassign [split $key ,] net x
    riser $x $COLUSE($key) $net 1.0
}
# side risers, from the array outward: L., then the row-2 outer units' OUT., then rows 1 and 3's OUT.
array set RIS {LP 0 OUTN 1 OUTP 2}
foreach key [array names ROWUSE] {
    lassign [split $key ,] net t
    set xs $ROWUSE($key)
    if {[lindex $xs 0] < $XC} { set side -1; set pn $net } else { set side 1; set pn [tw $net] }
    set xr [expr {$XC + $side*($XRIS + 1.2*$RIS($pn))}]
    set xs [lsort -real $xs]
    if {$side < 0} { set xa [expr {$xr-0.4}]; set xb [expr {[lindex $xs end]+1.0}] } else {
        set xa [expr {[lindex $xs 0]-1.0}]; set xb [expr {$xr+0.4}] }
    R m3 $xa [expr {$t-0.4}] $xb [expr {$t+0.4}]
    V3 $xr $t
    lappend SRIS($net,$xr) $t
}
foreach key [array names SRIS] {
    lassign [split $key ,] net xr
    riser $xr $SRIS($key) $net 0.4
}
# the VSS shields between the risers and the bars, as high as the risers, on VSS of C4
foreach side {-1 1} {
    set xr [expr {$XC + $side*($XRIS + 3*1.2)}]
    R m4 [expr {$xr-0.4}] [expr {[rowtrack 0 hi]-0.4}] [expr {$xr+0.4}] [expr {[ty C4 VSS]+0.4}]
    land $xr VSS C4 $side
}
# the array's VSS ring to VSS_0, the lowest track of C5, on metal2 on the axis
R m2 [expr {$XC-0.25}] $ry2 [expr {$XC+0.25}] [ty C5 VSS_0]
use C5 VSS_0 $XC

# ================================================================ res_high_po bars (cascode bias)
# XRCN1 VSS-VCNR1 and XRCN0 VCNR1-VCNR left, XRCP0 VDD-VCPR1 and XRCP1 VCPR1-VCPR mirrored right: W 0.35, L 125
# (body 124.84 between the 2.16 um contact heads; Magic reads the body plus 0.16). Each pair is joined at the
# bottom; the top ends rise on metal4 into their channels.
set RB 8.0
set RT [expr {$RB + 124.84}]
set BARS [list [expr {$XC-$XBAR-2.0}] VSS C5 [expr {$XC-$XBAR}] VCNR C5 \
               [expr {$XC+$XBAR}] VDD C2 [expr {$XC+$XBAR+2.0}] VCPR C1]
foreach {x net c} $BARS {
    R ppolyres [expr {$x-0.175}] $RB [expr {$x+0.175}] $RT
    R xpc [expr {$x-0.175}] [expr {$RB-2.16}] [expr {$x+0.175}] $RB
    R xpc [expr {$x-0.175}] $RT [expr {$x+0.175}] [expr {$RT+2.16}]
    R mcon [expr {$x-0.095}] [expr {$RB-2.075}] [expr {$x+0.095}] [expr {$RB-0.085}]
    R mcon [expr {$x-0.095}] [expr {$RT+0.085}] [expr {$x+0.095}] [expr {$RT+2.075}]
    R m1 [expr {$x-0.125}] [expr {$RB-2.135}] [expr {$x+0.125}] [expr {$RB-0.025}]
    R m1 [expr {$x-0.125}] [expr {$RT+0.025}] [expr {$x+0.125}] [expr {$RT+2.135}]
    set y1 [expr {$RT + 1.2}]
    V1 $x $y1
    R m2 [expr {$x-0.185}] [expr {$y1-0.16}] [expr {$x+0.185}] [expr {$y1+0.635}]
    V2 $x [expr {$y1+0.45}]
    R m3 [expr {$x-0.19}] [expr {$y1+0.285}] [expr {$x+0.19}] [expr {$y1+1.09}]
    V3 $x [expr {$y1+0.9}]
    R m4 [expr {$x-0.4}] [expr {$y1+0.5}] [expr {$x+0.4}] [expr {[ty $c $net]+0.4}]
    land $x $net $c [expr {$x < $XC ? 1 : -1}]
}
foreach {xa xb} [list [expr {$XC-$XBAR-2.0}] [expr {$XC-$XBAR}] [expr {$XC+$XBAR}] [expr {$XC+$XBAR+2.0}]] {
    R m1 [expr {$xa-0.125}] [expr {$RB-1.6}] [expr {$xb+0.125}] [expr {$RB-0.6}]
}

# ================================================================ MIMs above the n-well, landing in C0
# CIBD (IB over VSS) on the axis; CSP (CBP over CAP), CCP (CMC over OUTP), CRP (RBP over RAP) leftwards, CSN,
# CCN, CRN mirrored. Each bottom plate drops a metal3 tab onto its track; each top plate a metal4 tab to 1.6
# below the capm (capm.11), then metal3 to its track. Tabs of twins run on to the lower of their two tracks.
set YCM [expr {$YNRT + 0.29 + 2.4}]
set MIMS [list 22.2 [expr {$XC - 11.1}] IB VSS 1 \
               6.9  [expr {$XC - 11.1 - 1.55 - 6.9}] CBP CAP 1 \
               15.6 [expr {$XC - 11.1 - 2*1.55 - 6.9 - 15.6}] CMC OUTP 1 \
               15.6 [expr {$XC - 11.1 - 3*1.55 - 6.9 - 2*15.6}] RBP RAP 1]
foreach {s x top bot side} [lrange $MIMS 5 end] {
    lappend MIMS $s [expr {2*$XC - $x - $s}] [tw $top] [tw $bot] -1
}
proc drop {lay net x ytop w} {
    set t [ty C0 $net]
    set tb [expr {min($t, [ty C0 [tw $net]]) - 0.2}]
    R $lay [expr {$x-$w/2.0}] $tb [expr {$x+$w/2.0}] $ytop
    V2 $x $t
    use C0 $net $x
}
foreach {s x top bot side} $MIMS {
    mim $x $YCM $s
    set xm [expr {$x + $s/2.0}]
    set d [expr {$s > 10 ? 2.0 : 1.2}]
    set xb [expr {$xm - $d*$side}]
    set xt [expr {$xm + $d*$side}]
    drop m3 $bot $xb $YCM 0.6
    set yv [expr {$YCM - 1.6}]
    R m4 [expr {$xt-0.5}] [expr {$yv-0.3}] [expr {$xt+0.5}] [expr {$YCM+1.0}]
    V3 $xt $yv
    drop m3 $top $xt [expr {$yv+0.2}] 0.6
}

# ================================================================ spines (metal3) joining a net's channels
# a spine visits its net's tracks (NET and NET_k) and spans its twin's tracks too
proc spine {net xs} {
    global CH TR
    set ys {}
    set n 0
    foreach c {C0 C1 C2 C3 C4 C5} {
        foreach e [lrange $CH($c) 1 end] {
            if {[base $e] ne $net} { continue }
            if {![info exists TR($c,$e)]} { continue }
            set t [ty $c $e]
            V2 $xs $t
            use $c $e $xs
            lappend ys $t
            incr n
        }
        if {[tw $net] ne $net && [info exists TR($c,[tw $net])]} { lappend ys [ty $c [tw $net]] }
    }
    if {$n < 2} { error "spine net $net reaches $n track" }
    set ys [lsort -real $ys]
    R m3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.2}]
}
# shield tracks (NET_k) span the whole width between the spines, so that both twins see them alike
set XSH [expr {$XSP + 0.9*[llength $SPL]}]
foreach c {C0 C1 C2 C3 C4 C5} {
    foreach e [lrange $CH($c) 1 end] {
        if {$e ne [base $e]} { use $c $e [expr {$XC - $XSH}]; use $c $e [expr {$XC + $XSH}] }
    }
}
set k 0
foreach a $SPL {
    spine $a [expr {$XC - $XSP - 0.9*$k}]
    spine [tw $a] [expr {$XC + $XSP + 0.9*$k}]
    incr k
}
# the rings take their supply where the supply tracks cross their sides
foreach {c net} {C1 VDD C2 VDD C4 VSS C5 VSS} {
    foreach xr [list [expr {$XRL+0.145}] [expr {$XRR-0.145}]] { V1 $xr [ty $c $net]; use $c $net $xr }
}
# unconnected phase ports (P2D, P2DB are in the subcircuit's port list only): short labelled pieces
foreach n {P2D P2DB} { use C3 $n [expr {$XC-1.0}]; use C3 $n [expr {$XC+1.0}] }

# ================================================================ twins: equal stubs, mirrored tracks
# a strip's metal1 stub runs on down to its twin's track when that lies lower; a gate's metal3 stub on up
twinstubs
# each twin track spans the mirror image of the union of the two, a net of no twin its own mirror image
twintracks
foreach key [array names TR] {
    lassign [split $key ,] c net
    set xs [lsort -real $TR($key)]
    set t [ty $c $net]
    R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.16}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.16}]
}

# ================================================================ labels: every port, and the probed nets
set PORTS {VDD VSS INP INN VREFP VREFN VCMI VOCM IB PD PDB RST RSTB P1 P1B P1D P1DB P2 P2B P2D P2DB
           DACP DACPB DACN DACNB OUTP OUTN}
set PROBES {SP SN LP LN RP RN CMC}
set LABEL_CHANNELS {C4 C3 C2 C1 C0 C5}
set i 1
foreach p $PORTS { labelnet $p $i $LABEL_CHANNELS; incr i }
foreach p $PROBES { labelnet $p 0 $LABEL_CHANNELS }

select top cell
puts "pulsdm_integ1 bounding box (um): [box values]"
# written from inside the folder, so that the cell keeps its name
set here [pwd]
cd $out
save pulsdm_integ1
gds write pulsdm_integ1
cd $here
quit -noprompt
