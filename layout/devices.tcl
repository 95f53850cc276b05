# devices.tcl: painting procedures for kit devices and their contacts, shared by the layout scripts
# (sourced by layout/pulsdm_<cell>.tcl). Kit devices only: a MOSFET island, a MIM unit, a tap ring or bar,
# vias and a dummy poly line, and rows of mirror twins (a device and its mirror image about the axis, in the
# order the script lists them); no other placement or routing is decided here. Units are um on a 5 nm grid.
#
# Channels: a script declares CH(name) = {base net net ...}; a track's centre is base + 0.25 + 0.5 * index.
# mos drops each strip and gate onto its net's track in a channel and records the stub's x in TR(ch,net);
# the script paints each track from its first stub to its last.

# ---------------------------------------------------------------- painting helpers (um, 5 nm grid)
proc q {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc V1 {x y} {
    R m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    R m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---------------------------------------------------------------- channels: metal2 tracks, 0.5 um pitch
# CH(name) = {base net net ...}; a track's centre is base + 0.25 + 0.5 * index. TR(ch,net) collects the
# x of every stub that lands on it; the tracks are painted last, from the first stub to the last.
proc ty {ch net} {
    global CH
    set i [lsearch -exact [lrange $CH($ch) 1 end] $net]
    if {$i < 0} { error "net $net has no track in channel $ch" }
    return [expr {[lindex $CH($ch) 0] + 0.25 + 0.5*$i}]
}
proc use {ch net x} {
    global TR
    lappend TR($ch,$net) $x
}
proc chtop {ch} {
    global CH
    return [expr {[lindex $CH($ch) 0] + 0.5*([llength $CH($ch)] - 1)}]
}

# ---------------------------------------------------------------- one island of MOS fingers
# kind n | nlvt | p | plvt; (x0, y0) lower left of the diffusion; strips: source/drain nets left to right;
# gates: one net a finger; P: strip pitch. Strips drop metal1 to channel sdch, or with link = y run metal1
# down to y (the strip of the complementary device below). Gates rise on metal3 to channel gch.
proc mos {kind x0 y0 W L P strips gates sdch gch {link ""}} {
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} { error "island at $x0 $y0: [llength $strips] strips for $nf fingers" }
    switch $kind {
        n    { set dt ndiff; set dc ndc; set gt nfet;    set pco 0.19 }
        nlvt { set dt ndiff; set dc ndc; set gt nfetlvt; set pco 0.19 }
        p    { set dt pdiff; set dc pdc; set gt pfet;    set pco 0.235 }
        plvt { set dt pdiff; set dc pdc; set gt pfetlvt; set pco 0.235 }
    }
    set yt [expr {$y0 + $W}]
    R $dt $x0 $y0 [expr {$x0 + 0.29 + $nf*$P}] $yt
    set i 0
    foreach g $gates {
        set xg [expr {$x0 + 0.145 + ($i + 0.5)*$P}]
        set hl [expr {$L/2.0}]
        set yc [expr {$yt + $pco}]
        R poly [expr {$xg-$hl}] [expr {$y0-0.13}] [expr {$xg+$hl}] [expr {$yc+0.25}]
        if {$L < 0.33} {
            R poly [expr {$xg-0.165}] [expr {$yc-0.08}] [expr {$xg+0.165}] [expr {$yc+0.25}]
            set cx1 [expr {$xg-0.085}]; set cx2 [expr {$xg+0.085}]
            set lx1 [expr {$xg-0.165}]; set lx2 [expr {$xg+0.165}]
        } else {
            set cx1 [expr {$xg-$hl+0.08}]; set cx2 [expr {$xg+$hl-0.08}]
            set lx1 [expr {$xg-$hl}]; set lx2 [expr {$xg+$hl}]
        }
        R $gt [expr {$xg-$hl}] $y0 [expr {$xg+$hl}] $yt
        R li $lx1 $yc $lx2 [expr {$yc+0.17}]
        R pc $cx1 $yc $cx2 [expr {$yc+0.17}]
        R mcon $cx1 $yc $cx2 [expr {$yc+0.17}]
        R m1 [expr {$cx1-0.06}] [expr {$yc-0.03}] [expr {$cx2+0.06}] [expr {$yc+0.2}]
        # gate via stack: via1 0.55 above the contact, via2 0.45 higher, metal3 up to the track
        set yv [expr {$yc + 0.085 + 0.55}]
        R m1 [expr {$xg-0.16}] [expr {$yc-0.03}] [expr {$xg+0.16}] [expr {$yv+0.16}]
        V1 $xg $yv
        R m2 [expr {$xg-0.185}] [expr {$yv-0.16}] [expr {$xg+0.185}] [expr {$yv+0.45}]
        V2 $xg [expr {$yv+0.45}]
        set t [ty $gch $g]
        R m3 [expr {$xg-0.165}] [expr {$yv+0.285}] [expr {$xg+0.165}] [expr {$t+0.165}]
        V2 $xg $t
        use $gch $g $xg
        incr i
    }
    set j 0
    foreach s $strips {
        set xs [expr {$x0 + 0.145 + $j*$P}]
        R li [expr {$xs-0.085}] [expr {$y0-0.02}] [expr {$xs+0.085}] [expr {$yt+0.02}]
        R $dc [expr {$xs-0.085}] [expr {$y0+0.06}] [expr {$xs+0.085}] [expr {$yt-0.06}]
        R mcon [expr {$xs-0.085}] [expr {$y0+0.06}] [expr {$xs+0.085}] [expr {$yt-0.06}]
        R m1 [expr {$xs-0.115}] $y0 [expr {$xs+0.115}] $yt
        if {$link ne ""} {
            R m1 [expr {$xs-0.115}] $link [expr {$xs+0.115}] $y0
        } else {
            set t [ty $sdch $s]
            R m1 [expr {$xs-0.115}] [expr {$t-0.16}] [expr {$xs+0.115}] $y0
            V1 $xs $t
            use $sdch $s $xs
        }
        incr j
    }
    return [expr {$x0 + 0.29 + $nf*$P}]
}

# dummy poly line beside an island's end finger (off the diffusion, floating): x1..x2, over y0..y0+W
proc dpoly {x1 x2 y0 W} { R poly $x1 [expr {$y0-0.13}] $x2 [expr {$y0+$W+0.13}] }

# ---------------------------------------------------------------- tap ring (guard ring), outer box given
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    R $d $x1 $y1 $x2 [expr {$y1+0.29}]
    R $d $x1 [expr {$y2-0.29}] $x2 $y2
    R $d $x1 $y1 [expr {$x1+0.29}] $y2
    R $d [expr {$x2-0.29}] $y1 $x2 $y2
    R li [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y1+0.23}]
    R li [expr {$x1+0.06}] [expr {$y2-0.23}] [expr {$x2-0.06}] [expr {$y2-0.06}]
    R li [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x1+0.23}] [expr {$y2-0.06}]
    R li [expr {$x2-0.23}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
    R $c [expr {$x1+0.5}] [expr {$y1+0.06}] [expr {$x2-0.5}] [expr {$y1+0.23}]
    R $c [expr {$x1+0.5}] [expr {$y2-0.23}] [expr {$x2-0.5}] [expr {$y2-0.06}]
    R $c [expr {$x1+0.06}] [expr {$y1+0.5}] [expr {$x1+0.23}] [expr {$y2-0.5}]
    R $c [expr {$x2-0.23}] [expr {$y1+0.5}] [expr {$x2-0.06}] [expr {$y2-0.5}]
    # metal1 on the left and right sides only: the top and bottom sides are crossed by metal1 links
    R mcon [expr {$x1+0.06}] [expr {$y1+0.5}] [expr {$x1+0.23}] [expr {$y2-0.5}]
    R mcon [expr {$x2-0.23}] [expr {$y1+0.5}] [expr {$x2-0.06}] [expr {$y2-0.5}]
    R m1 [expr {$x1+0.03}] [expr {$y1+0.44}] [expr {$x1+0.26}] [expr {$y2-0.44}]
    R m1 [expr {$x2-0.26}] [expr {$y1+0.44}] [expr {$x2-0.03}] [expr {$y2-0.44}]
}

# a tap bar across a channel, joined to the ring's sides (no metal1: stubs cross it on metal1)
proc tapbar {kind x1 x2 yc} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    R $d $x1 [expr {$yc-0.145}] $x2 [expr {$yc+0.145}]
    R li $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
    R $c [expr {$x1+0.5}] [expr {$yc-0.085}] [expr {$x2-0.5}] [expr {$yc+0.085}]
}

# ---------------------------------------------------------------- one MIM unit: capm lower left (x, y)
# metal3 bottom plate 0.2 beyond the capm; the top plate's contact 0.2 inside it, metal4 over the contact.
proc mim {x y s} {
    R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$s+0.2}] [expr {$y+$s+0.2}]
    R mimcap $x $y [expr {$x+$s}] [expr {$y+$s}]
    R m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$s-0.195}] [expr {$y+$s-0.195}]
    R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$s-0.2}] [expr {$y+$s-0.2}]
}

# a dummy MIM unit (capm lower left x, y, size s): bottom plate widened outward by 1.6 um on side s|n|w|e over a
# metal2 VSS ring ring_d outside the unit (via2), top plate joined to the bottom plate there (via3)
proc mimdummy {x y s side ring_d} {
    set xc [expr {$x + $s/2.0}]
    set yc [expr {$y + $s/2.0}]
    switch $side {
        s { R m3 [expr {$x-0.2}] [expr {$y-1.6}] [expr {$x+$s+0.2}] $y
            R m4 [expr {$xc-1.0}] [expr {$y-0.9}] [expr {$xc+1.0}] [expr {$y+1.0}]
            V3 $xc [expr {$y-0.61}]
            V2 $xc [expr {$y-$ring_d}] }
        n { R m3 [expr {$x-0.2}] [expr {$y+$s}] [expr {$x+$s+0.2}] [expr {$y+$s+1.6}]
            R m4 [expr {$xc-1.0}] [expr {$y+$s-1.0}] [expr {$xc+1.0}] [expr {$y+$s+0.9}]
            V3 $xc [expr {$y+$s+0.61}]
            V2 $xc [expr {$y+$s+$ring_d}] }
        w { R m3 [expr {$x-1.6}] [expr {$y-0.2}] $x [expr {$y+$s+0.2}]
            R m4 [expr {$x-0.9}] [expr {$yc-1.0}] [expr {$x+1.0}] [expr {$yc+1.0}]
            V3 [expr {$x-0.61}] $yc
            V2 [expr {$x-$ring_d}] $yc }
        e { R m3 [expr {$x+$s}] [expr {$y-0.2}] [expr {$x+$s+1.6}] [expr {$y+$s+0.2}]
            R m4 [expr {$x+$s-1.0}] [expr {$yc-1.0}] [expr {$x+$s+0.9}] [expr {$yc+1.0}]
            V3 [expr {$x+$s+0.61}] $yc
            V2 [expr {$x+$s+$ring_d}] $yc }
        default { error "mimdummy: side $side" }
    }
}

# label net on metal2 at the left end of its track in the first of the channels (in that order) that holds
# it; idx > 0 also makes it port idx (ports in the subcircuit's order)
proc labelnet {net idx channels} {
    global TR
    foreach c $channels {
        if {[info exists TR($c,$net)]} {
            set x [expr {[lindex [lsort -real $TR($c,$net)] 0] - 0.19}]
            set t [ty $c $net]
            box values [q $x]um [q $t]um [q $x]um [q $t]um
            label $net c metal2
            if {$idx > 0} { port make $idx }
            return
        }
    }
    error "no track to label $net"
}

# ---------------------------------------------------------------- mirror twins about the script's axis XC
# TWIN(net) names each net's twin (set by the script); tw and twl map a net and a strip list to the twin's (a
# strip list read from the other end). An item is {kind W L P strips gates} (kind n nlvt p plvt) or
# {tg Wn Wp strips gates-n gates-p}: a transmission gate, its nlvt half in row NS (y yNS) and its plvt half in
# row P3 (y yP3) above it on the same strips. row paints a row of items in the order the script lists them:
# the centre items side by side on XC, each twin item outward with its mirror image at the mirror place (P
# half left, N half right), then the items of no twin outward left and right, XGAP beyond the twins; it
# returns the centre group's left edge. Stubs go into STUB {m1|m3 channel net x}, so that a script can make
# each twin's stub as long as its twin's; ROWX(y) gathers each row's island edges.
proc tw {n} { global TWIN; if {[info exists TWIN($n)]} { return $TWIN($n) }; return $n }
proc twl {lst} { set r {}; foreach n [lreverse $lst] { lappend r [tw $n] }; return $r }
proc iwid {it} {
    if {[lindex $it 0] eq "tg"} { return [expr {0.29 + [llength [lindex $it 4]]*0.84}] }
    return [expr {0.29 + [llength [lindex $it 5]]*[lindex $it 3]}]
}
proc imirror {it} {
    if {[lindex $it 0] eq "tg"} {
        lassign $it k wn wp st gn gp
        return [list tg $wn $wp [twl $st] [twl $gn] [twl $gp]]
    }
    lassign $it k w l p st g
    return [list $k $w $l $p [twl $st] [twl $g]]
}
proc dev {kind x0 y0 W L P strips gates sdch gch {link ""}} {
    global STUB
    set j 0
    foreach s $strips {
        if {$link eq ""} { lappend STUB [list m1 $sdch $s [expr {$x0 + 0.145 + $j*$P}]] }
        incr j
    }
    set i 0
    foreach g $gates { lappend STUB [list m3 $gch $g [expr {$x0 + 0.145 + ($i + 0.5)*$P}]]; incr i }
    return [mos $kind $x0 $y0 $W $L $P $strips $gates $sdch $gch $link]
}
proc iput {it x0 y sdch gch} {
    global yNS yP3 ROWX
    if {[lindex $it 0] eq "tg"} {
        lassign $it k wn wp st gn gp
        dev nlvt $x0 $yNS $wn 0.15 0.84 $st $gn C4 C3
        set x1 [dev plvt $x0 $yP3 $wp 0.35 0.84 $st $gp - C2 [expr {$yNS + $wn}]]
    } else {
        lassign $it k w l p st g
        set x1 [dev $k $x0 $y $w $l $p $st $g $sdch $gch]
    }
    lappend ROWX($y) $x0 $x1
    return $x1
}
proc row {y sdch gch centre twins lefts rights} {
    global XC GAP XGAP
    set wc 0
    foreach it $centre { set wc [expr {$wc + [iwid $it] + $GAP}] }
    set wc [expr {max($wc - $GAP, 0)}]
    set xl0 [expr {$XC - $wc/2.0}]
    set x $xl0
    foreach it $centre { set x [expr {[iput $it $x $y $sdch $gch] + $GAP}] }
    set off [expr {$wc/2.0 + $GAP}]
    foreach it $twins {
        set w [iwid $it]
        iput $it [expr {$XC - $off - $w}] $y $sdch $gch
        iput [imirror $it] [expr {$XC + $off}] $y $sdch $gch
        set off [expr {$off + $w + $GAP}]
    }
    set off [expr {$off + $XGAP}]
    set xl [expr {$XC - $off}]
    foreach it $lefts { set xl [expr {$xl - [iwid $it]}]; iput $it $xl $y $sdch $gch; set xl [expr {$xl - $GAP}] }
    set xr [expr {$XC + $off}]
    foreach it $rights { set xr [expr {[iput $it $xr $y $sdch $gch] + $GAP}] }
    return $xl0
}
# after the rows: each strip's metal1 stub runs on down to its twin's track when that lies lower, each gate's
# metal3 stub on up (STUB); each twin track spans the mirror image of the union of the two (TR)
proc twinstubs {} {
    global STUB
    foreach st $STUB {
        lassign $st lay c net x
        set b [tw $net]
        if {$b eq $net} { continue }
        set t [ty $c $net]
        set tb [ty $c $b]
        if {$lay eq "m1" && $tb < $t} { R m1 [expr {$x-0.115}] [expr {$tb-0.16}] [expr {$x+0.115}] $t }
        if {$lay eq "m3" && $tb > $t} { R m3 [expr {$x-0.165}] $t [expr {$x+0.165}] [expr {$tb+0.165}] }
    }
}
proc twintracks {} {
    global TR XC
    foreach key [array names TR] {
        lassign [split $key ,] c net
        set b [tw $net]
        if {![info exists TR($c,$b)]} { continue }
        set m {}
        foreach x $TR($c,$b) { lappend m [expr {2*$XC - $x}] }
        set TR($key) [concat $TR($key) $m]
    }
}
# the p-tap ring (YR..YRT), the n-well (YNW..YNRT) and the n-tap ring (YNR..YNRT), symmetric about XC and wide
# enough for every row's islands (ROWX) and at least hwmin either side; sets HW, the half width, and XRL and
# XRR, the rings' sides
proc twinrings {hwmin} {
    global ROWX XC XRL XRR HW YR YRT YNW YNR YNRT
    set XMIN 1e9; set XMAX -1e9
    foreach {y xs} [array get ROWX] { foreach v $xs { set XMIN [expr {min($XMIN,$v)}]; set XMAX [expr {max($XMAX,$v)}] } }
    set HW [expr {max($XC - $XMIN, $XMAX - $XC, $hwmin) + 1.4}]
    set XRL [expr {$XC - $HW}]
    set XRR [expr {$XC + $HW}]
    ring p $XRL $YR $XRR [expr {$YRT + 0.29}]
    R nwell [expr {$XRL - 0.2}] $YNW [expr {$XRR + 0.2}] [expr {$YNRT + 0.29 + 0.2}]
    ring n $XRL $YNR $XRR [expr {$YNRT + 0.29}]
}
