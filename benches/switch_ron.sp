* switch_ron: on-resistance of every input and DAC transmission gate, in place in both integrators (DR-5)
*
* How it is measured: both leaves are held static by their control ports (phase gates at the rails through
* 1 kohm), so that two gates in series connect two bench sources through a left-plate node: a DC current then
* flows through both gates, and each gate's resistance is the voltage across it (port net to the inner
* left-plate net, e.g. v(inp) - v(x1.lp)) over the source's current. The sources sit at VX and VX + 10 mV, VX
* swept 0.3 to 1.5 V, so each gate is measured at one level with a 10 mV drop (small-signal, in the linear
* region). The integrators are in power-down (PD high, RST high): the OTA is off and every bias gate at a rail,
* which fixes the DC operating point; a gate's resistance depends only on its terminal voltages, its gate
* levels and its body (VSS, VDD), which are those of operation. pulsdm_bias is in place (off in power-down).
*   sweep 1: P1D, DACP high. integ1: INP -> LP -> VREFP and INN -> LN -> VREFN (SINP, SDPP, SINN, SDPN).
*            integ2: VREFP2 -> DP -> DN -> VREFN2 (SDPP, SDSH, SDPN).
*   sweep 2: P1D, DACN, P2D high. integ1: INP -> LP -> VREFN and INN -> LN -> VREFP (SINP, SDNP, SINN, SDNN).
*            integ2: VREFN2 -> DP -> DN -> VREFP2 (SDNP, SDSH, SDNN) and INP2 -> LP -> LN -> INN2 (SINP, SSH, SINN).
* integ2's inputs are driven here by bench sources (in the modulator, by integ1's outputs).
*   ron_max_kohm   worst gate over 0.3 to 1.5 V, integ1's and integ2's gates (budget 20 kohm at ss_cold)
*   ron1_max_kohm  integ1's gates alone;  ron2_max_kohm  integ2's gates alone
* Sources: input 1 kohm a side, each reference 200 ohm; controls 1 kohm.

VDD vdd 0 {vdd}
VX vx 0 0.9
* control levels (1 kohm); altered between the two sweeps
VPD pd_s 0 {vdd}
VPDB pdb_s 0 0
VRST rst_s 0 {vdd}
VRSTB rstb_s 0 0
VP1 p1_s 0 0
VP1B p1b_s 0 {vdd}
VP1D p1d_s 0 {vdd}
VP1DB p1db_s 0 0
VP2 p2_s 0 0
VP2B p2b_s 0 {vdd}
VP2D p2d_s 0 0
VP2DB p2db_s 0 {vdd}
VDP dacp_s 0 {vdd}
VDPB dacpb_s 0 0
VDN dacn_s 0 0
VDNB dacnb_s 0 {vdd}
RPD pd_s pd 1k
RPDB pdb_s pdb 1k
RRST rst_s rst 1k
RRSTB rstb_s rstb 1k
RP1 p1_s p1 1k
RP1B p1b_s p1b 1k
RP1D p1d_s p1d 1k
RP1DB p1db_s p1db 1k
RP2 p2_s p2 1k
RP2B p2b_s p2b 1k
RP2D p2d_s p2d 1k
RP2DB p2db_s p2db 1k
RDP dacp_s dacp 1k
RDPB dacpb_s dacpb 1k
RDN dacn_s dacn 1k
RDNB dacnb_s dacnb 1k
XB vdd 0 pd ib1 ib2 vocm vcmi pulsdm_bias

* integ1: inputs at VX + 10 mV (1 kohm), references at VX (200 ohm)
VINP1 inp1_s 0 DC 0
VINN1 inn1_s 0 DC 0
BINP1 inp1_b inp1_s V = v(vx) + 0.01
BINN1 inn1_b inn1_s V = v(vx) + 0.01
RINP1 inp1_b inp1 1k
RINN1 inn1_b inn1 1k
VRP1 vrp1_s 0 DC 0
VRN1 vrn1_s 0 DC 0
BRP1 vrp1_b vrp1_s V = v(vx)
BRN1 vrn1_b vrn1_s V = v(vx)
RRP1 vrp1_b vrefp1 200
RRN1 vrn1_b vrefn1 200
X1 vdd 0 inp1 inn1 vrefp1 vrefn1 vcmi vocm ib1 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v1p v1n pulsdm_integ1

* integ2: INP2 at VX + 10 mV, INN2 at VX (1 kohm); VREFP2 at VX + 10 mV, VREFN2 at VX (200 ohm)
VINP2 inp2_s 0 DC 0
VINN2 inn2_s 0 DC 0
BINP2 inp2_b inp2_s V = v(vx) + 0.01
BINN2 inn2_b inn2_s V = v(vx)
RINP2 inp2_b inp2 1k
RINN2 inn2_b inn2 1k
VRP2 vrp2_s 0 DC 0
VRN2 vrn2_s 0 DC 0
BRP2 vrp2_b vrp2_s V = v(vx) + 0.01
BRN2 vrn2_b vrn2_s V = v(vx)
RRP2 vrp2_b vrefp2 200
RRN2 vrn2_b vrefn2 200
X2 vdd 0 inp2 inn2 vrefp2 vrefn2 vcmi vocm ib2 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v2p v2n pulsdm_integ2
CLP v2p 0 5f
CLN v2n 0 5f

.control
set num_threads=1
* ---- sweep 1: P1D, DACP ----
dc VX 0.3 1.5 0.02
let r1a = abs((v(inp1) - v(x1.lp))/i(VINP1))
let r1b = abs((v(x1.lp) - v(vrefp1))/i(VINP1))
let r1c = abs((v(inn1) - v(x1.ln))/i(VINN1))
let r1d = abs((v(x1.ln) - v(vrefn1))/i(VINN1))
let r2a = abs((v(vrefp2) - v(x2.dp))/i(VRP2))
let r2b = abs((v(x2.dp) - v(x2.dn))/i(VRP2))
let r2c = abs((v(x2.dn) - v(vrefn2))/i(VRP2))
* ---- sweep 2: P1D, DACN, P2D ----
alter VDP dc = 0
alter VDPB dc = {vdd}
alter VDN dc = {vdd}
alter VDNB dc = 0
alter VP2D dc = {vdd}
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
let m1 = 0
let m2 = 0
foreach rv dc1.r1a dc1.r1b dc1.r1c dc1.r1d q1a q1b q1c q1d
  let vm = vecmax($rv)
  if vm > m1
    let m1 = vm
  end
end
foreach rv dc1.r2a dc1.r2b dc1.r2c q2a q2b q2c q2d q2e q2f
  let vm = vecmax($rv)
  if vm > m2
    let m2 = vm
  end
end
let sinp_mid_kohm = dc1.r1a[30]/1000
let ron1_max_kohm = m1/1000
let ron2_max_kohm = m2/1000
let ron_max_kohm = ron1_max_kohm
if ron2_max_kohm > ron_max_kohm
  let ron_max_kohm = ron2_max_kohm
end
echo "integ1 SINP at 0.9 V: $&sinp_mid_kohm kohm"
echo "ron1_max_kohm = $&ron1_max_kohm"
echo "ron2_max_kohm = $&ron2_max_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
