* model bench, ota: OTA1 and OTA2 in their integrators held in phase 2; gain, swing, .noise, Cp
*
* Run by benches/model_bench.py in its own folder, where it writes the includes header.inc (signoff's header:
* models, corner, temperature, .param vdd), netlist.inc (signoff's netlist: integ1 extracted) and
* ota_probes.inc (one cap_mim_m3_1 unit of each size that the netlist's integrators use, nprb of them).
*
* pulsdm_integ1 loaded by pulsdm_integ2, both fed by pulsdm_bias, held in phase 2 (integrating) by DC levels
* on the phase ports. A held SC circuit has no DC operating point of its own (the summing nodes and each
* SC-CMFB node CMC float), so a bench servo sets the one that the running circuit reaches: through 1e14 H
* inductors (a short at DC, above 1e12 ohm from 0.1 Hz up, noiseless) each summing node is held at
* VCMI + (vod - vt)/2 and each CMC at V(IB) + out_cm - VOCM (the SC-CMFB's steady-state law). The AC
* analyses see the integrating configuration as it is.
* Prints (echo), read by the script:
*   op0, op, op2  the operating points (all switches closed; phase 2; phase 2 with the servo's references)
*   gain0         A = |vod / vsd| at 1 Hz of OTA1 and OTA2 in dB at vt = 0 (vsd: differential summing node)
*   gainpt        the same at vt = +-0.5 .. +-1.5 V differential (the output swing: where A falls 6 dB)
*   noise1.txt, noise2.txt   .noise of each integrator's differential summing node, 0.1 Hz .. 1 GHz
*   inj1, inj2    phase 1 held, 1 MHz AC current into the summing nodes: vsd and vod (Cp)
*   probe k I     imaginary current of MIM probe k at 1 MHz, 1 V (its capacitance)
.include header.inc
.include netlist.inc
* the supply as a vector for the .control section's alter commands
.csparam vsup = {vdd}

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
XB vdd 0 pd ib1 ib2 vocm vcmi pulsdm_bias
* phase ports: DC levels. First every switch path closed (P1, P1D, P2, P2D, RST; DAC off), so that each
* summing node, output and CMFB node is tied to VCMI, VOCM or IB by the circuit's own switches: the bias's
* operating point is taken there. Then phase 2 held (integrating), y = +1 (DACP).
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP1D p1d 0 {vdd}
VP1DB p1db 0 0
VP2 p2 0 {vdd}
VP2B p2b 0 0
VP2D p2d 0 {vdd}
VP2DB p2db 0 0
VDP dacp 0 0
VDPB dacpb 0 {vdd}
VDN dacn 0 0
VDNB dacnb 0 {vdd}
VRST rst 0 {vdd}
VRSTB rstb 0 0
* input 1 kohm a side; references 200 ohm, with a differential AC source (the .noise input)
VINP inp_s 0 0.9
VINN inn_s 0 0.9
RINP inp_s inp 1k
RINN inn_s inn 1k
VAC acin 0 DC 0 AC 1
ERP vrp_e 0 acin 0 0.5
ERN vrn_e 0 acin 0 -0.5
VRP vrefp_s vrp_e 1.5
VRN vrefn_s vrn_e 0.3
.include integ_pair.inc
* DC servo. References: tracking the bias in the first operating point (VSEL = 1, every switch closed, which
* agrees with the servo), then held at fixed values (VSEL = 0), so that no sweep point can pull the bias
* elsewhere; in phase 2 they are set once more to the bias's outputs there (with every switch closed the
* outputs' current imbalance flows into VOCM and moves it by about 26 mV).
VSEL sel 0 1
VRCM rcm 0 0
VRIB1 rib1 0 0
VRIB2 rib2 0 0
VROCM rocm 0 0
BCM cm 0 V = v(sel)*v(vcmi) + (1 - v(sel))*v(rcm)
BIB1 ibr1 0 V = v(sel)*v(ib1) + (1 - v(sel))*v(rib1)
BIB2 ibr2 0 V = v(sel)*v(ib2) + (1 - v(sel))*v(rib2)
BOCM ocm 0 V = v(sel)*v(vocm) + (1 - v(sel))*v(rocm)
* vt: the differential output level that the servo holds (VT1, VT2), swept in the gain loop
VT1 vt1 0 0
VT2 vt2 0 0
BS1P s1p 0 V = v(cm) + 0.5*(v(v1p) - v(v1n) - v(vt1))
BS1N s1n 0 V = v(cm) - 0.5*(v(v1p) - v(v1n) - v(vt1))
BC1 c1 0 V = v(ibr1) + 0.5*(v(v1p) + v(v1n)) - v(ocm)
L1P s1p x1.sp 1e14
L1N s1n x1.sn 1e14
L1C c1 x1.cmc 1e14
BS2P s2p 0 V = v(cm) + 0.5*(v(v2p) - v(v2n) - v(vt2))
BS2N s2n 0 V = v(cm) - 0.5*(v(v2p) - v(v2n) - v(vt2))
BC2 c2 0 V = v(ibr2) + 0.5*(v(v2p) + v(v2n)) - v(ocm)
L2P s2p x2.sp 1e14
L2N s2n x2.sn 1e14
L2C c2 x2.cmc 1e14
* AC current into the summing nodes (Cp, phase 1), off until then
IJ1P 0 x1.sp DC 0 AC 0
IJ1N 0 x1.sn DC 0 AC 0
IJ2P 0 x2.sp DC 0 AC 0
IJ2N 0 x2.sn DC 0 AC 0
* one MIM unit of each size, for its capacitance at this corner: XPRBk prbk 0 cap_mim_m3_1, VPRBk prbk 0 AC 1
.include ota_probes.inc

.control
* ---- operating point with every switch closed; the references track the bias ----
op
let vcmi0 = v(vcmi)
let vocm0 = v(vocm)
let ib10 = v(ib1)
let ib20 = v(ib2)
let cm10 = 0.5*(v(v1p) + v(v1n))
let cm20 = 0.5*(v(v2p) + v(v2n))
echo "op0 $&vcmi0 $&vocm0 $&ib10 $&ib20 $&cm10 $&cm20"
alter VRCM dc = $&vcmi0
alter VRIB1 dc = $&ib10
alter VRIB2 dc = $&ib20
alter VROCM dc = $&vocm0
alter VSEL dc = 0
* ---- phase 2 held (P1, P1D, RST open; P2, P2D closed), y = +1 ----
alter VP1 dc = 0
alter VP1B dc = $&vsup
alter VP1D dc = 0
alter VP1DB dc = $&vsup
alter VRST dc = 0
alter VRSTB dc = $&vsup
alter VDP dc = $&vsup
alter VDPB dc = 0
op
let vcmi1 = v(vcmi)
let vocm1 = v(vocm)
let ib11 = v(ib1)
let ib21 = v(ib2)
alter VRCM dc = $&vcmi1
alter VRIB1 dc = $&ib11
alter VRIB2 dc = $&ib21
alter VROCM dc = $&vocm1
echo "op $&vcmi1 $&vocm1 $&ib11 $&ib21"
op
let od1 = v(v1p) - v(v1n)
let od2 = v(v2p) - v(v2n)
let cm1 = 0.5*(v(v1p) + v(v1n))
let cm2 = 0.5*(v(v2p) + v(v2n))
let sc1 = 0.5*(v(x1.sp) + v(x1.sn))
let sc2 = 0.5*(v(x2.sp) + v(x2.sn))
echo "op2 $&od1 $&od2 $&cm1 $&cm2 $&sc1 $&sc2"
* ---- gain at 1 Hz, at vt = 0 and along the output swing ----
ac lin 1 1 1
let a1 = mag((v(v1p)-v(v1n))/(v(x1.sp)-v(x1.sn)))
let a2 = mag((v(v2p)-v(v2n))/(v(x2.sp)-v(x2.sn)))
let d10 = db(a1)
let d20 = db(a2)
echo "gain0 $&d10 $&d20"
foreach vt 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 -0.5 -0.6 -0.7 -0.8 -0.9 -1.0 -1.1 -1.2 -1.3 -1.4 -1.5
  alter VT1 dc = $vt
  alter VT2 dc = $vt
  ac lin 1 1 1
  let a1 = mag((v(v1p)-v(v1n))/(v(x1.sp)-v(x1.sn)))
  let a2 = mag((v(v2p)-v(v2n))/(v(x2.sp)-v(x2.sn)))
  let d1 = db(a1)
  let d2 = db(a2)
  echo "gainpt $vt $&d1 $&d2"
end
alter VT1 dc = 0
alter VT2 dc = 0
* ---- noise at each summing node (the default solver: klu breaks .noise) ----
destroy all
noise v(x1.sp, x1.sn) vac dec 10 0.1 1e9
setplot noise1
wrdata noise1.txt onoise_spectrum
destroy all
noise v(x2.sp, x2.sn) vac dec 10 0.1 1e9
setplot noise1
wrdata noise2.txt onoise_spectrum
echo "noiseplot $curplotname"
destroy all
* ---- phase 1 held: the summing nodes float but for the servo; AC current in, 1 MHz ----
alter VP1 dc = $&vsup
alter VP1B dc = 0
alter VP1D dc = $&vsup
alter VP1DB dc = 0
alter VP2 dc = 0
alter VP2B dc = $&vsup
alter VP2D dc = 0
alter VP2DB dc = $&vsup
alter VDP dc = 0
alter VDPB dc = $&vsup
alter IJ1P ac = 0.5
alter IJ1N ac = -0.5
ac lin 1 1e6 1e6
let vs = v(x1.sp) - v(x1.sn)
let vo = v(v1p) - v(v1n)
let vsr = real(vs)
let vsi = imag(vs)
let vor = real(vo)
let voi = imag(vo)
echo "inj1 $&vsr $&vsi $&vor $&voi"
* the MIM probes, in the same analysis (I = j w C V)
let k = 0
while k < nprb
  let ip = imag(i(vprb$&k))
  echo "probe $&k $&ip"
  let k = k + 1
end
alter IJ1P ac = 0
alter IJ1N ac = 0
alter IJ2P ac = 0.5
alter IJ2N ac = -0.5
destroy all
ac lin 1 1e6 1e6
let vs = v(x2.sp) - v(x2.sn)
let vo = v(v2p) - v(v2n)
let vsr = real(vs)
let vsi = imag(vs)
let vor = real(vo)
let voi = imag(vo)
echo "inj2 $&vsr $&vsi $&vor $&voi"
.endc
.end
