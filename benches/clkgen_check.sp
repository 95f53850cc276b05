pulsdm_clkgen check: non-overlap, delayed-phase lags, edges, skew, CLKC, DAC selects, EN gating (no runt), PD state, supply current
* Plain ngspice deck (schematic). Models, .temp and .param vdd come from the runner (signoff or a plain header);
* netlists: build/xschem/pulsdm_clkgen.spice and build/xschem/pulsdm_comp.spice.
* CLK: pulse 0..vdd through 1 kohm, 5 ns edges, 256 kHz. Loads: 200 fF on each phase line, 100 fF on each DAC select.
* X40, X50, X60: CLK duty 40, 50, 60 %, EN=1, PD=0. X50's CLKC drives a real pulsdm_comp whose Q/QB feed X50
*   (inputs +-10 mV alternating each cycle); X40/X60 get Q/QB from bench pulses and 15 fF on CLKC.
* XE: duty 50 %, EN toggled at fixed pseudo-random points of the cycle (two of them 4 ns before and 8 ns after a CLK
*   rise): width of every P1 and DAC pulse next to an EN change (no runt), held state while gated.
* XH, XL: PD rises with CLK stopped high (XH) and stopped low (XL); EN stays 1. State and rails checked 2 us later.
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
VEN en 0 PWL(0 0 1.002344e-05 0 1.002444e-05 {vdd} 2.127344e-05 {vdd} 2.127444e-05 0 3.178125e-05 0 3.178225e-05 {vdd} 3.873437e-05 {vdd} 3.873538e-05 0 4.787100e-05 0 4.787200e-05 {vdd} 5.568550e-05 {vdd} 5.568650e-05 0 5.960175e-05 0 5.960275e-05 {vdd} 6.740925e-05 {vdd} 6.741025e-05 0)
REN en enx 1k
* ---- XE ----
VDDxe vddxe 0 {vdd}
VCKxe ckxes 0 PULSE(0 {vdd} 1u 5n 5n {0.5*tck-5n} {tck})
RCKxe ckxes ckxe 1k
VQxe qxe 0 PULSE(0 {vdd} {1u+30n} 1n 1n {tck-1n} {2*tck})
VQBxe qbxe 0 PULSE({vdd} 0 {1u+30n} 1n 1n {tck-1n} {2*tck})
CCKxe clkcxe vss 15f
XXE vddxe vss ckxe enx vss qxe qbxe p1xe p1bxe p1dxe p1dbxe p2xe p2bxe p2dxe p2dbxe dacpxe dacpbxe dacnxe dacnbxe clkcxe pulsdm_clkgen
CP1xe p1xe vss 200f
CP1Bxe p1bxe vss 200f
CP1Dxe p1dxe vss 200f
CP1DBxe p1dbxe vss 200f
CP2xe p2xe vss 200f
CP2Bxe p2bxe vss 200f
CP2Dxe p2dxe vss 200f
CP2DBxe p2dbxe vss 200f
CDACPxe dacpxe vss 100f
CDACPBxe dacpbxe vss 100f
CDACNxe dacnxe vss 100f
CDACNBxe dacnbxe vss 100f
VPD pd 0 PWL(0 0 1.740625e-05 0 1.741125e-05 {vdd})
RPD pd pdx 1k
* ---- XH ----
VDDxh vddxh 0 {vdd}
VCKxh ckxhs 0 PWL(0 0 1.000000e-06 0 1.005000e-06 {vdd} 2.953125e-06 {vdd} 2.958125e-06 0 4.906250e-06 0 4.911250e-06 {vdd} 6.859375e-06 {vdd} 6.864375e-06 0 8.812500e-06 0 8.817500e-06 {vdd} 1.076563e-05 {vdd} 1.077063e-05 0 1.271875e-05 0 1.272375e-05 {vdd})
RCKxh ckxhs ckxh 1k
VQxh qxh 0 PULSE(0 {vdd} {1u+30n} 1n 1n {tck-1n} {2*tck})
VQBxh qbxh 0 PULSE({vdd} 0 {1u+30n} 1n 1n {tck-1n} {2*tck})
CCKxh clkcxh vss 15f
XXH vddxh vss ckxh vddb pdx qxh qbxh p1xh p1bxh p1dxh p1dbxh p2xh p2bxh p2dxh p2dbxh dacpxh dacpbxh dacnxh dacnbxh clkcxh pulsdm_clkgen
CP1xh p1xh vss 200f
CP1Bxh p1bxh vss 200f
CP1Dxh p1dxh vss 200f
CP1DBxh p1dbxh vss 200f
CP2xh p2xh vss 200f
CP2Bxh p2bxh vss 200f
CP2Dxh p2dxh vss 200f
CP2DBxh p2dbxh vss 200f
CDACPxh dacpxh vss 100f
CDACPBxh dacpbxh vss 100f
CDACNxh dacnxh vss 100f
CDACNBxh dacnbxh vss 100f
* ---- XL ----
VDDxl vddxl 0 {vdd}
VCKxl ckxls 0 PWL(0 0 1.000000e-06 0 1.005000e-06 {vdd} 2.953125e-06 {vdd} 2.958125e-06 0 4.906250e-06 0 4.911250e-06 {vdd} 6.859375e-06 {vdd} 6.864375e-06 0 8.812500e-06 0 8.817500e-06 {vdd} 1.076563e-05 {vdd} 1.077063e-05 0 1.271875e-05 0 1.272375e-05 {vdd} 1.467188e-05 {vdd} 1.467688e-05 0)
RCKxl ckxls ckxl 1k
VQxl qxl 0 PULSE(0 {vdd} {1u+30n} 1n 1n {tck-1n} {2*tck})
VQBxl qbxl 0 PULSE({vdd} 0 {1u+30n} 1n 1n {tck-1n} {2*tck})
CCKxl clkcxl vss 15f
XXL vddxl vss ckxl vddb pdx qxl qbxl p1xl p1bxl p1dxl p1dbxl p2xl p2bxl p2dxl p2dbxl dacpxl dacpbxl dacnxl dacnbxl clkcxl pulsdm_clkgen
CP1xl p1xl vss 200f
CP1Bxl p1bxl vss 200f
CP1Dxl p1dxl vss 200f
CP1DBxl p1dbxl vss 200f
CP2xl p2xl vss 200f
CP2Bxl p2bxl vss 200f
CP2Dxl p2dxl vss 200f
CP2DBxl p2dbxl vss 200f
CDACPxl dacpxl vss 100f
CDACPBxl dacpbxl vss 100f
CDACNxl dacnxl vss 100f
CDACNBxl dacnbxl vss 100f
.control
set num_threads=1
save v(p1x40) v(p1bx40) v(p1dx40) v(p1dbx40) v(p2x40) v(p2bx40) v(p2dx40) v(p2dbx40) v(p1x50) v(p1bx50) v(p1dx50) v(p1dbx50) v(p2x50) v(p2bx50) v(p2dx50) v(p2dbx50) v(p1x60) v(p1bx60) v(p1dx60) v(p1dbx60) v(p2x60) v(p2bx60) v(p2dx60) v(p2dbx60) v(p1xe) v(p1bxe) v(p1dxe) v(p1dbxe) v(p2xe) v(p2bxe) v(p2dxe) v(p2dbxe) v(dacpx50) v(dacpbx50) v(dacnx50) v(dacnbx50) v(clkcx50) v(clkcx40) v(clkcx60) v(dacpxe) v(dacnxe) v(dacpbxe) v(dacnbxe) v(clkcxe) v(qx50) v(ckx50) v(p1xh) v(p1bxh) v(p1dxh) v(p1dbxh) v(p2xh) v(p2bxh) v(p2dxh) v(p2dbxh) v(dacpxh) v(dacpbxh) v(dacnxh) v(dacnbxh) v(clkcxh) v(p1xl) v(p1bxl) v(p1dxl) v(p1dbxl) v(p2xl) v(p2bxl) v(p2dxl) v(p2dbxl) v(dacpxl) v(dacpbxl) v(dacnxl) v(dacnbxl) v(clkcxl) i(vddx50) i(vddx40) i(vddx60) i(vddxh) i(vddxl)
tran 0.1n 7.717187e-05 0 1n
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
let emax = 0
meas tran er trig v(p1x50) val=$&v1 rise=1 td=1.935938e-05 targ v(p1x50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p1x50) val=$&v9 fall=1 td=1.935938e-05 targ v(p1x50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p1bx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p1bx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p1bx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p1bx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p1dx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p1dx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p1dx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p1dx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p1dbx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p1dbx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p1dbx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p1dbx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p2x50) val=$&v1 rise=1 td=1.935938e-05 targ v(p2x50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p2x50) val=$&v9 fall=1 td=1.935938e-05 targ v(p2x50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p2bx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p2bx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p2bx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p2bx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p2dx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p2dx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p2dx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p2dx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(p2dbx50) val=$&v1 rise=1 td=1.935938e-05 targ v(p2dbx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(p2dbx50) val=$&v9 fall=1 td=1.935938e-05 targ v(p2dbx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(clkcx50) val=$&v1 rise=1 td=1.935938e-05 targ v(clkcx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(clkcx50) val=$&v9 fall=1 td=1.935938e-05 targ v(clkcx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(dacpx50) val=$&v1 rise=1 td=1.935938e-05 targ v(dacpx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(dacpx50) val=$&v9 fall=1 td=1.935938e-05 targ v(dacpx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(dacnx50) val=$&v1 rise=1 td=1.935938e-05 targ v(dacnx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(dacnx50) val=$&v9 fall=1 td=1.935938e-05 targ v(dacnx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(dacpbx50) val=$&v1 rise=1 td=1.935938e-05 targ v(dacpbx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(dacpbx50) val=$&v9 fall=1 td=1.935938e-05 targ v(dacpbx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
meas tran er trig v(dacnbx50) val=$&v1 rise=1 td=1.935938e-05 targ v(dacnbx50) val=$&v9 rise=1 td=1.935938e-05
meas tran ef trig v(dacnbx50) val=$&v9 fall=1 td=1.935938e-05 targ v(dacnbx50) val=$&v1 fall=1 td=1.935938e-05
let emax = max(emax, max(er, ef))
let r1 = 1e9*emax
echo "edge_max_ns = $&r1"
meas tran c1 when v(p1x50)=$&vh rise=1 td=1.935938e-05
meas tran c2 when v(clkcx50)=$&vh rise=1 td=1.935938e-05
meas tran c3 when v(p1x50)=$&vh fall=1 td=1.935938e-05
meas tran c4 when v(clkcx50)=$&vh fall=1 td=1.935938e-05
let r1 = 1e9*(c2-c1)
let r2 = 1e9*(c4-c3)
echo "clkc_minus_p1_rise_ns = $&r1"
echo "clkc_minus_p1_fall_ns = $&r2"
let dsel = v(dacpx50)+v(dacnx50)
meas tran d1 when v(p2dx50)=$&vh rise=1 td=1.935938e-05
meas tran d2 when dsel=$&vh rise=1 td=1.935938e-05
meas tran d3 when v(p2x50)=$&vh fall=1 td=2.131250e-05
meas tran d4 when dsel=$&vh fall=1 td=2.131250e-05
let r1 = 1e9*(d2-d1)
let r2 = 1e9*(d4-d3)
echo "dac_rise_after_p2d_ns = $&r1"
echo "dac_fall_after_p2_ns = $&r2"
meas tran iv40 avg i(vddx40) from=3.185938e-05 to=4.748438e-05
meas tran iv50 avg i(vddx50) from=3.185938e-05 to=4.748438e-05
meas tran iv60 avg i(vddx60) from=3.185938e-05 to=4.748438e-05
let r1 = -1e6*iv50
let r2 = -1e6*min(min(iv40,iv50),iv60)
echo "idd_ua = $&r1"
echo "idd_worst_duty_ua = $&r2"
let dse = v(dacpxe)+v(dacnxe)
let pmin = 1
let dmin = 1
let cmin = 1
meas tran e1 when v(p1xe)=$&vh rise=1 td=1.002344e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=1.002344e-05
meas tran e3 when dse=$&vh rise=1 td=1.002344e-05
meas tran e4 when dse=$&vh fall=1 td=1.002344e-05
meas tran e5 when v(clkcxe)=$&vh rise=1 td=1.002344e-05
meas tran e6 when v(clkcxe)=$&vh fall=1 td=1.002344e-05
let pmin = min(pmin, e2-e1)
let dmin = min(dmin, e4-e3)
let cmin = min(cmin, e6-e5)
meas tran e1 when v(p1xe)=$&vh rise=last from=1.541406e-05 to=2.129344e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=1.541406e-05
meas tran e3 when v(p1xe)=$&vh fall=2 td=1.541406e-05
let ee = e2
if e2 < e1
  let ee = e3
end
let pmin = min(pmin, ee-e1)
meas tran e4 when dse=$&vh rise=last from=1.541406e-05 to=2.129344e-05
meas tran e5 when dse=$&vh fall=1 td=1.541406e-05
meas tran e6 when dse=$&vh fall=2 td=1.541406e-05
let ee = e5
if e5 < e4
  let ee = e6
end
let dmin = min(dmin, ee-e4)
meas tran e1 when v(p1xe)=$&vh rise=1 td=3.178125e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=3.178125e-05
meas tran e3 when dse=$&vh rise=1 td=3.178125e-05
meas tran e4 when dse=$&vh fall=1 td=3.178125e-05
meas tran e5 when v(clkcxe)=$&vh rise=1 td=3.178125e-05
meas tran e6 when v(clkcxe)=$&vh fall=1 td=3.178125e-05
let pmin = min(pmin, e2-e1)
let dmin = min(dmin, e4-e3)
let cmin = min(cmin, e6-e5)
meas tran e1 when v(p1xe)=$&vh rise=last from=3.287500e-05 to=3.875438e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=3.287500e-05
meas tran e3 when v(p1xe)=$&vh fall=2 td=3.287500e-05
let ee = e2
if e2 < e1
  let ee = e3
end
let pmin = min(pmin, ee-e1)
meas tran e4 when dse=$&vh rise=last from=3.287500e-05 to=3.875438e-05
meas tran e5 when dse=$&vh fall=1 td=3.287500e-05
meas tran e6 when dse=$&vh fall=2 td=3.287500e-05
let ee = e5
if e5 < e4
  let ee = e6
end
let dmin = min(dmin, ee-e4)
meas tran e1 when v(p1xe)=$&vh rise=1 td=4.787100e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=4.787100e-05
meas tran e3 when dse=$&vh rise=1 td=4.787100e-05
meas tran e4 when dse=$&vh fall=1 td=4.787100e-05
meas tran e5 when v(clkcxe)=$&vh rise=1 td=4.787100e-05
meas tran e6 when v(clkcxe)=$&vh fall=1 td=4.787100e-05
let pmin = min(pmin, e2-e1)
let dmin = min(dmin, e4-e3)
let cmin = min(cmin, e6-e5)
meas tran e1 when v(p1xe)=$&vh rise=last from=4.982612e-05 to=5.570550e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=4.982612e-05
meas tran e3 when v(p1xe)=$&vh fall=2 td=4.982612e-05
let ee = e2
if e2 < e1
  let ee = e3
end
let pmin = min(pmin, ee-e1)
meas tran e4 when dse=$&vh rise=last from=4.982612e-05 to=5.570550e-05
meas tran e5 when dse=$&vh fall=1 td=4.982612e-05
meas tran e6 when dse=$&vh fall=2 td=4.982612e-05
let ee = e5
if e5 < e4
  let ee = e6
end
let dmin = min(dmin, ee-e4)
meas tran e1 when v(p1xe)=$&vh rise=1 td=5.960175e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=5.960175e-05
meas tran e3 when dse=$&vh rise=1 td=5.960175e-05
meas tran e4 when dse=$&vh fall=1 td=5.960175e-05
meas tran e5 when v(clkcxe)=$&vh rise=1 td=5.960175e-05
meas tran e6 when v(clkcxe)=$&vh fall=1 td=5.960175e-05
let pmin = min(pmin, e2-e1)
let dmin = min(dmin, e4-e3)
let cmin = min(cmin, e6-e5)
meas tran e1 when v(p1xe)=$&vh rise=last from=6.154987e-05 to=6.742925e-05
meas tran e2 when v(p1xe)=$&vh fall=1 td=6.154987e-05
meas tran e3 when v(p1xe)=$&vh fall=2 td=6.154987e-05
let ee = e2
if e2 < e1
  let ee = e3
end
let pmin = min(pmin, ee-e1)
meas tran e4 when dse=$&vh rise=last from=6.154987e-05 to=6.742925e-05
meas tran e5 when dse=$&vh fall=1 td=6.154987e-05
meas tran e6 when dse=$&vh fall=2 td=6.154987e-05
let ee = e5
if e5 < e4
  let ee = e6
end
let dmin = min(dmin, ee-e4)
let r1 = 1e9*pmin
let r2 = 1e9*dmin
let r3 = 1e9*cmin
echo "en_p1_width_min_ns = $&r1"
echo "en_dac_width_min_ns = $&r2"
echo "en_clkc_width_min_ns = $&r3"
let gerr = 0
meas tran vv find v(p1xe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(p1bxe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(p1dxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(p1dbxe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(p2xe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(p2bxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(p2dxe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(p2dbxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(dacpxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(dacpbxe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(dacnxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
meas tran vv find v(dacnbxe) at=2.795313e-05
let gerr = max(gerr, const.vdd-vv)
meas tran vv find v(clkcxe) at=2.795313e-05
let gerr = max(gerr, abs(vv))
let r1 = 1e3*gerr
echo "gated_state_err_mv = $&r1"
let perr = 0
meas tran vv find v(p1xh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p1bxh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p1dxh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p1dbxh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2xh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2bxh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p2dxh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2dbxh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacpxh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacpbxh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(dacnxh) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacnbxh) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(clkcxh) at=1.940625e-05
let perr = max(perr, abs(vv))
let r1 = 1e3*perr
echo "pd_state_err_clk_high_mv = $&r1"
meas tran ip avg i(vddxh) from=1.940625e-05 to=2.040625e-05
let r1 = -1e9*ip
echo "pd_idd_clk_high_na = $&r1"
let perr = 0
meas tran vv find v(p1xl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p1bxl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p1dxl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p1dbxl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2xl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2bxl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(p2dxl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(p2dbxl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacpxl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacpbxl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(dacnxl) at=1.940625e-05
let perr = max(perr, abs(vv))
meas tran vv find v(dacnbxl) at=1.940625e-05
let perr = max(perr, const.vdd-vv)
meas tran vv find v(clkcxl) at=1.940625e-05
let perr = max(perr, abs(vv))
let r1 = 1e3*perr
echo "pd_state_err_clk_low_mv = $&r1"
meas tran ip avg i(vddxl) from=1.940625e-05 to=2.040625e-05
let r1 = -1e9*ip
echo "pd_idd_clk_low_na = $&r1"
meas tran f1 when v(p1xh)=$&vh fall=1 td=1.739625e-05
let r1 = 1e9*(f1-1.740625e-05)
echo "pd_p1_off_after_ns = $&r1"
.endc
.end
