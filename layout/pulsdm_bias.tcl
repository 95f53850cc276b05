# pulsdm_bias: the bias drawn by hand on sky130A (one flat cell, every shape painted here).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsdm_bias.tcl
# writes build/layout/pulsdm_bias.mag and .gds (LAYOUT_OUT overrides the folder).
#
# Floor plan (um, origin lower left):
#   y 2..52     COCM (VOCM) and CCMI (VCMI), 50 x 50 MIMs on one VSS bottom plate; their top plates leave
#               sideways on metal4 (COCM to the left, CCMI to the right), so nothing passes over or under them
#   y 55..95    res_high_po bars, 0.35 wide at 2 um pitch, horizontal: dummy, RD1..RD16 (divider, 112 um
#               each, a serpentine), dummy; then dummy, RB (56 um, one piece), dummy. Dummies tie to VSS.
#   y 98..142   the transistors: two device rows, each with a routing channel below it and above it,
#               N (NMOS) in a p-tap ring, P (PMOS) in an n-well with an n-tap ring; N opens with the
#               constant-gm core MN2 MN2 MN1 MN2 MN2 (common centroid, one island each, dummy poly at the ends)
#   right       spine (metal3) joining the channels of a net; CX (start-up, 10 x 10) beside the P row;
#               risers (metal4) from the resistors and MIMs into the channels, outside the MIMs and bars
# Routing layers: metal1 stubs from source/drain strips down to the channel below; metal3 stubs from gates
# up to the channel above; metal2 channel tracks; metal3 spine; metal4 risers.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pulsdm_bias
box values -20um -20um 400um 400um
erase
erase labels

# ---------------------------------------------------------------- kit devices (layout/devices.tcl)
source [file join [file dirname [info script]] devices.tcl]

# kit-device procedure, candidate for layout/devices.tcl
# one horizontal res_high_po bar, 0.35 wide: body xa..xb at height y, a 2.16 um contact head at each end
# (metal1 over the head, the head's centre at xa - 1.08 and xb + 1.08)
proc rbar {xa xb y} {
    R ppolyres $xa [expr {$y-0.175}] $xb [expr {$y+0.175}]
    foreach {h1 h2} [list [expr {$xa-2.16}] $xa $xb [expr {$xb+2.16}]] {
        R xpc $h1 [expr {$y-0.175}] $h2 [expr {$y+0.175}]
        R mcon [expr {$h1+0.085}] [expr {$y-0.095}] [expr {$h2-0.085}] [expr {$y+0.095}]
        R m1 [expr {$h1+0.025}] [expr {$y-0.125}] [expr {$h2-0.025}] [expr {$y+0.125}]
    }
}

# ================================================================ decoupling MIMs
# COCM (top VOCM) and CCMI (top VCMI): capm 50 x 50, bottom plates (VSS) joined by metal3 between them.
set MS 50.0
set MY 2.0
set XCO 2.0
set XCC 55.0
mim $XCO $MY $MS
mim $XCC $MY $MS
R m3 [expr {$XCO+$MS}] [expr {$MY+1.0}] $XCC [expr {$MY+$MS-1.0}]
# the VSS strap (metal2) on the left: takes the plates by a metal3 tab, the resistor dummies, and the p-tap ring
set XST -5.5
R m3 [expr {$XST-0.3}] [expr {$MY+2.0}] [expr {$XCO-0.2}] [expr {$MY+4.0}]
V2 $XST [expr {$MY+3.0}]
# top-plate tabs (metal4) to the risers beside the field, at mid height
set XR_VOCM -4.0
set XR_VCMI 120.9
set ytab [expr {$MY + $MS/2.0}]
R m4 [expr {$XR_VOCM-0.4}] [expr {$ytab-1.0}] [expr {$XCO+1.0}] [expr {$ytab+1.0}]
R m4 [expr {$XCC+$MS-1.0}] [expr {$ytab-1.0}] [expr {$XR_VCMI+0.4}] [expr {$ytab+1.0}]

# ================================================================ res_high_po bars
# Bar k at y = YB + 2k: k = 0 dummy, 1..16 RD1..RD16, 17 dummy, 18 dummy, 19 RB, 20 dummy.
# Serpentine: RD1's right end is DT; RDk and RDk+1 join on the left for k odd, on the right for k even,
# so VOCM_R (8/9) is a right-hand join, VCMI_R (11/12) a left-hand one, and RD16's free end is on the right,
# where it joins the dummy above it (VSS). RB: left end to the dummy below it (VSS), right end VR.
set YB 55.0
set XBA 1.16
set XBB [expr {$XBA + 111.84}]   ;# Magic extracts L = body + 0.16: 112
set XRA [expr {$XBB - 55.84}]    ;# RB: L 56
proc by {k} { global YB; return [expr {$YB + 2.0*$k}] }
for {set k 0} {$k <= 17} {incr k} { rbar $XBA $XBB [by $k] }
for {set k 18} {$k <= 20} {incr k} { rbar $XRA $XBB [by $k] }
# joins (metal1 across two heads)
proc rjoin {side xa xb k1 k2} {
    if {$side eq "l"} { set x1 [expr {$xa-1.6}]; set x2 [expr {$xa-0.6}] } else { set x1 [expr {$xb+0.6}]; set x2 [expr {$xb+1.6}] }
    R m1 $x1 [expr {[by $k1]-0.125}] $x2 [expr {[by $k2]+0.125}]
}
for {set k 1} {$k <= 16} {incr k} {
    rjoin [expr {$k % 2 ? "l" : "r"}] $XBA $XBB $k [expr {$k+1}]
}
rjoin l $XRA $XBB 18 19
# dummies: both heads on VSS, by a metal2 line along the bar from the strap
foreach {k xa} [list 0 $XBA 17 $XBA 18 $XRA 20 $XRA] {
    set y [by $k]
    V1 [expr {$xa-1.08}] $y
    V1 [expr {$XBB+1.08}] $y
    R m2 [expr {$XST-0.25}] [expr {$y-0.16}] [expr {$XBB+1.24}] [expr {$y+0.16}]
}
set YRING 97.5
R m2 [expr {$XST-0.25}] [expr {$MY+2.7}] [expr {$XST+0.25}] [expr {$YRING+0.76}]
# terminals: a via1 on the head or join, a metal2 stub to the riser's foot (via2, via3, 0.6 um metal3 pad: met3.6)
set XR_DT 117.0
set XR_VOCMR 118.3
set XR_VR 119.6
set XR_VCMIR -2.5
set TERMS [list DT $XR_DT [expr {$XBB+1.08}] [by 1] \
                VOCM_R $XR_VOCMR [expr {$XBB+1.1}] [expr {[by 8]+1.0}] \
                VR $XR_VR [expr {$XBB+1.08}] [by 19] \
                VCMI_R $XR_VCMIR [expr {$XBA-1.1}] [expr {[by 11]+1.0}]]
foreach {net xr xh y} $TERMS {
    V1 $xh $y
    if {$xr > $xh} { R m2 [expr {$xh-0.16}] [expr {$y-0.16}] [expr {$xr+0.2}] [expr {$y+0.16}] } \
    else           { R m2 [expr {$xr-0.2}] [expr {$y-0.16}] [expr {$xh+0.16}] [expr {$y+0.16}] }
    V2 $xr $y
    V3 $xr $y
    R m3 [expr {$xr-0.3}] [expr {$y-0.3}] [expr {$xr+0.3}] [expr {$y+0.3}]
    set FOOT($net) $y
}

# ================================================================ transistors
# Two device rows: N (the constant-gm core, the follower tails and mirrors, the lvt follower pair MA1/MA2,
# the small NMOS) and P (the PMOS mirrors from VPB, the lvt follower pair MB1/MB2, the mirror MA3/MA4, the
# small PMOS). Channel below each row: its strips; above: its gates. The core's gate lines VPB and VNB are
# kept apart (VPB beside VDD or a quiet net, VNB beside VSS or a quiet net), here and on the spine.
set CH(CA) {0 VSS VNB VR TA MB VCMI SN MA VOCM X PDB VPB}
set CH(CB) {0 VNB MB X VOCM_R VOCM PDB PD}
set CH(CC) {0 VPB VDD IB2 IB1 VNB TB MB VCMI MA VOCM PDB X DT}
set CH(CD) {0 VPB PD VCMI_R VCMI MA PDB}

set XA 2.0         ;# first island
set GAP 1.0        ;# between islands
set YR $YRING      ;# p-tap ring, lower side
lset CH(CA) 0 [expr {$YR + 0.9}]
set yN [expr {[chtop CA] + 0.45}]
lset CH(CB) 0 [expr {$yN + 8.0 + 1.6}]
set YRT [expr {[chtop CB] + 0.3}]            ;# p-tap ring, upper side (outer edge = YRT + 0.29)
set YNW [expr {$YRT + 0.29 + 0.6}]           ;# n-well lower edge
set YNR [expr {$YNW + 0.2}]                  ;# n-tap ring, lower side
lset CH(CC) 0 [expr {$YNR + 0.29 + 0.3}]
set yP [expr {[chtop CC] + 0.45}]
lset CH(CD) 0 [expr {$yP + 10.0 + 1.7}]
set YNRT [expr {[chtop CD] + 0.3}]           ;# n-tap ring, upper side

# ---- N: MN2a MN2b MN1 MN2c MN2d, one W 4 L 4 island each at equal spacing (common centroid: the four MN2
# units average to MN1's place), dummy poly at both ends; MN5; MB3/MB4 on a shared source; MS1;
# MA1/MA2 (lvt, shared tail TA, dummy poly at both ends); MS3, MS2; the PD pull-downs
set x $XA
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yN 4
foreach st {{VR VPB} {VR VPB} {VSS VNB} {VPB VR} {VPB VR}} {
    set xe [mos n $x $yN 4 4 4.29 $st {VNB} CA CB]
    set x [expr {$xe + $GAP}]
}
dpoly [expr {$xe+0.1}] [expr {$xe+0.6}] $yN 4
set x [expr {$xe + 1.6}]
# MN5 (VOCM follower tail); MB3 | MB4 (VCMI follower mirror)
set x [expr {[mos n $x $yN 4 4 4.29 {VSS TA} {VNB} CA CB] + 1.6}]
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yN 4
set xe [mos n $x $yN 4 4 4.29 {MB VSS VCMI} {MB MB} CA CB]
dpoly [expr {$xe+0.1}] [expr {$xe+0.6}] $yN 4
set x [expr {$xe + 1.6}]
# MS1: the start-up pull on VPB, gate on the start-up node X
set x [expr {[mos n $x $yN 0.42 4 4.29 {VPB SN} {X} CA CB] + 3.1}]
dpoly [expr {$x-1.1}] [expr {$x-0.1}] $yN 8
# MA1 | MA2
set xe [mos nlvt $x $yN 8 1 1.29 {MA TA VOCM} {VOCM_R VOCM} CA CB]
dpoly [expr {$xe+0.1}] [expr {$xe+1.1}] $yN 8
set x [expr {$xe + 3.1}]
# MS3, MS2; MI2 | MPD2, MA6 | MB5, MB6 (PD pull-downs)
set x [expr {[mos n $x $yN 1 1 1.29 {X VSS} {VNB} CA CB] + $GAP}]
set x [expr {[mos n $x $yN 0.42 1 1.29 {SN VSS} {PDB} CA CB] + $GAP}]
set x [expr {[mos n $x $yN 0.42 0.5 0.84 {PDB VSS VNB} {PD PD} CA CB] + $GAP}]
set x [expr {[mos n $x $yN 0.42 0.5 0.84 {VOCM VSS MB} {PD PD} CA CB] + $GAP}]
set XN [mos n $x $yN 0.42 0.5 0.84 {VCMI VSS} {PD} CA CB]

# ---- P: the mirrors from VPB, W 6 L 8: MPO2 MP4 | MP3 MPO1 (MP4 and MP3 face each other across the gap,
# each pair on a shared VDD source) | MP5, dummy poly at the ends; MB1/MB2 (lvt, shared tail TB);
# MA3/MA4 (shared source); the small PMOS
set x $XA
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yP 6
# MPO2 | MP4, MP3 | MPO1, MP5
set x [expr {[mos p $x $yP 6 8 8.29 {IB2 VDD VNB} {VPB VPB} CC CD] + $GAP}]
set x [expr {[mos p $x $yP 6 8 8.29 {VPB VDD IB1} {VPB VPB} CC CD] + $GAP}]
set xe [mos p $x $yP 6 8 8.29 {VDD TB} {VPB} CC CD]
dpoly [expr {$xe+0.1}] [expr {$xe+0.6}] $yP 6
set x [expr {$xe + 3.1}]
dpoly [expr {$x-1.1}] [expr {$x-0.1}] $yP 10
# MB1 | MB2
set xe [mos plvt $x $yP 10 1 1.29 {MB TB VCMI} {VCMI_R VCMI} CC CD]
dpoly [expr {$xe+0.1}] [expr {$xe+1.1}] $yP 10
set x [expr {$xe + 2.6}]
dpoly [expr {$x-0.6}] [expr {$x-0.1}] $yP 4
# MA3 | MA4
set xe [mos p $x $yP 4 4 4.29 {MA VDD VOCM} {MA MA} CC CD]
dpoly [expr {$xe+0.1}] [expr {$xe+0.6}] $yP 4
set x [expr {$xe + 1.6}]
# MI1 | MPD1, MA5, MS4, MPD3
set x [expr {[mos p $x $yP 0.42 0.5 0.84 {PDB VDD VPB} {PD PDB} CC CD] + $GAP}]
set x [expr {[mos p $x $yP 0.42 0.5 0.84 {MA VDD} {PDB} CC CD] + $GAP}]
set x [expr {[mos p $x $yP 0.42 1 1.29 {X VDD} {PDB} CC CD] + $GAP}]
set XP [mos p $x $yP 2 0.5 0.84 {DT VDD} {PD} CC CD]

# ---- wells and guard rings
set XRR [expr {max($XN, $XP) + 1.5}]
ring p 0.6 $YR $XRR [expr {$YRT + 0.29}]
R nwell 0.4 $YNW [expr {$XRR + 0.2}] [expr {$YNRT + 0.29 + 0.2}]
ring n 0.6 $YNR $XRR [expr {$YNRT + 0.29}]
# the VSS strap meets the p-tap ring's left side
R m2 [expr {$XST-0.25}] [expr {$YR+0.44}] 0.905 [expr {$YR+0.76}]
V1 0.745 [expr {$YR+0.6}]

# ================================================================ CX, beside the P row
set XS0 [expr {$XRR + 2.0}]                  ;# first spine line
set SPINE {VPB MB VNB VCMI MA VOCM X PDB PD}
set XCX [expr {$XS0 + 0.9*[llength $SPINE] + 2.0}]
set YCX [expr {[chtop CC] + 2.0}]
if {$XCX + 12.0 > $XR_DT} { error "CX at $XCX reaches the risers" }
mim $XCX $YCX 10.0
# bottom plate (VDD): metal3 tab down, via3 below the capm; top plate (X): metal4 tab down
R m3 [expr {$XCX+6.0}] [expr {$YCX-2.0}] [expr {$XCX+8.0}] $YCX
V3 [expr {$XCX+7.0}] [expr {$YCX-1.4}]

# ================================================================ risers (metal4) into the channels
# net x yfoot channel: a riser lands on its net's track with via3 and, 0.45 to the right, via2.
set RISERS [list DT $XR_DT $FOOT(DT) CC  VOCM_R $XR_VOCMR $FOOT(VOCM_R) CB  VR $XR_VR $FOOT(VR) CA \
                 VCMI_R $XR_VCMIR $FOOT(VCMI_R) CD  VOCM $XR_VOCM $ytab CA  VCMI $XR_VCMI $ytab CA \
                 X [expr {$XCX+2.5}] [expr {$YCX+1.0}] CC  VDD [expr {$XCX+7.0}] [expr {$YCX-1.4}] CC]
foreach {net x y0 c} $RISERS {
    set t [ty $c $net]
    R m4 [expr {$x-0.4}] [expr {min($y0,$t)-0.4}] [expr {$x+0.4}] [expr {max($y0,$t)+0.4}]
    V3 $x $t
    R m3 [expr {$x-0.19}] [expr {$t-0.165}] [expr {$x+0.615}] [expr {$t+0.165}]
    V2 [expr {$x+0.45}] $t
    use $c $net $x
    use $c $net [expr {$x+0.45}]
}

# ================================================================ spine (metal3) joining a net's channels
set k 0
foreach net $SPINE {
    set xs [expr {$XS0 + 0.9*$k}]
    set ys {}
    foreach c {CA CB CC CD} {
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
foreach {c net} {CA VSS CC VDD} { V1 [expr {$XRR-0.145}] [ty $c $net]; use $c $net [expr {$XRR-0.145}] }

# ================================================================ the tracks themselves
foreach key [array names TR] {
    lassign [split $key ,] c net
    set xs [lsort -real $TR($key)]
    set t [ty $c $net]
    R m2 [expr {[lindex $xs 0]-0.2}] [expr {$t-0.16}] [expr {[lindex $xs end]+0.2}] [expr {$t+0.16}]
}

# ================================================================ labels: every port, in the subcircuit's order,
# and the inner net a bench probes: VR, the top of RB, whose voltage benches/wakeup.sp reads as the core's current
set PORTS {VDD VSS PD IB1 IB2 VOCM VCMI}
set PROBES {VR}
set LABEL_CHANNELS {CA CB CC CD}
set i 1
foreach p $PORTS { labelnet $p $i $LABEL_CHANNELS; incr i }
foreach p $PROBES { labelnet $p 0 $LABEL_CHANNELS }

select top cell
puts "pulsdm_bias bounding box (um): [box values]"
# written from inside the folder, so that the cell keeps its name
set here [pwd]
cd $out
save pulsdm_bias
gds write pulsdm_bias
cd $here
quit -noprompt
