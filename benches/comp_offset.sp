pulsdm_comp offset: input threshold from a slow ramp up and down, one mismatch sample a run
* Bench for the project's row comp_offset (design review B-3): signoff draws the mismatch samples (8 at tt
* and at ss_cold, fixed seeds), one a run; the row holds each sample's |offset| within the budget's 3 sigma,
* 45 mV (architecture, Budgets: offset sigma <= 15 mV). A coarse ramp:
* differential input -60 mV to +60 mV and back, 2 mV a strobe at a 10 MHz strobe (CLKC through two kit-device
* inverters, as the clock generator drives it), inputs through 1 kohm with 0.5 pF a side (OTA2's output and
* Ci2), Q and QB loaded with 20 fF. Threshold up = ramp at the strobe where Q first rises, less half a step;
* threshold down = ramp where Q falls, plus half a step; offset = their mean, hysteresis = their difference.
* The 10 MHz strobe leaves 50 ns of precharge instead of 1.9 us, so memory is overstated, not hidden.
* A threshold outside +-60 mV leaves its measure failed and the run voided: the row then fails.
* The latch needs small steps to resolve a small input: reltol 1e-4 and a 0.2 ns step limit (comp_decision).

.param vcm={vdd/2}
.options reltol=1e-4
.csparam vdd={vdd}

.subckt bench_inv a y vdd vss wn=0.5 wp=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

VSS vss 0 0
VDDB vddb 0 {vdd}
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* strobe: 10 MHz, CLKC high for the first half of each 100 ns (strobes at 50 ns + k 100 ns)
VCK cks 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCK cks ck 100
XBa ck ckb vddb vss bench_inv
XBb ckb clkc vddb vss bench_inv wn=1 wp=2

* ramp: -60 mV until 0.2 us, +60 mV at 6.2 us, -60 mV at 12.2 us (2 mV a strobe)
VD vd 0 PWL(0 -60m 0.2u -60m 6.2u 60m 12.2u -60m)
BP inps 0 V = v(vcm) + 0.5*v(vd)
BN inns 0 V = v(vcm) - 0.5*v(vd)
RP inps inp 1k
RN inns inn 1k
CP inp vss 0.5p
CN inn vss 0.5p
X1 vdd vss inp inn clkc q qb pulsdm_comp
CQ q vss 20f
CQB qb vss 20f

.control
set num_threads=1
save v(q)
tran 0.1n 12.4u 0 0.2n
let vh = const.vdd/2
* Q rises on the way up (after 0.26 us, once the first decision is made) and falls on the way down
meas tran tu when v(q)=$&vh rise=1 td=0.26u
meas tran tdn when v(q)=$&vh fall=1 td=6.26u
let ts = floor((tu-50n)/100n)*100n+50n
let vu = -60m + (ts-0.2u)*120m/6u - 1m
let ts = floor((tdn-50n)/100n)*100n+50n
let vdn = 60m - (ts-6.2u)*120m/6u + 1m
let r_off = 1e-3*floor(1e6*(vu+vdn)/2 + 0.5)
let r_abs = abs(r_off)
let r_hys = 1e-3*floor(1e6*(vu-vdn) + 0.5)
echo "offset_mv = $&r_off"
echo "offset_abs_mv = $&r_abs"
echo "hyst_mv = $&r_hys"
.endc
.end
