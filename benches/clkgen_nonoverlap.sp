pulsdm_clkgen non-overlap: the gaps between the phases and the delayed phases' lag, at CLK duty 40, 50 and 60 %
* Plain ngspice deck; models, .temp and .param vdd come from the runner (signoff or a plain header). The part of
* benches/clkgen_check.sp that its rows read (the X40, X50, X60 instances with their loads and the comparator on
* X50, cycles 5 and 6 of each, the same measures), without its EN-gating and power-down instances and its run to
* 77 us: row clkgen_nonoverlap of signoff/clkgen.toml, on the drawn clock generator. clkgen_check stays the
* design bench of the whole block (edges, DAC selects, EN gating, PD state, supply current).
* CLK: pulse 0..vdd through 1 kohm, 5 ns edges, 256 kHz. Loads: 200 fF on each phase line, 100 fF on each DAC select.
* X50's CLKC drives a real pulsdm_comp whose Q/QB feed X50 (inputs +-10 mV alternating each cycle); X40/X60 get
* Q/QB from bench pulses and 15 fF on CLKC.
* Figures: gaps (ns) taken switch-aware: a phase is off when both Px has fallen and PxB has risen (50 %), the next is on
*   when Px rises or PxB falls, whichever is first.

.param tck=3.90625u
* reltol 1e-4 as sign-off uses: at the default 1e-3 a 1 ns step across a CLK edge at ss_hot flipped the DAC-enable
* SR latch in the solution (no physical path; node overshoot above VDD showed the integration error)
.options reltol=1e-4
.csparam vdd={vdd}
.csparam tck=3.90625u
VSS vss 0 0
VDDB vddb 0 {vdd}

* ---- X40 ----
VDDx40 vddx40 0 {vdd}
VCKx40 ckx40s 0 PULSE(0 {vdd} 1u 5n 5n {0.4*tck-5n} {tck})
RCKx40 ckx40s ckx40 1k
VQx40 qx40 0 PULSE(0 {vdd} {1u+30n} 1n 1n {tck-1n} {2*tck})
VQBx40 qbx40 0 PULSE({vdd} 0 {1u+30n} 1n 1n {tck-1n} {2*tck})
CCKx40 clkcx40 vss 15f
XX40 vddx40 vss ckx40 vddb vss qx40 qbx40 p1x40 p1bx40 p1dx40 p1dbx40 p2x40 p2bx40 p2dx40 p2dbx40 dacpx40 dacpbx40 dacnx40 dacnbx40 clkcx40 pulsdm_clkgen
CP1x40 p1x40 vss 200f
CP1Bx40 p1bx40 vss 200f
CP1Dx40 p1dx40 vss 200f
CP1DBx40 p1dbx40 vss 200f
CP2x40 p2x40 vss 200f
CP2Bx40 p2bx40 vss 200f
CP2Dx40 p2dx40 vss 200f
CP2DBx40 p2dbx40 vss 200f
CDACPx40 dacpx40 vss 100f
CDACPBx40 dacpbx40 vss 100f
CDACNx40 dacnx40 vss 100f
CDACNBx40 dacnbx40 vss 100f
* ---- X50 ----
VDDx50 vddx50 0 {vdd}
VCKx50 ckx50s 0 PULSE(0 {vdd} 1u 5n 5n {0.5*tck-5n} {tck})
RCKx50 ckx50s ckx50 1k
XX50 vddx50 vss ckx50 vddb vss qx50 qbx50 p1x50 p1bx50 p1dx50 p1dbx50 p2x50 p2bx50 p2dx50 p2dbx50 dacpx50 dacpbx50 dacnx50 dacnbx50 clkcx50 pulsdm_clkgen
CP1x50 p1x50 vss 200f
CP1Bx50 p1bx50 vss 200f
CP1Dx50 p1dx50 vss 200f
CP1DBx50 p1dbx50 vss 200f
CP2x50 p2x50 vss 200f
CP2Bx50 p2bx50 vss 200f
CP2Dx50 p2dx50 vss 200f
CP2DBx50 p2dbx50 vss 200f
CDACPx50 dacpx50 vss 100f
CDACPBx50 dacpbx50 vss 100f
CDACNx50 dacnx50 vss 100f
CDACNBx50 dacnbx50 vss 100f
* ---- X60 ----
VDDx60 vddx60 0 {vdd}
VCKx60 ckx60s 0 PULSE(0 {vdd} 1u 5n 5n {0.6*tck-5n} {tck})
RCKx60 ckx60s ckx60 1k
VQx60 qx60 0 PULSE(0 {vdd} {1u+30n} 1n 1n {tck-1n} {2*tck})
VQBx60 qbx60 0 PULSE({vdd} 0 {1u+30n} 1n 1n {tck-1n} {2*tck})
CCKx60 clkcx60 vss 15f
XX60 vddx60 vss ckx60 vddb vss qx60 qbx60 p1x60 p1bx60 p1dx60 p1dbx60 p2x60 p2bx60 p2dx60 p2dbx60 dacpx60 dacpbx60 dacnx60 dacnbx60 clkcx60 pulsdm_clkgen
CP1x60 p1x60 vss 200f
CP1Bx60 p1bx60 vss 200f
CP1Dx60 p1dx60 vss 200f
CP1DBx60 p1dbx60 vss 200f
CP2x60 p2x60 vss 200f
CP2Bx60 p2bx60 vss 200f
CP2Dx60 p2dx60 vss 200f
CP2DBx60 p2dbx60 vss 200f
CDACPx60 dacpx60 vss 100f
CDACPBx60 dacpbx60 vss 100f
CDACNx60 dacnx60 vss 100f
CDACNBx60 dacnbx60 vss 100f
* comparator on X50's CLKC (its load), Q/QB back into X50
VDDC vddc 0 {vdd}
VDC vdc 0 PULSE(-10m 10m {1u+0.75*tck} 1n 1n {tck} {2*tck})
BCP cinps 0 V = {vdd/2} + 0.5*v(vdc)
BCN cinns 0 V = {vdd/2} - 0.5*v(vdc)
RCP cinps cinp 1k
RCN cinns cinn 1k
CCP cinp vss 0.5p
CCN cinn vss 0.5p
XC vddc vss cinp cinn clkcx50 qx50 qbx50 pulsdm_comp
CQX qx50 vss 20f
CQBX qbx50 vss 20f
.control
set num_threads=1
save v(p1x40) v(p1bx40) v(p1dx40) v(p1dbx40) v(p2x40) v(p2bx40) v(p2dx40) v(p2dbx40) v(p1x50) v(p1bx50) v(p1dx50) v(p1dbx50) v(p2x50) v(p2bx50) v(p2dx50) v(p2dbx50) v(p1x60) v(p1bx60) v(p1dx60) v(p1dbx60) v(p2x60) v(p2bx60) v(p2dx60) v(p2dbx60)
* cycles 5 and 6 of each instance end by 27.2 us
tran 0.1n 28u 0 1n
let vh = const.vdd/2
let v1 = 0.1*const.vdd
let v9 = 0.9*const.vdd
let tck = const.tck
meas tran a1 when v(p2x40)=$&vh fall=1 td=1.935938e-05
meas tran a2 when v(p2bx40)=$&vh rise=1 td=1.935938e-05
meas tran a3 when v(p1x40)=$&vh rise=1 td=1.935938e-05
meas tran a4 when v(p1bx40)=$&vh fall=1 td=1.935938e-05
meas tran a5 when v(p2dx40)=$&vh fall=1 td=1.935938e-05
meas tran a6 when v(p2dbx40)=$&vh rise=1 td=1.935938e-05
meas tran b1 when v(p1x40)=$&vh fall=1 td=2.131250e-05
meas tran b2 when v(p1bx40)=$&vh rise=1 td=2.131250e-05
meas tran b3 when v(p2x40)=$&vh rise=1 td=2.131250e-05
meas tran b4 when v(p2bx40)=$&vh fall=1 td=2.131250e-05
meas tran b5 when v(p1dx40)=$&vh fall=1 td=2.131250e-05
meas tran b6 when v(p1dbx40)=$&vh rise=1 td=2.131250e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle5_duty40: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin40 = min(g12,g21)
let gmax40 = max(g12,g21)
let lmin40 = min(l1,l2)
let skw40 = sk
let lmax40 = max(l1,l2)
meas tran a1 when v(p2x40)=$&vh fall=1 td=2.326563e-05
meas tran a2 when v(p2bx40)=$&vh rise=1 td=2.326563e-05
meas tran a3 when v(p1x40)=$&vh rise=1 td=2.326563e-05
meas tran a4 when v(p1bx40)=$&vh fall=1 td=2.326563e-05
meas tran a5 when v(p2dx40)=$&vh fall=1 td=2.326563e-05
meas tran a6 when v(p2dbx40)=$&vh rise=1 td=2.326563e-05
meas tran b1 when v(p1x40)=$&vh fall=1 td=2.521875e-05
meas tran b2 when v(p1bx40)=$&vh rise=1 td=2.521875e-05
meas tran b3 when v(p2x40)=$&vh rise=1 td=2.521875e-05
meas tran b4 when v(p2bx40)=$&vh fall=1 td=2.521875e-05
meas tran b5 when v(p1dx40)=$&vh fall=1 td=2.521875e-05
meas tran b6 when v(p1dbx40)=$&vh rise=1 td=2.521875e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle6_duty40: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin40 = min(gmin40,min(g12,g21))
let gmax40 = max(gmax40,max(g12,g21))
let lmin40 = min(lmin40,min(l1,l2))
let skw40 = max(skw40,sk)
let lmax40 = max(lmax40,max(l1,l2))
meas tran a1 when v(p2x50)=$&vh fall=1 td=1.935938e-05
meas tran a2 when v(p2bx50)=$&vh rise=1 td=1.935938e-05
meas tran a3 when v(p1x50)=$&vh rise=1 td=1.935938e-05
meas tran a4 when v(p1bx50)=$&vh fall=1 td=1.935938e-05
meas tran a5 when v(p2dx50)=$&vh fall=1 td=1.935938e-05
meas tran a6 when v(p2dbx50)=$&vh rise=1 td=1.935938e-05
meas tran b1 when v(p1x50)=$&vh fall=1 td=2.131250e-05
meas tran b2 when v(p1bx50)=$&vh rise=1 td=2.131250e-05
meas tran b3 when v(p2x50)=$&vh rise=1 td=2.131250e-05
meas tran b4 when v(p2bx50)=$&vh fall=1 td=2.131250e-05
meas tran b5 when v(p1dx50)=$&vh fall=1 td=2.131250e-05
meas tran b6 when v(p1dbx50)=$&vh rise=1 td=2.131250e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle5_duty50: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin50 = min(g12,g21)
let gmax50 = max(g12,g21)
let lmin50 = min(l1,l2)
let skw50 = sk
let lmax50 = max(l1,l2)
meas tran a1 when v(p2x50)=$&vh fall=1 td=2.326563e-05
meas tran a2 when v(p2bx50)=$&vh rise=1 td=2.326563e-05
meas tran a3 when v(p1x50)=$&vh rise=1 td=2.326563e-05
meas tran a4 when v(p1bx50)=$&vh fall=1 td=2.326563e-05
meas tran a5 when v(p2dx50)=$&vh fall=1 td=2.326563e-05
meas tran a6 when v(p2dbx50)=$&vh rise=1 td=2.326563e-05
meas tran b1 when v(p1x50)=$&vh fall=1 td=2.521875e-05
meas tran b2 when v(p1bx50)=$&vh rise=1 td=2.521875e-05
meas tran b3 when v(p2x50)=$&vh rise=1 td=2.521875e-05
meas tran b4 when v(p2bx50)=$&vh fall=1 td=2.521875e-05
meas tran b5 when v(p1dx50)=$&vh fall=1 td=2.521875e-05
meas tran b6 when v(p1dbx50)=$&vh rise=1 td=2.521875e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle6_duty50: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin50 = min(gmin50,min(g12,g21))
let gmax50 = max(gmax50,max(g12,g21))
let lmin50 = min(lmin50,min(l1,l2))
let skw50 = max(skw50,sk)
let lmax50 = max(lmax50,max(l1,l2))
meas tran a1 when v(p2x60)=$&vh fall=1 td=1.935938e-05
meas tran a2 when v(p2bx60)=$&vh rise=1 td=1.935938e-05
meas tran a3 when v(p1x60)=$&vh rise=1 td=1.935938e-05
meas tran a4 when v(p1bx60)=$&vh fall=1 td=1.935938e-05
meas tran a5 when v(p2dx60)=$&vh fall=1 td=1.935938e-05
meas tran a6 when v(p2dbx60)=$&vh rise=1 td=1.935938e-05
meas tran b1 when v(p1x60)=$&vh fall=1 td=2.131250e-05
meas tran b2 when v(p1bx60)=$&vh rise=1 td=2.131250e-05
meas tran b3 when v(p2x60)=$&vh rise=1 td=2.131250e-05
meas tran b4 when v(p2bx60)=$&vh fall=1 td=2.131250e-05
meas tran b5 when v(p1dx60)=$&vh fall=1 td=2.131250e-05
meas tran b6 when v(p1dbx60)=$&vh rise=1 td=2.131250e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle5_duty60: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin60 = min(g12,g21)
let gmax60 = max(g12,g21)
let lmin60 = min(l1,l2)
let skw60 = sk
let lmax60 = max(l1,l2)
meas tran a1 when v(p2x60)=$&vh fall=1 td=2.326563e-05
meas tran a2 when v(p2bx60)=$&vh rise=1 td=2.326563e-05
meas tran a3 when v(p1x60)=$&vh rise=1 td=2.326563e-05
meas tran a4 when v(p1bx60)=$&vh fall=1 td=2.326563e-05
meas tran a5 when v(p2dx60)=$&vh fall=1 td=2.326563e-05
meas tran a6 when v(p2dbx60)=$&vh rise=1 td=2.326563e-05
meas tran b1 when v(p1x60)=$&vh fall=1 td=2.521875e-05
meas tran b2 when v(p1bx60)=$&vh rise=1 td=2.521875e-05
meas tran b3 when v(p2x60)=$&vh rise=1 td=2.521875e-05
meas tran b4 when v(p2bx60)=$&vh fall=1 td=2.521875e-05
meas tran b5 when v(p1dx60)=$&vh fall=1 td=2.521875e-05
meas tran b6 when v(p1dbx60)=$&vh rise=1 td=2.521875e-05
let g21 = min(a3,a4) - max(a1,a2)
let g12 = min(b3,b4) - max(b1,b2)
let g21p = a3 - a1
let g12p = b3 - b1
let l2 = min(a5,a6) - max(a1,a2)
let l1 = min(b5,b6) - max(b1,b2)
let sk = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
let sk = max(sk, max(abs(a5-a6),abs(b5-b6)))
let r1 = 1e9*min(g12,g21)
let r2 = 1e9*max(g12,g21)
let r3 = 1e9*min(l1,l2)
let r4 = 1e9*sk
let r5 = 1e9*g12p
let r6 = 1e9*g21p
let r7 = 1e9*g12
let r8 = 1e9*g21
echo "cycle6_duty60: gap12_ns $&r7 gap21_ns $&r8 (P lines only: $&r5 $&r6) lag_min_ns $&r3 skew_ns $&r4"
let gmin60 = min(gmin60,min(g12,g21))
let gmax60 = max(gmax60,max(g12,g21))
let lmin60 = min(lmin60,min(l1,l2))
let skw60 = max(skw60,sk)
let lmax60 = max(lmax60,max(l1,l2))
let r1 = 1e9*min(min(gmin40,gmin50),gmin60)
let r2 = 1e9*max(max(gmax40,gmax50),gmax60)
let r3 = 1e9*min(min(lmin40,lmin50),lmin60)
let r4 = 1e9*max(max(lmax40,lmax50),lmax60)
let r5 = 1e9*max(max(skw40,skw50),skw60)
echo "nonoverlap_min_ns = $&r1"
echo "nonoverlap_max_ns = $&r2"
echo "delayed_lag_min_ns = $&r3"
echo "delayed_lag_max_ns = $&r4"
echo "complement_skew_max_ns = $&r5"
.endc
.end
