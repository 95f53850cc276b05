* ota2_gain: OTA2's differential DC gain in place (project's own row ota2_gain, signoff/integ2.toml)
*
* pulsdm_integ2 runs as an integrator with its phases through real edges, in feedback as in the modulator:
* each phase 2 closes OTA2 around Ci2 with Cs2 and Cd2 on its summing nodes; its outputs drive the
* comparator pulsdm_comp (CLKC rises and falls with P1, as pulsdm_clkgen drives it); pulsdm_bias supplies IB2,
* VOCM and VCMI. No ideal amplifier: integ2's input (v1 in the modulator) comes from bench sources through
* 1 kohm a side. After power-down (1 us) and 8 reset cycles, four cycles with y = +1 and v1 = 0 walk v2 down
* by Cd2/Ci2 x 1.2 V = 0.24 V a cycle to about -0.96 V differential; then y = -1 and v1 = -0.336 V
* differential walk it up by 0.24 - 0.5 x 0.336 = 0.072 V a cycle to about +0.98 V. At the end of every
* phase 2 (OTA settled in its integrating configuration) the deck reads the differential output
* vo = OUTP - OUTN and the differential summing-node voltage vs = v(x2.sp) - v(x2.sn) (inner nets of the
* flat leaf, labelled in its layout). The OTA's incremental differential gain over each step is
* A = -(vo[k+1]-vo[k]) / (vs[k+1]-vs[k]).
*   out_cm        mean output common mode at those instants (V)
*   dc_gain_db    A over the step that holds vo = 0 (output at its common mode)
*   gain_swing_db lowest A over every step that reaches into |vo/2| <= 0.40 V, i.e. +-0.40 V single-ended
*                 around out_cm (the window is covered, edges included); printed, not a row
* Sources: input 1 kohm a side, references 200 ohm, phases and CLKC 1 kohm with 5 ns edges.
.param tclk=3.90625u

VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VDDC vddc 0 {vdd}
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
VPDB pdb_s 0 pwl(0 0 1u 0 1.005u {vdd})
RPD pd_s pd 1k
RPDB pdb_s pdb 1k
* IB1 is left open: its PMOS output rises to VDD and carries no current; integ2 takes IB2
XB vdd 0 pd ib1 ib2 vocm vcmi pulsdm_bias

* phases (non-overlap 60 ns P1->P2 and 55 ns P2->P1; P1D/P2D lag by 10 ns), 5 ns edges, 1 kohm
VP1   p1_s   0 pulse(0 {vdd} 20n 5n 5n 1883n {tclk})
VP1B  p1b_s  0 pulse({vdd} 0 20n 5n 5n 1883n {tclk})
VP1D  p1d_s  0 pulse(0 {vdd} 30n 5n 5n 1883n {tclk})
VP1DB p1db_s 0 pulse({vdd} 0 30n 5n 5n 1883n {tclk})
VP2   p2_s   0 pulse(0 {vdd} 1973n 5n 5n 1893n {tclk})
VP2B  p2b_s  0 pulse({vdd} 0 1973n 5n 5n 1893n {tclk})
VP2D  p2d_s  0 pulse(0 {vdd} 1983n 5n 5n 1893n {tclk})
VP2DB p2db_s 0 pulse({vdd} 0 1983n 5n 5n 1893n {tclk})
RP1 p1_s p1 1k
RP1B p1b_s p1b 1k
RP1D p1d_s p1d 1k
RP1DB p1db_s p1db 1k
RP2 p2_s p2 1k
RP2B p2b_s p2b 1k
RP2D p2d_s p2d 1k
RP2DB p2db_s p2db 1k
* y = +1 in cycles 8..11, y = -1 from cycle 12 (DACP = P2D.y, DACN = P2D.not y), through 1 kohm
BDP  dacp_s  0 V = v(p2d_s) * u(time - 31.25u) * u(46.875u - time)
BDPB dacpb_s 0 V = {vdd} - v(dacp_s)
BDN  dacn_s  0 V = v(p2d_s) * u(time - 46.875u)
BDNB dacnb_s 0 V = {vdd} - v(dacn_s)
RDP dacp_s dacp 1k
RDPB dacpb_s dacpb 1k
RDN dacn_s dacn 1k
RDNB dacnb_s dacnb 1k
* reset for cycles 0..7
VRST rst_s 0 pwl(0 {vdd} 31.25u {vdd} 31.255u 0)
VRSTB rstb_s 0 pwl(0 0 31.25u 0 31.255u {vdd})
RRST rst_s rst 1k
RRSTB rstb_s rstb 1k
* input (v1): 0, then -0.336 V differential from the phase 2 of cycle 11 (sampled from cycle 12)
VINP inp_s 0 pwl(0 0.9 45u 0.9 45.01u 0.732)
VINN inn_s 0 pwl(0 0.9 45u 0.9 45.01u 1.068)
RINP inp_s inp 1k
RINN inn_s inn 1k
VRP vrefp_s 0 1.5
VRN vrefn_s 0 0.3
RRP vrefp_s vrefp 200
RRN vrefn_s vrefn 200

X2 vdd2 0 inp inn vrefp vrefn vcmi vocm ib2 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v2p v2n pulsdm_integ2
* integ2's load: the comparator, as in pulsdm_top (CLKC with P1, through 1 kohm)
VCK clkc_s 0 pulse(0 {vdd} 20n 5n 5n 1883n {tclk})
RCK clkc_s clkc 1k
XC vddc 0 v2p v2n clkc q qb pulsdm_comp

.save v(v2p) v(v2n) v(x2.sp) v(x2.sn)
.tran 5n {39*tclk}

.control
set num_threads=1
run
let vod = v(v2p) - v(v2n)
let vsd = v(x2.sp) - v(x2.sn)
let voc = (v(v2p) + v(v2n))/2
let n = 31
let vo = vector(31)
let vs = vector(31)
let vc = vector(31)
let k = 0
while k < n
  let tk = (k + 9)*3.90625e-6 - 50e-9
  meas tran mo find vod at=$&tk
  meas tran ms find vsd at=$&tk
  meas tran mc find voc at=$&tk
  let vo[k] = mo
  let vs[k] = ms
  let vc[k] = mc
  let k = k + 1
end
* out_cm over the instants inside the window (the walk's start and end lie outside it)
let csum = 0
let cn = 0
let k = 0
while k < n
  if abs(vo[k]) <= 0.8
    let csum = csum + vc[k]
    let cn = cn + 1
  end
  let k = k + 1
end
let out_cm = csum/cn
let gmin = 1e12
let g0 = 0
let k = 3
while k < n - 1
  let dvo = vo[k+1] - vo[k]
  let dvs = vs[k+1] - vs[k]
  let a = -dvo/dvs
  let lo = vo[k]
  let hi = vo[k+1]
  echo "step $&k  vo $&lo to $&hi  gain $&a"
  if lo <= 0.8
    if hi >= -0.8
      if a < gmin
        let gmin = a
      end
    end
  end
  if lo <= 0
    if hi > 0
      let g0 = a
    end
  end
  let k = k + 1
end
let dc_gain_db = 20*log10(g0)
let gain_swing_db = 20*log10(gmin)
echo "dc_gain_db = $&dc_gain_db"
echo "gain_swing_db = $&gain_swing_db"
echo "out_cm = $&out_cm"
.endc
.end
