# pulsdm_comp: the comparator drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_comp.tcl
# writes build/layout/pulsdm_comp.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Floor plan (um, origin lower left), mirror symmetric about x = XC; the right half is the left half turned
# over with each net exchanged for its twin (OP-ON, DP-DN, SB-RB, OPI-ONI, Q-QB, NQ1-NQ2, INP-INN):
#
#   n-tap ring, n-well   C2: PMOS gates
#                        PMOS row: NAND-Q | buffers OP | spines | M9 M7 | M5 M6 | M8 M10 | spines | buffers ON | NAND-QB
#   p-tap ring           C1: NMOS gates and PMOS strips
#                        NMOS row: NAND-Q | buffers OP | spines | M3 | M0a | M1 M2 : M2 M1 | M0b | M4 | spines | ...
#                        C0: NMOS strips
#
# Input pair A B | B A (A = M1 on INP, B = M2 on INN), one finger of 2 um each in two mirrored islands, so
# that DP and DN each have two end strips of equal diffusion; dummy poly lines at both ends of each matched
# island (pair, M3/M4, M5/M6, precharge). The tail M0 (2 um) is two 1 um fingers, one each side of the pair.
# Routing: metal1 stubs from source/drain strips down to the channel below their row; metal3 stubs from
# gates up to the channel above; metal2 channel tracks; metal3 spines joining a net's channels, nine a side
# in a gap between the latch and the logic. A channel is drawn as two halves (CxL, CxR) with a net and its
# twin on the same track; a net that crosses the centre line has one track in both halves, and each crossing
# twin's track is extended to the mirror image of its twin's, so the twins have equal wire on equal layers.
# DP and DN, which both cross, change tracks at the centre line (a twist), and a VSS shield on metal3
# stands between the tail's gate and each outer input finger. The comparator's offset is set by the
# capacitance of DP and DN (about 5.7 mV a fF to ground, 4 mV a fF to TL, in the extracted comparator at
# tt): the extraction holds DP and DN within 0.01 fF of each other in total, OP and ON within 0.06 fF.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pulsdm_comp
box values -10um -10um 200um 200um
erase
erase labels

# ---------------------------------------------------------------- kit devices (layout/devices.tcl)
source [file join [file dirname [info script]] devices.tcl]

# ---------------------------------------------------------------- symmetry
set XC 20.5
array set TWIN {OP ON ON OP DP DN DN DP SB RB RB SB OPI ONI ONI OPI Q QB QB Q NQ1 NQ2 NQ2 NQ1 INP INN INN INP}
proc twin {n} { global TWIN; if {[info exists TWIN($n)]} { return $TWIN($n) }; return $n }
proc mx {x} { global XC; return [expr {2.0*$XC - $x}] }
# a left island at x0 (channels sd/g + L) and its mirror twin on the right (channels + R)
proc mpair {kind x0 y0 W L P strips gates sd g} {
    set w [expr {0.29 + [llength $gates]*$P}]
    mos $kind $x0 $y0 $W $L $P $strips $gates ${sd}L ${g}L
    set rs {}; foreach s [lreverse $strips] { lappend rs [twin $s] }
    set rg {}; foreach s [lreverse $gates] { lappend rg [twin $s] }
    mos $kind [expr {[mx $x0] - $w}] $y0 $W $L $P $rs $rg ${sd}R ${g}R
    return [expr {$x0 + $w}]
}
# dummy poly lines on both sides of a left island and of its mirror (width wd, 0.1 um off the diffusion)
proc mdpoly {x0 x1 y0 W wd} {
    foreach {a b} [list [expr {$x0-0.1-$wd}] [expr {$x0-0.1}] [expr {$x1+0.1}] [expr {$x1+0.1+$wd}]] {
        dpoly $a $b $y0 $W
        dpoly [mx $b] [mx $a] $y0 $W
    }
}

# ---------------------------------------------------------------- channels (left and right halves)
# Crossing nets sit on the same track in both halves; side nets face their twins.
# Order: each crossing twin pair lies mirror-wise about a net that is its own twin (OP CLKC ON), and a
# side net meets only side nets or supplies, so that each coupling has its mirror image on the twin; Q and
# QB (the held decision) are kept off OP and ON. DP and DN change tracks at the centre line (twist, below):
# DP below TL on the left, above it on the right, and DN the other way.
set CH(C0L) {0 Q  NQ1 SB OPI OP VSS DP TL DN VDD}
set CH(C0R) {0 QB NQ2 RB ONI ON VSS DN TL DP VDD}
set CH(C1L) {0 Q  QB SB OPI DP VDD OP CLKC ON VSS INP INN}
set CH(C1R) {0 QB Q  RB ONI DN VDD OP CLKC ON VSS INP INN}
set CH(C2L) {0 Q QB SB OPI VDD OP CLKC ON VSS}
set CH(C2R) {0 Q QB RB ONI VDD OP CLKC ON VSS}
set CROSS(C0) {VSS TL VDD}
set CROSS(C1) {VDD OP CLKC ON VSS INP INN}
set CROSS(C2) {Q QB VDD OP CLKC ON VSS}
proc setbase {c y} { global CH; lset CH(${c}L) 0 $y; lset CH(${c}R) 0 $y }

set XR1 0.6                                  ;# rings' left side
set XR2 [mx $XR1]                            ;# rings' right side
set YR 0.6                                   ;# p-tap ring, lower side
setbase C0 [expr {$YR + 0.9}]
set yN [expr {[chtop C0L] + 0.45}]           ;# NMOS row (tallest island: the pair, 2 um)
setbase C1 [expr {$yN + 2.0 + 1.6}]
set YRT [expr {[chtop C1L] + 0.3}]           ;# p-tap ring, upper side (outer edge YRT + 0.29)
set YNW [expr {$YRT + 0.29 + 0.6}]           ;# n-well lower edge
set YNR [expr {$YNW + 0.2}]                  ;# n-tap ring, lower side
set yP [expr {$YNR + 0.29 + 0.6}]            ;# PMOS row (tallest: 1 um)
setbase C2 [expr {$yP + 1.0 + 1.7}]
set YNRT [expr {[chtop C2L] + 0.3}]          ;# n-tap ring, upper side

# ================================================================ StrongARM latch (inner, about XC)
# NMOS: the input pair, two islands A B | B A: W 2 a finger, L 0.5 (M1, M2: W 4 nf 2 each)
set xp1 [expr {$XC - 0.8 - 1.97}]
mos n $xp1 $yN 2 0.5 0.84 {DP TL DN} {INP INN} C0L C1L
mos n [expr {$XC + 0.8}] $yN 2 0.5 0.84 {DN TL DP} {INN INP} C0R C1R
mdpoly $xp1 [expr {$xp1 + 1.97}] $yN 2 0.5
# tail M0 (W 2 L 0.15) as one 1 um finger a side
set xt [expr {$xp1 - 0.8 - 1.13}]
mpair n $xt $yN 1 0.15 0.84 {VSS TL} {CLKC} C0 C1
# NMOS cross-coupled half M3 (OP, gate ON, DP) and its twin M4; dummy poly both ends
set x3 [expr {$xt - 0.8 - 1.13}]
mpair n $x3 $yN 1 0.3 0.84 {OP DP} {ON} C0 C1
mdpoly $x3 [expr {$x3 + 1.13}] $yN 1 0.3
# PMOS: M5 M6 on one VDD strip at the centre line (gates ON, OP), dummy poly both ends
set x5 [expr {$XC - 0.985}]
mos p $x5 $yP 1 0.3 0.84 {OP VDD ON} {ON OP} C1L C2L
dpoly [expr {$x5 - 0.4}] [expr {$x5 - 0.1}] $yP 1
dpoly [mx [expr {$x5 - 0.1}]] [mx [expr {$x5 - 0.4}]] $yP 1
# precharge M9 (DP) and M7 (OP), twins M10 M8; dummy poly both ends
set x9 [expr {$x5 - 1.0 - 1.97}]
mpair p $x9 $yP 0.5 0.25 0.84 {DP VDD OP} {CLKC CLKC} C1 C2
mdpoly $x9 [expr {$x9 + 1.97}] $yP 0.5 0.25

# ================================================================ spines: nine a side, 0.8 um pitch
set SPX0 [expr {$x3 - 0.1 - 0.4 - 0.8*8}]
set SPINES {VDD {C0 C1 C2} Q {C0 C1 C2} QB {C1 C2} VSS {C1 C2} SB {C0 C1 C2} OPI {C0 C1 C2} OP {C0 C1 C2} DP {C0 C1} CLKC {C1 C2}}

# ================================================================ buffers and SR latch (outer)
# buffers: M22 (SB, gate OPI) and M20 (OPI, gate OP) on VSS; M21, M19 above them on VDD
set xb [expr {$SPX0 - 0.3 - 1.97}]
mpair n $xb $yN 0.42 0.15 0.84 {SB VSS OPI} {OPI OP} C0 C1
mpair p $xb $yP 0.84 0.25 0.84 {SB VDD OPI} {OPI OP} C1 C2
# NAND (Q side): M13 (Q, gate QB) over M14 (gate SB) to VSS; M11 (gate SB), M12 (gate QB) to VDD
set xn [expr {$xb - 1.0 - 1.97}]
mpair n $xn $yN 1 0.15 0.84 {Q NQ1 VSS} {QB SB} C0 C1
mpair p $xn $yP 1 0.25 0.84 {VDD Q VDD} {SB QB} C1 C2
if {$xn - $XR1 < 0.9} { error "NAND island too near the ring: $xn" }

# ---- wells and guard rings
ring p $XR1 $YR $XR2 [expr {$YRT + 0.29}]
R nwell [expr {$XR1 - 0.2}] $YNW [expr {$XR2 + 0.2}] [expr {$YNRT + 0.29 + 0.2}]
ring n $XR1 $YNR $XR2 [expr {$YNRT + 0.29}]

# ---- spines (metal3): join a net's tracks in each channel it has on its side
set k 0
foreach {net chs} $SPINES {
    set xl [expr {$SPX0 + 0.8*$k}]
    foreach side {L R} x [list $xl [mx $xl]] n [list $net [twin $net]] {
        set ys {}
        foreach c $chs {
            set t [ty $c$side $n]
            V2 $x $t
            use $c$side $n $x
            lappend ys $t
        }
        set ys [lsort -real $ys]
        R m3 [expr {$x-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$x+0.2}] [expr {[lindex $ys end]+0.2}]
    }
    incr k
}
# the rings take their supply where the supply tracks cross their sides
foreach {c net} {C0 VSS C1 VSS C2 VDD} {
    V1 [expr {$XR1 + 0.145}] [ty ${c}L $net]; use ${c}L $net [expr {$XR1 + 0.145}]
    V1 [expr {$XR2 - 0.145}] [ty ${c}R $net]; use ${c}R $net [expr {$XR2 - 0.145}]
}

# ---- shields: a VSS line on metal3 between the tail's gate (CLKC) and the pair's outer (INP) finger on
# each side, from the VSS track of C0 to that of C1; without it the extraction gave INP 0.36 fF more
# coupling to CLKC than INN (the tail's gate stack beside the outer fingers only).
foreach xs [list [expr {$xp1 - 0.35}] [mx [expr {$xp1 - 0.35}]]] {
    set side [expr {$xs < $XC ? "L" : "R"}]
    set y0 [ty C0$side VSS]
    set y1 [ty C1$side VSS]
    V2 $xs $y0; use C0$side VSS $xs
    V2 $xs $y1; use C1$side VSS $xs
    R m3 [expr {$xs-0.2}] [expr {$y0-0.2}] [expr {$xs+0.2}] [expr {$y1+0.2}]
}

# ---- DP / DN twist at the centre line: DP (track 6 on the left) rises on metal3 at XC to track 8 on
# the right; DN leaves track 8 at XC - 0.75, crosses over DP's riser on metal4 and drops to track 6 at
# XC + 0.75. Each of DP and DN thus lies below TL on one side and above it on the other, and the pair's
# outer (DP) and inner (DN) strips drop to equal depths. DN's track on the left is carried out to the
# mirror image of DP's on the right.
set yd6 [ty C0L DP]
set yd8 [ty C0L DN]
V2 $XC $yd6
V2 $XC $yd8
R m3 [expr {$XC-0.2}] [expr {$yd6-0.2}] [expr {$XC+0.2}] [expr {$yd8+0.2}]
use C0L DP $XC
use C0R DP $XC
set xc1 [expr {$XC - 0.75}]
set xb1 [expr {$XC + 0.75}]
V2 $xc1 $yd8
V3 $xc1 $yd8
R m3 [expr {$xc1-0.2}] [expr {$yd8-0.35}] [expr {$xc1+0.2}] [expr {$yd8+0.35}]
R m4 [expr {$xc1-0.165}] [expr {$yd8-0.165}] [expr {$xb1+0.165}] [expr {$yd8+0.165}]
V3 $xb1 $yd8
R m3 [expr {$xb1-0.2}] [expr {$yd6-0.2}] [expr {$xb1+0.2}] [expr {$yd8+0.2}]
V2 $xb1 $yd6
use C0L DN $xc1
use C0R DN $xb1
# DN has no metal2 over the twist (1.5 um); its left track runs that much beyond the mirror image of DP's
# right one, and TL runs as far on both sides, so that DP and DN see equal lengths of TL and of metal2.
set xe [expr {$xp1 + 0.145 - 1.5}]
use C0L DN $xe
use C0L TL $xe
use C0R TL [mx $xe]

# ================================================================ the tracks themselves
# side nets: one track a half. Crossing nets: one track over both halves; a crossing twin's track also
# covers the mirror image of its twin's, so OP and ON (and DP DN, Q QB, INP INN) carry equal wire.
foreach c {C0 C1 C2} {
    foreach side {L R} {
        foreach net [lrange $CH($c$side) 1 end] {
            if {[lsearch -exact $CROSS($c) $net] >= 0 || ![info exists TR($c$side,$net)]} continue
            set xs [lsort -real $TR($c$side,$net)]
            set t [ty $c$side $net]
            R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.16}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.16}]
        }
    }
    foreach net $CROSS($c) {
        set xs {}
        foreach side {L R} { if {[info exists TR($c$side,$net)]} { lappend xs {*}$TR($c$side,$net) } }
        set SPAN($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach net $CROSS($c) {
        lassign $SPAN($c,$net) a b
        lassign $SPAN($c,[twin $net]) ta tb
        set a [expr {min($a, [mx $tb])}]
        set b [expr {max($b, [mx $ta])}]
        set t [ty ${c}L $net]
        R m2 [expr {$a-0.2}] [expr {$t-0.16}] [expr {$b+0.2}] [expr {$t+0.16}]
        set SPAN2($c,$net) [list $a $b]
    }
}

# ================================================================ labels: every port in the subcircuit's order
set PORTS {VDD C2 VSS C0 INP C1 INN C1 CLKC C1 Q C2 QB C2}
set i 1
foreach {net c} $PORTS {
    lassign $SPAN2($c,$net) a b
    set x [expr {($a + $b)/2.0}]
    set t [ty ${c}L $net]
    box values [q $x]um [q $t]um [q $x]um [q $t]um
    label $net c metal2
    port make $i
    incr i
}

select top cell
puts "pulsdm_comp bounding box (um): [box values]"
# written from inside the folder, so that the cell keeps its name
set here [pwd]
cd $out
save pulsdm_comp
gds write pulsdm_comp
cd $here
quit -noprompt
