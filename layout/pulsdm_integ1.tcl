# pulsdm_integ1: integrator 1 drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_integ1.tcl
# writes build/layout/pulsdm_integ1.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Floor plan (um, origin lower left):
#   x 0..156,   y 0..137  Cs1/Ci1 array: 4 x 3 active units in a ring of 18 dummies (6 x 5 units of 22.2 um)
#   x 160..199, y 17..134 the other MIMs (CIBD, CMFB Cc, Cr, Cs) with their risers on metal4
#   x 201..209, y 5..135  four res_high_po 0.35 x 125 bars (cascode bias), over substrate
#   x 0..123,   y 139..    OTA1 and switches: five device rows, each with a routing channel below it,
#                          NMOS in a p-tap ring, PMOS in an n-well with an n-tap ring
#   x 131..144            spine: metal3 verticals joining the channels of one net
# Routing layers: metal1 stubs from source/drain strips down to the channel below; metal3 stubs from gates
# up to the channel above; metal2 channel tracks; metal3 spine; metal4 risers from the capacitors.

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

# ================================================================ Cs1 / Ci1 common-centroid array
# 6 x 5 units; the inner 4 x 3 are active, the ring around them dummies (both plates on VSS).
#   row 3:  C C D D     A = Cs1P (top RP, bottom LP)     C = Ci1P unit (top SP, bottom OUTP)
#   row 2:  D A B C     B = Cs1N (top RN, bottom LN)     D = Ci1N unit (top SN, bottom OUTN)
#   row 1:  C C D D
# Centroids (column, row): C's five units average to (2, 2), A's place; D's five to (3, 2), B's place, so
# a1 = Cs1/Ci1 of each half sees no linear gradient; the N half is the P half turned 180 deg about (2.5, 2).
set S 22.2
set X0 4.0
set Y0 4.0
set PX 25.4
set PY 27.0
array set UNIT {1,3 C 2,3 C 3,3 D 4,3 D  1,2 D 2,2 A 3,2 B 4,2 C  1,1 C 2,1 C 3,1 D 4,1 D}
# bottom-plate tab into a row channel: up/down, and the near or far track of that channel
array set BTAB {1,3 {up lo} 2,3 {up lo} 3,3 {dn hi} 4,3 {dn hi}
                1,2 {up hi} 2,2 {dn hi} 3,2 {up lo} 4,2 {dn lo}
                1,1 {up lo} 2,1 {up lo} 3,1 {dn hi} 4,1 {dn hi}}
# top-plate tab into a column channel: left/right, and the near or far track
array set TTAB {1,3 {rt lo} 2,3 {lt hi} 3,3 {rt lo} 4,3 {lt hi}
                1,2 {lt hi} 2,2 {rt lo} 3,2 {lt hi} 4,2 {rt lo}
                1,1 {rt lo} 2,1 {lt hi} 3,1 {rt lo} 4,1 {lt hi}}
# row channel j sits between rows j and j+1: lo track near row j, hi track near row j+1
proc rowtrack {j which} {
    global Y0 PY S
    if {$which eq "lo"} { return [expr {$Y0 + $j*$PY + $S + 1.75}] }
    return [expr {$Y0 + ($j+1)*$PY - 1.75}]
}
# column channel i sits between columns i and i+1: lo track near column i, hi near column i+1
proc coltrack {i which} {
    global X0 PX S
    if {$which eq "lo"} { return [expr {$X0 + $i*$PX + $S + 0.9}] }
    return [expr {$X0 + ($i+1)*$PX - 0.9}]
}
set XL_RISE 1.0            ;# LP leaves the array on the left
array set XR_RISE {OUTP 155.0 OUTN 156.2 LN 157.4 VSS 158.6}
set RING_D 1.3             ;# VSS metal2 ring under the dummies' outer edge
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
            # bottom plate: metal3 tab to its row-channel track
            lassign $BTAB($i,$j) dir which
            if {$dir eq "up"} {
                set t [rowtrack $j $which]
                R m3 [expr {$xc-1.0}] [expr {$y+$S}] [expr {$xc+1.0}] [expr {$t+0.4}]
            } else {
                set t [rowtrack [expr {$j-1}] $which]
                R m3 [expr {$xc-1.0}] [expr {$t-0.4}] [expr {$xc+1.0}] $y
            }
            # top plate: metal4 tab to its column-channel track
            lassign $TTAB($i,$j) dir which
            if {$dir eq "rt"} {
                set t [coltrack $i $which]
                R m4 [expr {$x+$S-1.0}] [expr {$yc-1.0}] [expr {$t+0.4}] [expr {$yc+1.0}]
            } else {
                set t [coltrack [expr {$i-1}] $which]
                R m4 [expr {$t-0.4}] [expr {$yc-1.0}] [expr {$x+1.0}] [expr {$yc+1.0}]
            }
        } else {
            # dummy: bottom plate widened outward over the VSS ring (via2), top plate joined to it (via3)
            if {$j == 0} { set side s } elseif {$j == 4} { set side n } elseif {$i == 0} { set side w } else { set side e }
            mimdummy $x $y $S $side $RING_D
        }
    }
}
# VSS ring (metal2) under the dummies, and its way out to the VSS riser at the lower right
set rx1 [expr {$X0-$RING_D}]; set ry1 [expr {$Y0-$RING_D}]
set rx2 [expr {$AX2+$RING_D}]; set ry2 [expr {$AY2+$RING_D}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry1+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry2-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx1-0.25}] [expr {$ry1-0.25}] [expr {$rx1+0.25}] [expr {$ry2+0.25}]
R m2 [expr {$rx2-0.25}] [expr {$ry1-0.25}] [expr {$rx2+0.25}] [expr {$ry2+0.25}]
R m2 $rx2 [expr {$ry1-0.25}] [expr {$XR_RISE(VSS)+0.2}] [expr {$ry1+0.25}]
V2 [expr {$XR_RISE(VSS)-0.45}] $ry1
R m3 [expr {$XR_RISE(VSS)-0.6}] [expr {$ry1-0.19}] [expr {$XR_RISE(VSS)+0.19}] [expr {$ry1+0.19}]
V3 $XR_RISE(VSS) $ry1

# row-channel tracks (metal3, 0.8 wide) out of the array, and column-channel tracks (metal4) up to the top
proc m3track {y xa xb} { R m3 $xa [expr {$y-0.4}] $xb [expr {$y+0.4}] }
set cx1 [expr {$X0 + 1*$PX + $S/2.0}]
set cx2 [expr {$X0 + 2*$PX + $S/2.0}]
set cx3 [expr {$X0 + 3*$PX + $S/2.0}]
set cx4 [expr {$X0 + 4*$PX + $S/2.0}]
# OUTN: channel 0 hi (units 3,1 4,1) and channel 2 hi (units 1,2 3,3 4,3); OUTP: channel 1 lo, channel 3 lo
foreach {y xa net} [list [rowtrack 0 hi] [expr {$cx3-1.0}] OUTN  [rowtrack 2 hi] [expr {$cx1-1.0}] OUTN \
                         [rowtrack 1 lo] [expr {$cx1-1.0}] OUTP  [rowtrack 3 lo] [expr {$cx1-1.0}] OUTP \
                         [rowtrack 2 lo] [expr {$cx3-1.0}] LN] {
    m3track $y $xa [expr {$XR_RISE($net)+0.4}]
    V3 $XR_RISE($net) $y
    if {![info exists RISE_LO($net)] || $y < $RISE_LO($net)} { set RISE_LO($net) $y }
}
# LP: channel 1 hi, from unit 2,2 to the left edge
m3track [rowtrack 1 hi] [expr {$XL_RISE-0.4}] [expr {$cx2+1.0}]
V3 $XL_RISE [rowtrack 1 hi]
# column tracks: x, net, lowest tab
set ry1a [expr {$Y0 + 1*$PY + $S/2.0}]
set ry2a [expr {$Y0 + 2*$PY + $S/2.0}]
set COLS [list [coltrack 0 hi] SN $ry2a  [coltrack 1 lo] SP $ry1a  [coltrack 1 hi] SP $ry1a \
               [coltrack 2 lo] RP $ry2a  [coltrack 2 hi] RN $ry2a  [coltrack 3 lo] SN $ry1a \
               [coltrack 3 hi] SN $ry1a  [coltrack 4 lo] SP $ry2a]

# ================================================================ the other MIMs, beside the array
# Stacked from the top; each has its top-plate riser (metal4) and its bottom-plate riser right of the
# column, the upper caps' risers nearer, so that no tab crosses another cap's riser.
set CAPS {
    XCIBD 22.2 112.0 IB  VSS
    XCCP  15.6  93.4 CMC OUTP
    XCCN  15.6  74.8 CMC OUTN
    XCRP  15.6  56.2 RBP RAP
    XCRN  15.6  37.6 RBN RAN
    XCSP   6.9  27.7 CBP CAP
    XCSN   6.9  17.8 CBN CAN
}
set CX 161.0
set k 0
set CAPRISE {}
foreach {nm s y top bot} $CAPS {
    mim $CX $y $s
    set yc [expr {$y + $s/2.0}]
    set xt [expr {$CX + 22.2 + 1.2 + 2.4*$k}]
    set xb [expr {$xt + 1.2}]
    set dy [expr {$s > 10 ? 2.0 : 1.2}]
    R m4 [expr {$CX+$s-1.0}] [expr {$yc+$dy-0.5}] [expr {$xt+0.4}] [expr {$yc+$dy+0.5}]
    R m3 [expr {$CX+$s}] [expr {$yc-$dy-0.5}] [expr {$xb+0.4}] [expr {$yc-$dy+0.5}]
    V3 $xb [expr {$yc-$dy}]
    lappend CAPRISE $top $xt [expr {$yc+$dy-0.5}] $bot $xb [expr {$yc-$dy}]
    incr k
}

# ================================================================ res_high_po bars (cascode bias)
# XRCN1 VSS-VCNR1, XRCN0 VCNR1-VCNR, XRCP0 VDD-VCPR1, XRCP1 VCPR1-VCPR: W 0.35, L 125 (body 124.84 between
# the 2.16 um contact heads). Series pairs joined at the bottom; the top ends rise on metal4.
set RB 8.0
set RT [expr {$RB + 124.84}]
set RXS {202.0 204.0 206.0 208.0}
set RTOP {VSS VCNR VDD VCPR}
foreach x $RXS {
    R ppolyres [expr {$x-0.175}] $RB [expr {$x+0.175}] $RT
    R xpc [expr {$x-0.175}] [expr {$RB-2.16}] [expr {$x+0.175}] $RB
    R xpc [expr {$x-0.175}] $RT [expr {$x+0.175}] [expr {$RT+2.16}]
    R mcon [expr {$x-0.095}] [expr {$RB-2.075}] [expr {$x+0.095}] [expr {$RB-0.085}]
    R mcon [expr {$x-0.095}] [expr {$RT+0.085}] [expr {$x+0.095}] [expr {$RT+2.075}]
    R m1 [expr {$x-0.125}] [expr {$RB-2.135}] [expr {$x+0.125}] [expr {$RB-0.025}]
    R m1 [expr {$x-0.125}] [expr {$RT+0.025}] [expr {$x+0.125}] [expr {$RT+2.135}]
}
R m1 [expr {[lindex $RXS 0]-0.125}] [expr {$RB-1.6}] [expr {[lindex $RXS 1]+0.125}] [expr {$RB-0.6}]
R m1 [expr {[lindex $RXS 2]-0.125}] [expr {$RB-1.6}] [expr {[lindex $RXS 3]+0.125}] [expr {$RB-0.6}]
set RESRISE {}
foreach x $RXS net $RTOP {
    set y1 [expr {$RT + 1.2}]
    V1 $x $y1
    R m2 [expr {$x-0.185}] [expr {$y1-0.16}] [expr {$x+0.185}] [expr {$y1+0.635}]
    V2 $x [expr {$y1+0.45}]
    R m3 [expr {$x-0.19}] [expr {$y1+0.285}] [expr {$x+0.19}] [expr {$y1+1.09}]
    V3 $x [expr {$y1+0.9}]
    lappend RESRISE $net $x [expr {$y1+0.9}]
}

# ================================================================ OTA1 and switches
# Rows bottom up: NB (sinks, cascodes, bias), NS (switches), P3 (lvt pfets of the gates), P2 (mirror half B,
# input pair), P1 (mirror half A, cascodes, bias). Channel below each row: its strips; above: its gates.
set CH(C5) {0 VSS FP FN IB VBP VCP OUTP OUTN VCN VCNR}
set CH(C4) {0 IB CMC VCN INP LP VREFP VREFN INN LN VOCM CAP OUTP CAN OUTN RAP RXP RAN RXN VCMI RP SP RN SN
            CBP CBN RBP RYP RBN RYN VSS}
set CH(C3) {0 P1D DACP DACN P2 P1 RST PD P2D P2DB}
set CH(C2) {0 VDD XN TAIL VBP VCN XP FP FN P1DB DACPB DACNB P2B P1B RSTB}
# SP and SN take the two lowest tracks of C1: the input pair's gates rise to them across no other track, and no
# mirror gate (VBP) or strip lands beside SP alone. With SP beside VBP (a line that follows VDD) SP carried
# 8.3 fF more to VBP than SN did, which set the extracted supply rejection near 71 dB (design notes, "Twins").
set CH(C1) {0 SP SN VDD XP TAIL XN OUTP OUTN VCPR VCP VBP}
set CH(C0) {0 VBP VCP PDB}

set XA 2.0         ;# first island
set GAP 1.0        ;# between islands
set YR 139.0       ;# p-tap ring, lower side
# C5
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
set XRR 123.0                                ;# rings' right side

# ---- NB: NMOS sinks (L 8), interdigitated: IB | FP FN FN FP | VBP on one gate line IB; the cascodes
set x $XA
set x [mos n $x $yNB 4.2 8 8.29 {IB VSS FP VSS FN VSS FN VSS FP VSS VBP} {IB IB IB IB IB IB IB IB IB IB} C5 C4]
dpoly [expr {$XA-0.6}] [expr {$XA-0.1}] $yNB 4.2
dpoly [expr {$x+0.1}] [expr {$x+0.6}] $yNB 4.2
set x [mos n [expr {$x+$GAP}] $yNB 4.2 8 8.29 {VCP VSS} {IB} C5 C4]
set x [mos n [expr {$x+$GAP}] $yNB 4.2 8 8.29 {FP VSS FN} {CMC CMC} C5 C4]
set x [mos n [expr {$x+$GAP}] $yNB 6.4 1 1.29 {OUTP FP} {VCN} C5 C4]
set x [mos n [expr {$x+$GAP}] $yNB 6.4 1 1.29 {FN OUTN} {VCN} C5 C4]
set x [mos n [expr {$x+$GAP}] $yNB 3.2 1 1.29 {VCN VCNR} {VCN} C5 C4]

# ---- NS and P3: transmission gates and CMFB switches, lvt, NMOS below PMOS with the same strips
set LVT {
    {INP LP VREFP} {P1D DACP} {P1DB DACPB} 2 4
    {LP VREFN}     {DACN}     {DACNB}      2 4
    {INN LN VREFN} {P1D DACP} {P1DB DACPB} 2 4
    {LN VREFP}     {DACN}     {DACNB}      2 4
    {VOCM CAP OUTP} {P2 P1}   {P2B P1B}    0.42 0.42
    {VOCM CAN OUTN} {P2 P1}   {P2B P1B}    0.42 0.42
    {VOCM RAP RXP OUTP} {P2 P1 RST} {P2B P1B RSTB} 0.42 0.42
    {VOCM RAN RXN OUTN} {P2 P1 RST} {P2B P1B RSTB} 0.42 0.42
    {OUTP OUTN}    {RST}      {RSTB}       1 2
}
set x $XA
foreach {st gn gp wn wp} $LVT {
    mos nlvt $x $yNS $wn 0.15 0.84 $st $gn C4 C3
    set x [mos plvt $x $yP3 $wp 0.35 0.84 $st $gp - C2 [expr {$yNS + $wn}]]
    set x [expr {$x + $GAP}]
}
set x [expr {$x + 1.0}]
foreach {st g w} {
    {VCMI RP SP}     {P1 P2}     1
    {VCMI RN SN}     {P1 P2}     1
    {IB CBP CMC}     {P2 P1}     0.42
    {IB CBN CMC}     {P2 P1}     0.42
    {IB RBP RYP CMC} {P2 P1 RST} 0.42
    {IB RBN RYN CMC} {P2 P1 RST} 0.42
    {SP VCMI SN}     {RST RST}   0.42
    {IB VSS VCN}     {PD PD}     0.42
    {CMC VSS OUTP}   {PD PD}     0.42
    {OUTN VSS}       {PD}        0.42
} {
    set x [expr {[mos n $x $yNS $w 0.15 0.84 $st $g C4 C3] + $GAP}]
}

# ---- P2: mirror half B (PSN T BP2 BCN1 T PSP on gate VBP) and the input pair A B B A A B (A = XMINP)
set x $XA
set x [mos p $x $yP2 4.2 4 4.29 {VDD XN VDD TAIL VDD VBP VDD VCN VDD TAIL VDD XP VDD} \
        {VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP} C2 C1]
dpoly [expr {$XA-0.6}] [expr {$XA-0.1}] $yP2 4.2
dpoly [expr {$x+0.1}] [expr {$x+0.6}] $yP2 4.2
# input pair, with a dummy poly line (L 1, off the diffusion by 0.1 um) beside each end finger
set xip [expr {$x+2.0}]
set x [mos plvt $xip $yP2 10 1 1.29 {FP TAIL FN TAIL FP TAIL FN} {SP SN SN SP SP SN} C2 C1]
dpoly [expr {$xip-1.1}] [expr {$xip-0.1}] $yP2 10
dpoly [expr {$x+0.1}] [expr {$x+1.1}] $yP2 10

# ---- P1: mirror half A (PSP T T T T PSN), cascodes, their bias device, power-down pull-ups
set x $XA
set x [mos p $x $yP1 4.2 4 4.29 {VDD XP VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD XN VDD} \
        {VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP} C1 C0]
dpoly [expr {$XA-0.6}] [expr {$XA-0.1}] $yP1 4.2
dpoly [expr {$x+0.1}] [expr {$x+0.6}] $yP1 4.2
set x [mos p [expr {$x+$GAP}] $yP1 6.4 1 1.29 {XP OUTP} {VCP} C1 C0]
set x [mos p [expr {$x+$GAP}] $yP1 6.4 1 1.29 {OUTN XN} {VCP} C1 C0]
set x [mos p [expr {$x+$GAP}] $yP1 3.2 1 1.29 {VCPR VCP} {VCP} C1 C0]
set x [mos p [expr {$x+$GAP}] $yP1 0.42 0.15 0.84 {VBP VDD VCP} {PDB PDB} C1 C0]

# ---- wells and guard rings
ring p 0.6 $YR $XRR [expr {$YRT + 0.29}]
R nwell 0.4 $YNW [expr {$XRR + 0.2}] [expr {$YNRT + 0.29 + 0.2}]
ring n 0.6 $YNR $XRR [expr {$YNRT + 0.29}]
# n-tap bars across C1 and C2, so that no p-diffusion lies 15 um from a tap (LU.3)
foreach c {C1 C2} {
    tapbar n 0.75 [expr {$XRR-0.15}] [expr {[lindex $CH($c) 0] + 0.5*int(([llength $CH($c)]-1)/2)}]
}

# ================================================================ risers (metal4) into the channels
# net x ybottom channel: a riser lands on its net's track with via3 and, 0.45 to the right, via2.
set RISERS {}
foreach {x net y0} $COLS { lappend RISERS $net $x [expr {$y0-1.0}] C4 }
foreach net {OUTP OUTN LN} { lappend RISERS $net $XR_RISE($net) $RISE_LO($net) C4 }
lappend RISERS VSS $XR_RISE(VSS) $ry1 C5
lappend RISERS LP $XL_RISE [rowtrack 1 hi] C4
foreach {net x y0} $CAPRISE { lappend RISERS $net $x $y0 C4 }
foreach {net x y0} $RESRISE {
    switch $net { VSS - VCNR { set c C5 } VDD { set c C2 } VCPR { set c C1 } }
    lappend RISERS $net $x $y0 $c
}
foreach {net x y0 c} $RISERS {
    set t [ty $c $net]
    R m4 [expr {$x-0.4}] [expr {$y0-0.4}] [expr {$x+0.4}] [expr {$t+0.4}]
    V3 $x $t
    R m3 [expr {$x-0.19}] [expr {$t-0.165}] [expr {$x+0.615}] [expr {$t+0.165}]
    V2 [expr {$x+0.45}] $t
    use $c $net $x
    use $c $net [expr {$x+0.45}]
}

# ================================================================ spine (metal3) joining a net's channels
set SPINE {VDD VSS XP XN TAIL VBP VCP VCN FP FN OUTP OUTN IB SP SN}
set k 0
foreach net $SPINE {
    set xs [expr {131.0 + 0.9*$k}]
    set ys {}
    foreach c {C0 C1 C2 C3 C4 C5} {
        if {[info exists TR($c,$net)]} {
            set t [ty $c $net]
            V2 $xs $t
            use $c $net $xs
            lappend ys $t
        }
    }
    if {[llength $ys] < 2} { error "spine net $net reaches [llength $ys] channel" }
    set ys [lsort -real $ys]
    R m3 [expr {$xs-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$xs+0.2}] [expr {[lindex $ys end]+0.2}]
    incr k
}
# the rings take their supply where the supply tracks cross their right side
foreach {c net} {C1 VDD C2 VDD C4 VSS C5 VSS} { V1 [expr {$XRR-0.145}] [ty $c $net]; use $c $net [expr {$XRR-0.145}] }

# unconnected phase ports (P2D, P2DB are in the subcircuit's port list only): short labelled pieces
use C3 P2D 3.0
use C3 P2D 4.0
use C3 P2DB 3.0
use C3 P2DB 4.0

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
