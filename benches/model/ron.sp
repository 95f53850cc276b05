* model bench, ron: on-resistance tables of the input and DAC gates (circuit of benches/switch_ron.sp)
*
* Run by benches/model_bench.py in its own folder, where it writes header.inc (signoff's header: models,
* corner, temperature, .param vdd), netlist.inc (signoff's netlist: integ1 extracted) and
* switch_ron_circuit.inc: benches/switch_ron.sp up to its .control line, unchanged (that deck's circuit, the
* integrators held static with the gates in place, VX swept 0.3 to 1.5 V with 10 mV across each gate).
* The two sweeps below are those of switch_ron.sp; here every gate's resistance is written out against VX
* (ron1.txt, ron2.txt) for the model's tables of Ron against the gate's voltage (DR-5).
.include header.inc
.include netlist.inc
.include switch_ron_circuit.inc
* the supply as a vector for the .control section's alter commands
.csparam vsup = {vdd}

.control
* ---- sweep 1: P1D, DACP high ----
dc VX 0.3 1.5 0.02
let r1a = abs((v(inp1) - v(x1.lp))/i(VINP1))
let r1b = abs((v(x1.lp) - v(vrefp1))/i(VINP1))
let r1c = abs((v(inn1) - v(x1.ln))/i(VINN1))
let r1d = abs((v(x1.ln) - v(vrefn1))/i(VINN1))
let r2a = abs((v(vrefp2) - v(x2.dp))/i(VRP2))
let r2b = abs((v(x2.dp) - v(x2.dn))/i(VRP2))
let r2c = abs((v(x2.dn) - v(vrefn2))/i(VRP2))
wrdata ron1.txt r1a r1b r1c r1d r2a r2b r2c
* ---- sweep 2: P1D, DACN, P2D high ----
alter VDP dc = 0
alter VDPB dc = $&vsup
alter VDN dc = $&vsup
alter VDNB dc = 0
alter VP2D dc = $&vsup
alter VP2DB dc = 0
dc VX 0.3 1.5 0.02
let q1a = abs((v(inp1) - v(x1.lp))/i(VINP1))
let q1b = abs((v(x1.lp) - v(vrefn1))/i(VINP1))
let q1c = abs((v(inn1) - v(x1.ln))/i(VINN1))
let q1d = abs((v(x1.ln) - v(vrefp1))/i(VINN1))
let q2a = abs((v(vrefn2) - v(x2.dp))/i(VRN2))
let q2b = abs((v(x2.dp) - v(x2.dn))/i(VRN2))
let q2c = abs((v(x2.dn) - v(vrefp2))/i(VRN2))
let q2d = abs((v(inp2) - v(x2.lp))/i(VINP2))
let q2e = abs((v(x2.lp) - v(x2.ln))/i(VINP2))
let q2f = abs((v(x2.ln) - v(inn2))/i(VINP2))
wrdata ron2.txt q1a q1b q1c q1d q2a q2b q2c q2d q2e q2f
.endc
.end
