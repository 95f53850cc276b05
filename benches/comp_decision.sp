pulsdm_comp decision: decision time at 1 mV through the SR latch, kickback, static and average current
* Plain ngspice deck. Models, .temp and .param vdd come from the runner (signoff or a plain header).
* Bench of signoff/comp.toml's row comp_decision (architecture, Budgets: decision and SR latch <= 50 ns at
* 1 mV). The modulator's strobe timing (256 kHz, CLKC high in the first half, as P1), +-1 mV alternating each
* cycle: decision time through the SR latch, kickback on the inputs, current while decided and precharged.
* The input thresholds (offset, hysteresis) are benches/comp_threshold.sp (nominal) and benches/comp_offset.sp
* (mismatch samples).
* The regenerating latch needs small time steps to resolve a sub-mV input: reltol 1e-4 and a 0.2 ns step limit
* (checked against 0.02 ns: same thresholds on a 0.04 mV grid; without a limit decisions at 1 mV came out wrong).
* Inputs: ideal bench sources through 1 kohm with 0.5 pF to VSS a side (stands in for OTA2's output and Ci2).
* CLKC: pulse through 1 kohm with 5 ns edges into two kit-device inverters (as the clock generator's CLKC driver).
* Q and QB each carry 20 fF (DOUT buffer and the clock generator's DAC gates).

.param vcm={vdd/2}
.param tck=3.90625u
.options reltol=1e-4
.csparam vdd={vdd}
.csparam tck=3.90625u

.subckt bench_inv a y vdd vss wn=0.5 wp=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

VSS vss 0 0
VDDB vddb 0 {vdd}
VDD1 vdd1 0 {vdd}
VCM vcm 0 {vcm}

VCK1 ck1s 0 PULSE(0 {vdd} 1u 5n 5n {tck/2-5n} {tck})
RCK1 ck1s ck1 1k
XB1a ck1 ck1b vddb vss bench_inv
XB1b ck1b clkc1 vddb vss bench_inv wn=1 wp=2
* differential input: -1 mV at the first strobe, then alternating; it changes mid-precharge
VD1 vd1 0 PULSE(-1m 1m {1u+0.75*tck} 1n 1n {tck} {2*tck})
B1P inp1s 0 V = v(vcm) + 0.5*v(vd1)
B1N inn1s 0 V = v(vcm) - 0.5*v(vd1)
R1P inp1s inp1 1k
R1N inn1s inn1 1k
C1P inp1 vss 0.5p
C1N inn1 vss 0.5p
X1 vdd1 vss inp1 inn1 clkc1 q1 qb1 pulsdm_comp
C1Q q1 vss 20f
C1QB qb1 vss 20f

.control
set num_threads=1
save v(clkc1) v(q1) v(inp1) v(inn1) v(inp1s) v(inn1s) i(vdd1)
tran 0.1n 24.5u 0 0.2n
let vh = const.vdd/2
let tck = const.tck
* decision time: strobe 3 (+1 mV, Q rises) and strobe 4 (-1 mV, Q falls), from CLKC at VDD/2 to Q at VDD/2
meas tran tdr trig v(clkc1) val=$&vh rise=1 td=12u targ v(q1) val=$&vh rise=1 td=12u
meas tran tdf trig v(clkc1) val=$&vh rise=1 td=16u targ v(q1) val=$&vh fall=1 td=16u
* kickback: input differential and CM error after strobe 3 (peak in the first 100 ns, what is left 500 ns after)
let t3 = 1u+3*tck
let t3a = t3+100n
let t3b = t3+500n
let kd = (v(inp1)-v(inn1)) - (v(inp1s)-v(inn1s))
let kc = 0.5*(v(inp1)+v(inn1)) - 0.5*(v(inp1s)+v(inn1s))
meas tran kdmax max kd from=$&t3 to=$&t3a
meas tran kdmin min kd from=$&t3 to=$&t3a
meas tran kcmax max kc from=$&t3 to=$&t3a
meas tran kcmin min kc from=$&t3 to=$&t3a
meas tran kd500 find kd at=$&t3b
meas tran kc500 find kc at=$&t3b
* supply current of the comparator alone: decided and held (CLKC high) and precharged (CLKC low) after
* strobe 5; average over cycles 3 to 5 (OP ON DP DN Q QB charged once a cycle)
let t5 = 1u+5*tck
let w1 = t5+300n
let w2 = t5+1.9u
let w3 = t5+2.3u
let w4 = t5+3.85u
let w5 = t3-10n
let w6 = t3+3*tck-10n
meas tran ihold avg i(vdd1) from=$&w1 to=$&w2
meas tran iprech avg i(vdd1) from=$&w3 to=$&w4
meas tran iavg avg i(vdd1) from=$&w5 to=$&w6
let r_dec = 1e9*max(tdr,tdf)
let r_decr = 1e9*tdr
let r_decf = 1e9*tdf
let r_kd = 1e3*max(kdmax,-kdmin)
let r_kc = 1e3*max(kcmax,-kcmin)
let r_kd5 = 1e6*abs(kd500)
let r_kc5 = 1e6*abs(kc500)
let r_ih = -1e9*ihold
let r_ip = -1e9*iprech
let r_ia = -1e9*iavg
echo "decision_ns = $&r_dec"
echo "decision_rise_ns = $&r_decr"
echo "decision_fall_ns = $&r_decf"
echo "kick_diff_mv = $&r_kd"
echo "kick_cm_mv = $&r_kc"
echo "kick_diff_500ns_uv = $&r_kd5"
echo "kick_cm_500ns_uv = $&r_kc5"
echo "ihold_na = $&r_ih"
echo "iprech_na = $&r_ip"
echo "iavg_na = $&r_ia"
.endc
.end
