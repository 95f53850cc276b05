pulsdm_comp threshold: nominal offset and hysteresis from a fine input ramp up and down
* Plain ngspice deck (a design bench: no row reads it; `make sim BENCH=comp_threshold`). Models, .temp and
* .param vdd come from the runner. Differential input -2 mV to +2 mV and back, 0.04 mV a strobe at a 10 MHz
* strobe (CLKC through two kit-device inverters with 2 ns edges, as the clock generator drives it), inputs
* through 1 kohm with 0.5 pF a side (OTA2's output and Ci2), Q and QB loaded with 20 fF. Threshold up = ramp
* at the strobe where Q first rises, less half a step; threshold down = ramp where Q falls, plus half a step;
* offset = their mean, hysteresis = their difference. The 10 MHz strobe leaves 50 ns of precharge instead of
* 1.9 us: memory (hysteresis) is overstated, not hidden. Mismatch samples: benches/comp_offset.sp.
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
VDD2 vdd2 0 {vdd}
VCM vcm 0 {vcm}

VCK2 ck2s 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCK2 ck2s ck2 100
XB2a ck2 ck2b vddb vss bench_inv
XB2b ck2b clkc2 vddb vss bench_inv wn=1 wp=2
* ramp: -2 mV until 0.2 us, +2 mV at 10.2 us, -2 mV at 20.2 us (0.04 mV a strobe)
VD2 vd2 0 PWL(0 -2m 0.2u -2m 10.2u 2m 20.2u -2m)
B2P inp2s 0 V = v(vcm) + 0.5*v(vd2)
B2N inn2s 0 V = v(vcm) - 0.5*v(vd2)
R2P inp2s inp2 1k
R2N inn2s inn2 1k
C2P inp2 vss 0.5p
C2N inn2 vss 0.5p
X2 vdd2 vss inp2 inn2 clkc2 q2 qb2 pulsdm_comp
C2Q q2 vss 20f
C2QB qb2 vss 20f

.control
set num_threads=1
save v(q2)
tran 0.1n 20.4u 0 0.2n
let vh = const.vdd/2
* strobes at 50 ns + k*100 ns; a decision shows on Q within the strobe's high half
meas tran tu2 when v(q2)=$&vh rise=1 td=0.26u
meas tran td2 when v(q2)=$&vh fall=1 td=10.26u
let ts = floor((tu2-50n)/100n)*100n+50n
let vu2 = -2m + (ts-0.2u)*4m/10u - 0.02m
let ts = floor((td2-50n)/100n)*100n+50n
let vd2 = 2m - (ts-10.2u)*4m/10u + 0.02m
let r_off = 1e3*(vu2+vd2)/2
let r_hys = 1e3*(vu2-vd2)
echo "offset_nom_mv = $&r_off"
echo "hyst_nom_mv = $&r_hys"
.endc
.end
