# pulsdm_clkgen: the clock generator drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_clkgen.tcl
# writes build/layout/pulsdm_clkgen.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Logic sized for its edges, no matching (architecture, Drawn views): one NMOS row in a p-tap ring and one
# PMOS row in an n-well with an n-tap ring, signal left to right in the schematic's order, one group a
# function, each group followed by a bay of metal3 spines:
#
#   top edge:  P1 P1B P1D P1DB CLKC | P2 P2B P2D P2DB | DACPB DACP DACNB DACN   (metal3, to the integrators)
#   n-tap ring, n-well     C2: PMOS gates
#                          PMOS row:  A | B | phase 1 | phase 2 | D1 | D2
#   p-tap ring             C1: NMOS gates and PMOS strips
#                          NMOS row:  A | B | phase 1 | phase 2 | D1 | D2
#                          C0: NMOS strips
#   bottom edge: CLK EN PD (bay A), Q QB (bay D2)   (metal3)
#
# A: PD inverter, CLK inverter (CKB), EN latch (transmission gates MT1/MT2, NAND ML1, inverter ML2);
# B: clock gate (NAND MG1, inverter MG2); phase 1: NOR MN1, pre-driver MD1, P1/P1B drivers, CLKC's driver,
# the slow stage MS1 with its gate capacitor MS1C, the P1D NAND, the P1DB inverter; phase 2 the same;
# D1: the DAC-enable latch (RBD gate MR1, NANDs MR2 MR3); D2: the DAC-select NAND3s and their inverters.
# Devices of one size and kind side by side share diffusion where the netlist allows (NAND and NOR stacks,
# inverters on a common supply strip). Routing: metal1 stubs from strips down to the channel below the row,
# metal3 stubs from gates up to the channel above, metal2 tracks, metal3 spines in the bays. A channel is
# cut into one segment a group (C0A, C1A, ...): nets used by one group only have tracks in its segment,
# which run on into the bay after it; nets that cross groups (GL) hold the same track in every segment.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pulsdm_clkgen
box values -20um -20um 300um 100um
erase
erase labels

# ---------------------------------------------------------------- kit devices (layout/devices.tcl)
source [file join [file dirname [info script]] devices.tcl]

# ---------------------------------------------------------------- the rows: one group a function
# island: {kind W L P strips gates}; L 0.15 (n) and 0.25 (p) on a 0.84 um pitch, the slow stages (L 4) and
# the gate capacitors (L 3) on L + 0.29
set SEGS {A B P1 P2 D1 D2}
set NROW(A) {
    {n 0.42 0.15 0.84 {PDB VSS CKB} {PD CLK}}
    {n 0.42 0.15 0.84 {EN X ENL} {CKB CLK}}
    {n 0.84 0.15 0.84 {ENLB ML1_x VSS} {X PDB}}
    {n 0.42 0.15 0.84 {VSS ENL} {ENLB}}
}
set PROW(A) {
    {p 0.84 0.25 0.84 {PDB VDD CKB} {PD CLK}}
    {p 0.42 0.25 0.84 {EN X ENL} {CLK CKB}}
    {p 0.84 0.25 0.84 {VDD ENLB VDD ENL} {PDB X ENLB}}
}
set NROW(B) {
    {n 0.84 0.15 0.84 {GB MG1_x VSS} {CLK ENL}}
    {n 0.42 0.15 0.84 {VSS G} {GB}}
}
set PROW(B) {
    {p 0.84 0.25 0.84 {VDD GB VDD G} {ENL CLK GB}}
}
foreach k {1 2} o {2 1} g {GB G} {
    set NROW(P$k) [list \
        [list n 0.42 0.15 0.84 "VSS N$k VSS" "$g P${o}D"] \
        [expr {$k == 1 ? {n 0.84 0.15 0.84 {N1B VSS CLKC} {N1 N1B}} : {n 0.84 0.15 0.84 {N2B VSS} {N2}}}] \
        [list n 1 0.15 0.84 "P$k VSS P${k}B" "N${k}B N$k"] \
        [list n 0.42 4 4.29 "S$k VSS" "N$k"] \
        [list n 3 3 3.29 "VSS VSS" "S$k"] \
        [list n 2 0.15 0.84 "P${k}D MP${k}D_x VSS" "N${k}B S$k"] \
        [list n 1 0.15 0.84 "VSS P${k}DB" "P${k}D"]]
    set PROW(P$k) [list \
        [list p 1.68 0.25 0.84 "VDD MN${k}_x N$k" "$g P${o}D"] \
        [expr {$k == 1 ? {p 1.68 0.25 0.84 {N1B VDD CLKC} {N1 N1B}} : {p 1.68 0.25 0.84 {N2B VDD} {N2}}}] \
        [list p 2.5 0.25 0.84 "P$k VDD P${k}B" "N${k}B N$k"] \
        [list p 0.42 4 4.29 "S$k VDD" "N$k"] \
        [list p 2.5 0.25 0.84 "VDD P${k}D VDD P${k}DB" "S$k N${k}B P${k}D"]]
}
set NROW(D1) {
    {n 0.42 0.15 0.84 {VSS RBD} {PD}}
    {n 0.84 0.15 0.84 {RBD MR1_y VSS} {CLK ENLB}}
    {n 0.84 0.15 0.84 {DEN MR2_x VSS MR3_x DENB} {N1B DENB DEN RBD}}
}
set PROW(D1) {
    {p 1.68 0.25 0.84 {RBD MR1_x VDD MR1_x} {PD CLK ENLB}}
    {p 0.84 0.25 0.84 {VDD DEN VDD DENB VDD} {N1B DENB DEN RBD}}
}
set NROW(D2) {
    {n 2.5 0.15 0.84 {DACPB MAP_x1 MAP_x2 VSS MAN_x2 MAN_x1 DACNB} {P2D Q DEN DEN QB P2D}}
    {n 0.84 0.15 0.84 {DACP VSS DACN} {DACPB DACNB}}
}
set PROW(D2) {
    {p 1.68 0.25 0.84 {DACPB VDD DACPB VDD DACNB VDD DACNB} {P2D Q DEN DEN QB P2D}}
    {p 1.68 0.25 0.84 {DACP VDD DACN} {DACPB DACNB}}
}

# ---------------------------------------------------------------- channels
# GL: nets that cross groups (one track over every segment); LO: each group's own nets. In each phase the
# nets that move with N (N, P, CLKC, PD) lie apart from those that move against it (NB, PB, S, PDB), on
# the tracks and in the bay (with N1 beside N1B the extraction gave 10.2 fF between them, and at tt a
# non-overlap of 27.3 ns against the schematic's 22.1).
set GL(C0) {VSS}
set GL(C1) {VDD PD CLK ENLB ENL GB G P2D P1D N1B DEN}
set GL(C2) {VDD PD CLK ENLB GB P2D P1D N1B DEN}
array set LO {
    C0,A {PDB CKB EN X ENL ENLB ML1_x}   C1,A {CKB X PDB EN}   C2,A {CKB PDB X}
    C0,B {GB MG1_x G}                    C1,B {}               C2,B {ENL}
    C0,P1 {N1 P1 CLKC P1D MP1D_x P1DB P1B S1 N1B}   C1,P1 {N1 P1 CLKC MN1_x P1DB P1B S1}   C2,P1 {S1 N1}
    C0,P2 {N2 P2 P2D MP2D_x P2DB P2B S2 N2B}        C1,P2 {N2 P2 MN2_x P2DB P2B S2 N2B}    C2,P2 {N2B S2 G N2}
    C0,D1 {RBD MR1_y DEN MR2_x MR3_x DENB}          C1,D1 {DENB RBD MR1_x}                 C2,D1 {DENB RBD}
    C0,D2 {DACPB MAP_x1 MAP_x2 MAN_x2 MAN_x1 DACNB DACP DACN}  C1,D2 {Q QB DACPB DACNB DACP DACN}  C2,D2 {Q QB DACPB DACNB}
}
proc nchan {c} {
    global GL LO SEGS
    set m 0
    foreach s $SEGS { set m [expr {max($m, [llength $LO($c,$s)])}] }
    return [expr {[llength $GL($c)] + $m}]
}
proc setbase {c y} {
    global CH GL LO SEGS
    foreach s $SEGS { set CH($c$s) [concat $y $GL($c) $LO($c,$s)] }
}

# ---------------------------------------------------------------- floor plan (um, origin lower left)
set NMAX 3.0                                 ;# tallest NMOS island (MS1C)
set PMAX 2.5                                 ;# tallest PMOS island
set YBOT 0.0                                 ;# bottom edge (inputs)
set YR 0.8                                   ;# p-tap ring, lower side
setbase C0 [expr {$YR + 0.9}]
set yN [expr {[lindex $CH(C0A) 0] + 0.5*[nchan C0] + 0.45}]
setbase C1 [expr {$yN + $NMAX + 1.6}]
set YRT [expr {[lindex $CH(C1A) 0] + 0.5*[nchan C1] + 0.3}]   ;# p-tap ring, upper side
set YNW [expr {$YRT + 0.29 + 0.6}]           ;# n-well lower edge
set YNR [expr {$YNW + 0.2}]                  ;# n-tap ring, lower side
set yP [expr {$YNR + 0.29 + 0.6}]
setbase C2 [expr {$yP + $PMAX + 1.7}]
set YNRT [expr {[lindex $CH(C2A) 0] + 0.5*[nchan C2] + 0.3}]  ;# n-tap ring, upper side
set YTOP [expr {$YNRT + 0.29 + 0.8}]         ;# top edge (outputs)

# ---------------------------------------------------------------- bays: spines {net channels end}
# channels the spine joins (0 1 2: C0 C1 C2 of the bay's group); end: bot (to the bottom edge), top, or -
array set BAY {
    A  {VDD {1 2} - PD {1 2} bot CLK {1 2} bot EN {0 1} bot CKB {0 1 2} - PDB {0 1 2} - X {0 1 2} - ENL {0 1} - ENLB {0 1 2} -}
    B  {ENL {1 2} - GB {0 1 2} - G {0 1} -}
    P1 {N1 {0 1 2} - P1 {0 1} top CLKC {0 1} top P1D {0 1 2} top P1DB {0 1} top P1B {0 1} top S1 {0 1 2} - N1B {0 1 2} -}
    P2 {G {1 2} - N2 {0 1 2} - P2 {0 1} top P2D {0 1 2} top P2DB {0 1} top P2B {0 1} top S2 {0 1 2} - N2B {0 1 2} -}
    D1 {RBD {0 1 2} - DENB {0 1 2} - DEN {0 1 2} -}
    D2 {Q {1 2} bot QB {1 2} bot DACPB {0 1 2} top DACP {0 1} top DACNB {0 1 2} top DACN {0 1} top}
}

# ================================================================ place the groups left to right
set XR1 0.6                                  ;# rings' left side
set GAP 0.8                                  ;# between islands in a row
set x [expr {$XR1 + 1.4}]
foreach s $SEGS {
    set xn $x
    foreach it $NROW($s) {
        lassign $it k w l p st g
        set xn [expr {[mos $k $xn $yN $w $l $p $st $g C0$s C1$s] + $GAP}]
    }
    set xp $x
    foreach it $PROW($s) {
        lassign $it k w l p st g
        set xp [expr {[mos $k $xp $yP $w $l $p $st $g C1$s C2$s] + $GAP}]
    }
    # the bay: spines 0.55 um from the islands, 0.8 um apart
    set xs [expr {max($xn, $xp) - $GAP + 0.55}]
    foreach {net chs end} $BAY($s) {
        set ys {}
        foreach i $chs {
            set t [ty C$i$s $net]
            V2 $xs $t
            use C$i$s $net $xs
            lappend ys $t
        }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {[lindex $ys end] + 0.2}]
        if {$end eq "bot"} { set y1 $YBOT; set PIN($net) [list $xs [expr {$YBOT + 0.2}]] }
        if {$end eq "top"} { set y2 $YTOP; set PIN($net) [list $xs [expr {$YTOP - 0.2}]] }
        R m3 [expr {$xs-0.2}] $y1 [expr {$xs+0.2}] $y2
        set xs [expr {$xs + 0.8}]
    }
    set x [expr {$xs - 0.8 + 0.55}]
}
set XR2 [expr {$x + 0.45}]                   ;# rings' right side

# ---- wells and guard rings
ring p $XR1 $YR $XR2 [expr {$YRT + 0.29}]
R nwell [expr {$XR1 - 0.2}] $YNW [expr {$XR2 + 0.2}] [expr {$YNRT + 0.29 + 0.2}]
ring n $XR1 $YNR $XR2 [expr {$YNRT + 0.29}]
# the rings take their supply where the supply tracks cross their sides
foreach {c net} {C0 VSS C2 VDD} {
    V1 [expr {$XR1 + 0.145}] [ty ${c}A $net]; use ${c}A $net [expr {$XR1 + 0.145}]
    V1 [expr {$XR2 - 0.145}] [ty ${c}D2 $net]; use ${c}D2 $net [expr {$XR2 - 0.145}]
}

# ================================================================ the tracks themselves
proc track {c net xs} {
    set xs [lsort -real $xs]
    set t [ty $c $net]
    R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.16}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.16}]
}
foreach c {C0 C1 C2} {
    foreach net $GL($c) {
        set xs {}
        foreach s $SEGS { if {[info exists TR($c$s,$net)]} { lappend xs {*}$TR($c$s,$net) } }
        if {[llength $xs]} { track ${c}A $net $xs }
    }
    foreach s $SEGS {
        foreach net $LO($c,$s) {
            if {![info exists TR($c$s,$net)]} { error "net $net has a track in $c$s but no stub" }
            track $c$s $net $TR($c$s,$net)
        }
    }
}

# ================================================================ labels: every port in the subcircuit's order
# VDD and VSS on their tracks; the inputs at the bottom edge, the outputs at the top edge (metal3); the
# slow-stage nodes S1 and S2 on their tracks
labelnet VDD 1 {C1A}
labelnet VSS 2 {C0A}
set i 3
foreach net {CLK EN PD Q QB P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACPB DACN DACNB CLKC} {
    lassign $PIN($net) xp yp
    box values [q $xp]um [q $yp]um [q $xp]um [q $yp]um
    label $net c metal3
    port make $i
    incr i
}
labelnet S1 0 {C0P1}
labelnet S2 0 {C0P2}

select top cell
puts "pulsdm_clkgen bounding box (um): [box values]"
# written from inside the folder, so that the cell keeps its name
set here [pwd]
cd $out
save pulsdm_clkgen
gds write pulsdm_clkgen
cd $here
quit -noprompt
