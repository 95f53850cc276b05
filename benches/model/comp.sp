* model bench, comp: pulsdm_comp offset and hysteresis from input ramps, 10 MHz strobe
*
* Run by benches/model_bench.py in its own folder, where it writes header.inc (signoff's header: models,
* corner, temperature, .param vdd) and netlist.inc (signoff's netlist).
*
* Two comparators side by side, strobed at 10 MHz (CLKC rising at 50 ns + k 100 ns, as comp_threshold's ramp),
* their differential inputs ramped up and back: held 0.2 us, up over 3 us, back over 3 us:
*   X2 fine    -1.2 mV .. +1.2 mV .. -1.2 mV (0.08 mV a strobe)
*   X3 coarse  -45 mV .. +45 mV .. -45 mV (3 mV a strobe)
* comp.txt holds Q of each; the script reads each decision 45 ns after its strobe: offset = mean of the up
* and down thresholds, hysteresis = their difference (fine ramp unless its thresholds lie outside it).
.include header.inc
.include netlist.inc

.param vcm={vdd/2}
* the bench's clock buffer: a kit inverter with its junction areas
.subckt bench_inv a y vdd vss wn=0.5 wp=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
* as comp_threshold.sp: CLKC through 100 ohm, 2 ns edges, into two kit inverters; inputs through 1 kohm with
* 0.5 pF a side (OTA2's output and Ci2); Q and QB carry 20 fF
VSS vss 0 0
VDDB vddb 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
VCM vcm 0 {vcm}
VCK ck_s 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCK ck_s ck 100
XBa ck ckb vddb vss bench_inv
XBb ckb clkc vddb vss bench_inv wn=1 wp=2
* fine ramp, +-1.2 mV differential around VCM
VD2 vd2 0 PWL(0 -1.2m 0.2u -1.2m 3.2u 1.2m 6.2u -1.2m)
B2P inp2s 0 V = v(vcm) + 0.5*v(vd2)
B2N inn2s 0 V = v(vcm) - 0.5*v(vd2)
R2P inp2s inp2 1k
R2N inn2s inn2 1k
C2P inp2 vss 0.5p
C2N inn2 vss 0.5p
X2 vdd2 vss inp2 inn2 clkc q2 qb2 pulsdm_comp
C2Q q2 vss 20f
C2QB qb2 vss 20f
* coarse ramp, +-45 mV differential around VCM
VD3 vd3 0 PWL(0 -45m 0.2u -45m 3.2u 45m 6.2u -45m)
B3P inp3s 0 V = v(vcm) + 0.5*v(vd3)
B3N inn3s 0 V = v(vcm) - 0.5*v(vd3)
R3P inp3s inp3 1k
R3N inn3s inn3 1k
C3P inp3 vss 0.5p
C3N inn3 vss 0.5p
X3 vdd3 vss inp3 inn3 clkc q3 qb3 pulsdm_comp
C3Q q3 vss 20f
C3QB qb3 vss 20f
.control
save v(q2) v(q3)
* 0.5 ns step limit: the regenerating latch needs short steps to resolve a sub-mV input (comp_decision uses
* 0.2 ns; at tt the thresholds of both ramps were the same strobes at 0.2, 0.5 and 1 ns)
tran 0.1n 6.3u 0 0.5n
wrdata comp.txt v(q2) v(q3)
.endc
.end
