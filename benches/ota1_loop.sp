* ota1_loop: OTA1 differential and common-mode loop phase margins, integ1 held in phase 2, phase 1 and reset
*
* No loop is broken inside the flat leaf (DR-2): the margin is an ESTIMATE taken from the ports. The device
* under test is pulsdm_integ1 (OTA1), loaded as in the modulator by pulsdm_integ2; pulsdm_bias supplies IB, VOCM and VCMI. After power-down (1 us), 6 reset cycles and 2 run
* cycles with the phases running through real edges (so that the SC-CMFB capacitors hold their charge), the phase
* ports hold each configuration in turn: phase 2 (P2, P2D, DACP high), phase 1 (P1, P1D high), reset in phase 1
* and reset in phase 2. In each, a step of the bench source VINJP/VINJN (1 ns edge, 100 ohm) drives a kit MIM capacitor
* (cap_mim_m3_1, 5 x 5 um, on each output for the whole run) and injects a small charge into OUTP and OUTN:
* opposite signs for the differential loop, equal signs for the common-mode loop (outputs within about 10 mV).
* The response y(t) (differential, or common-mode, output minus its value before the step, with the
* baseline's drift over the 400 ns before the step removed) returns to zero as the loop restores the summing
* nodes (or CMC). For a loop with two poles (unity-gain wu, second pole p2, r = p2/wu) the response to a charge
* step is y(s) = K (s + p2)/(s^2 + p2 s + p2 wu): it undershoots by U = exp(-pi z/sqrt(1 - z^2)) of its initial
* value K, with z = sqrt(r)/2, and not at all for r >= 4. The estimate takes z from the measured undershoot and
* PM = atan(1/x), x^2 = (sqrt(1 + 4/r^2) - 1)/2; with no undershoot (U < 0.1 percent) it prints the bound
* 76.3 deg (r = 4), which reads "at least 76". The initial value includes fast charge sharing through the
* switches, so a real undershoot would read slightly small: ESTIMATES from the ports, read from undershoot.
* (A scratch open-loop AC of the OTAs, lifted from the leaf with an ideal CMFB and lumped loads, gave 87 to
* 90 deg over the same configurations at ss: the ports show no ringing, as expected.)
* One figure a configuration; the worst as pm_deg (differential: P1, P2) and cm_pm_deg (P1, P2, reset).
* Sources: input 1 kohm a side, references 200 ohm, phases 1 kohm with 5 ns edges.
.param vs=0.3

VDD vdd 0 {vdd}
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
VPDB pdb_s 0 pwl(0 0 1u 0 1.005u {vdd})
RPD pd_s pd 1k
RPDB pdb_s pdb 1k
XB vdd 0 pd ib1 ib2 vocm vcmi pulsdm_bias

VP1 p1_s 0 pwl(0 0 0.0200u 0 0.0250u {vdd} 1.9080u {vdd} 1.9130u 0 3.9263u 0 3.9312u {vdd} 5.8142u {vdd} 5.8192u 0 7.8325u 0 7.8375u {vdd} 9.7205u {vdd} 9.7255u 0 11.7387u 0 11.7438u {vdd} 13.6267u {vdd} 13.6318u 0 15.6450u 0 15.6500u {vdd} 17.5330u {vdd} 17.5380u 0 19.5512u 0 19.5562u {vdd} 21.4393u {vdd} 21.4443u 0 23.4575u 0 23.4625u {vdd} 25.3455u {vdd} 25.3505u 0 27.3637u 0 27.3687u {vdd} 29.2518u {vdd} 29.2568u 0 31.2700u 0 31.2750u {vdd} 33.1580u {vdd} 33.1630u 0 39.3100u 0 39.3150u {vdd} 50.7500u {vdd} 50.7550u 0)
VP1B p1b_s 0 pwl(0 {vdd} 0.0200u {vdd} 0.0250u 0 1.9080u 0 1.9130u {vdd} 3.9263u {vdd} 3.9312u 0 5.8142u 0 5.8192u {vdd} 7.8325u {vdd} 7.8375u 0 9.7205u 0 9.7255u {vdd} 11.7387u {vdd} 11.7438u 0 13.6267u 0 13.6318u {vdd} 15.6450u {vdd} 15.6500u 0 17.5330u 0 17.5380u {vdd} 19.5512u {vdd} 19.5562u 0 21.4393u 0 21.4443u {vdd} 23.4575u {vdd} 23.4625u 0 25.3455u 0 25.3505u {vdd} 27.3637u {vdd} 27.3687u 0 29.2518u 0 29.2568u {vdd} 31.2700u {vdd} 31.2750u 0 33.1580u 0 33.1630u {vdd} 39.3100u {vdd} 39.3150u 0 50.7500u 0 50.7550u {vdd})
RP1 p1_s p1 1k
RP1B p1b_s p1b 1k
VP1D p1d_s 0 pwl(0 0 0.0300u 0 0.0350u {vdd} 1.9180u {vdd} 1.9230u 0 3.9362u 0 3.9412u {vdd} 5.8243u {vdd} 5.8293u 0 7.8425u 0 7.8475u {vdd} 9.7305u {vdd} 9.7355u 0 11.7487u 0 11.7538u {vdd} 13.6367u {vdd} 13.6418u 0 15.6550u 0 15.6600u {vdd} 17.5430u {vdd} 17.5480u 0 19.5613u 0 19.5663u {vdd} 21.4492u {vdd} 21.4542u 0 23.4675u 0 23.4725u {vdd} 25.3555u {vdd} 25.3605u 0 27.3738u 0 27.3788u {vdd} 29.2617u {vdd} 29.2667u 0 31.2800u 0 31.2850u {vdd} 33.1680u {vdd} 33.1730u 0 39.3200u 0 39.3250u {vdd} 50.7600u {vdd} 50.7650u 0)
VP1DB p1db_s 0 pwl(0 {vdd} 0.0300u {vdd} 0.0350u 0 1.9180u 0 1.9230u {vdd} 3.9362u {vdd} 3.9412u 0 5.8243u 0 5.8293u {vdd} 7.8425u {vdd} 7.8475u 0 9.7305u 0 9.7355u {vdd} 11.7487u {vdd} 11.7538u 0 13.6367u 0 13.6418u {vdd} 15.6550u {vdd} 15.6600u 0 17.5430u 0 17.5480u {vdd} 19.5613u {vdd} 19.5663u 0 21.4492u 0 21.4542u {vdd} 23.4675u {vdd} 23.4725u 0 25.3555u 0 25.3605u {vdd} 27.3738u {vdd} 27.3788u 0 29.2617u 0 29.2667u {vdd} 31.2800u {vdd} 31.2850u 0 33.1680u 0 33.1730u {vdd} 39.3200u {vdd} 39.3250u 0 50.7600u 0 50.7650u {vdd})
RP1D p1d_s p1d 1k
RP1DB p1db_s p1db 1k
VP2 p2_s 0 pwl(0 0 1.9730u 0 1.9780u {vdd} 3.8710u {vdd} 3.8760u 0 5.8792u 0 5.8842u {vdd} 7.7773u {vdd} 7.7823u 0 9.7855u 0 9.7905u {vdd} 11.6835u {vdd} 11.6885u 0 13.6918u 0 13.6968u {vdd} 15.5898u {vdd} 15.5948u 0 17.5980u 0 17.6030u {vdd} 19.4960u {vdd} 19.5010u 0 21.5042u 0 21.5092u {vdd} 23.4022u {vdd} 23.4072u 0 25.4105u 0 25.4155u {vdd} 27.3085u {vdd} 27.3135u 0 29.3167u 0 29.3217u {vdd} 31.2147u {vdd} 31.2197u 0 33.2230u 0 33.2280u {vdd} 39.2500u {vdd} 39.2550u 0 50.8100u 0 50.8150u {vdd})
VP2B p2b_s 0 pwl(0 {vdd} 1.9730u {vdd} 1.9780u 0 3.8710u 0 3.8760u {vdd} 5.8792u {vdd} 5.8842u 0 7.7773u 0 7.7823u {vdd} 9.7855u {vdd} 9.7905u 0 11.6835u 0 11.6885u {vdd} 13.6918u {vdd} 13.6968u 0 15.5898u 0 15.5948u {vdd} 17.5980u {vdd} 17.6030u 0 19.4960u 0 19.5010u {vdd} 21.5042u {vdd} 21.5092u 0 23.4022u 0 23.4072u {vdd} 25.4105u {vdd} 25.4155u 0 27.3085u 0 27.3135u {vdd} 29.3167u {vdd} 29.3217u 0 31.2147u 0 31.2197u {vdd} 33.2230u {vdd} 33.2280u 0 39.2500u 0 39.2550u {vdd} 50.8100u {vdd} 50.8150u 0)
RP2 p2_s p2 1k
RP2B p2b_s p2b 1k
VP2D p2d_s 0 pwl(0 0 1.9830u 0 1.9880u {vdd} 3.8810u {vdd} 3.8860u 0 5.8893u 0 5.8943u {vdd} 7.7873u {vdd} 7.7923u 0 9.7955u 0 9.8005u {vdd} 11.6935u {vdd} 11.6985u 0 13.7018u 0 13.7068u {vdd} 15.5998u {vdd} 15.6048u 0 17.6080u 0 17.6130u {vdd} 19.5060u {vdd} 19.5110u 0 21.5143u 0 21.5192u {vdd} 23.4123u {vdd} 23.4172u 0 25.4205u 0 25.4255u {vdd} 27.3185u {vdd} 27.3235u 0 29.3268u 0 29.3317u {vdd} 31.2248u {vdd} 31.2297u 0 33.2330u 0 33.2380u {vdd} 39.2600u {vdd} 39.2650u 0 50.8200u 0 50.8250u {vdd})
VP2DB p2db_s 0 pwl(0 {vdd} 1.9830u {vdd} 1.9880u 0 3.8810u 0 3.8860u {vdd} 5.8893u {vdd} 5.8943u 0 7.7873u 0 7.7923u {vdd} 9.7955u {vdd} 9.8005u 0 11.6935u 0 11.6985u {vdd} 13.7018u {vdd} 13.7068u 0 15.5998u 0 15.6048u {vdd} 17.6080u {vdd} 17.6130u 0 19.5060u 0 19.5110u {vdd} 21.5143u {vdd} 21.5192u 0 23.4123u 0 23.4172u {vdd} 25.4205u {vdd} 25.4255u 0 27.3185u 0 27.3235u {vdd} 29.3268u {vdd} 29.3317u 0 31.2248u 0 31.2297u {vdd} 33.2330u {vdd} 33.2380u 0 39.2600u 0 39.2650u {vdd} 50.8200u {vdd} 50.8250u 0)
RP2D p2d_s p2d 1k
RP2DB p2db_s p2db 1k
VDACP dacp_s 0 pwl(0 0 1.9830u 0 1.9880u {vdd} 3.8810u {vdd} 3.8860u 0 9.7955u 0 9.8005u {vdd} 11.6935u {vdd} 11.6985u 0 17.6080u 0 17.6130u {vdd} 19.5060u {vdd} 19.5110u 0 25.4205u 0 25.4255u {vdd} 27.3185u {vdd} 27.3235u 0 33.2330u 0 33.2380u {vdd} 39.2600u {vdd} 39.2650u 0)
VDACPB dacpb_s 0 pwl(0 {vdd} 1.9830u {vdd} 1.9880u 0 3.8810u 0 3.8860u {vdd} 9.7955u {vdd} 9.8005u 0 11.6935u 0 11.6985u {vdd} 17.6080u {vdd} 17.6130u 0 19.5060u 0 19.5110u {vdd} 25.4205u {vdd} 25.4255u 0 27.3185u 0 27.3235u {vdd} 33.2330u {vdd} 33.2380u 0 39.2600u 0 39.2650u {vdd})
RDACP dacp_s dacp 1k
RDACPB dacpb_s dacpb 1k
VDACN dacn_s 0 pwl(0 0 5.8893u 0 5.8943u {vdd} 7.7873u {vdd} 7.7923u 0 13.7018u 0 13.7068u {vdd} 15.5998u {vdd} 15.6048u 0 21.5143u 0 21.5192u {vdd} 23.4123u {vdd} 23.4172u 0 29.3268u 0 29.3317u {vdd} 31.2248u {vdd} 31.2297u 0)
VDACNB dacnb_s 0 pwl(0 {vdd} 5.8893u {vdd} 5.8943u 0 7.7873u 0 7.7923u {vdd} 13.7018u {vdd} 13.7068u 0 15.5998u 0 15.6048u {vdd} 21.5143u {vdd} 21.5192u 0 23.4123u 0 23.4172u {vdd} 29.3268u {vdd} 29.3317u 0 31.2248u 0 31.2297u {vdd})
RDACN dacn_s dacn 1k
RDACNB dacnb_s dacnb 1k
VRST rst_s 0 pwl(0 {vdd} 23.4375u {vdd} 23.4425u 0 45.7500u 0 45.7550u {vdd})
VRSTB rstb_s 0 pwl(0 0 23.4375u 0 23.4425u {vdd} 45.7500u {vdd} 45.7550u 0)
RRST rst_s rst 1k
RRSTB rstb_s rstb 1k
VINP inp_s 0 0.9
VINN inn_s 0 0.9
RINP inp_s inp 1k
RINN inn_s inn 1k
VRP vrefp_s 0 1.5
VRN vrefn_s 0 0.3
RRP vrefp_s vrefp 200
RRN vrefn_s vrefn 200
X1 vdd 0 inp inn vrefp vrefn vcmi vocm ib1 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v1p v1n pulsdm_integ1
X2 vdd 0 v1p v1n vrefp vrefn vcmi vocm ib2 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v2p v2n pulsdm_integ2
* integ2 is integ1's load; integ2 drives the comparator's input gates, about 5 fF a side
CLP v2p 0 5f
CLN v2n 0 5f
* charge injection into the outputs under test: bench step sources through kit MIM capacitors
VINJP injp 0 pwl(0 0 34.2500u {0*vs} 34.2510u {1*vs} 36.7500u {1*vs} 36.7510u {2*vs} 40.7500u {2*vs} 40.7510u {3*vs} 43.2500u {3*vs} 43.2510u {4*vs} 47.2500u {4*vs} 47.2510u {5*vs} 52.2500u {5*vs} 52.2510u {6*vs})
VINJN injn 0 pwl(0 0 34.2500u {0*vs} 34.2510u {-1*vs} 36.7500u {-1*vs} 36.7510u {0*vs} 40.7500u {0*vs} 40.7510u {-1*vs} 43.2500u {-1*vs} 43.2510u {0*vs} 47.2500u {0*vs} 47.2510u {1*vs} 52.2500u {1*vs} 52.2510u {2*vs})
RJP injp injp_r 100
RJN injn injn_r 100
XCJP v1p injp_r sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCJN v1n injn_r sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.save v(v1p) v(v1n)
.tran 2n 55.750u
.control
set num_threads=1
run
let yd = v(v1p) - v(v1n)
let yc = (v(v1p) + v(v1n))/2
let win = 2e-6
let pmd = 180
let pmc = 180
* pm_p2_deg: step at 34.2500 us
let ts = 34.2500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yd from=$&tb1 to=$&tb2
meas tran yb avg yd from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yd - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let pm_p2_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "pm_p2_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "pm_p2_deg = $&pm_p2_deg"

if pm_p2_deg < pmd
  let pmd = pm_p2_deg
end
* cm_pm_p2_deg: step at 36.7500 us
let ts = 36.7500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yc from=$&tb1 to=$&tb2
meas tran yb avg yc from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yc - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let cm_pm_p2_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "cm_pm_p2_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "cm_pm_p2_deg = $&cm_pm_p2_deg"

if cm_pm_p2_deg < pmc
  let pmc = cm_pm_p2_deg
end
* pm_p1_deg: step at 40.7500 us
let ts = 40.7500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yd from=$&tb1 to=$&tb2
meas tran yb avg yd from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yd - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let pm_p1_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "pm_p1_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "pm_p1_deg = $&pm_p1_deg"

if pm_p1_deg < pmd
  let pmd = pm_p1_deg
end
* cm_pm_p1_deg: step at 43.2500 us
let ts = 43.2500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yc from=$&tb1 to=$&tb2
meas tran yb avg yc from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yc - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let cm_pm_p1_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "cm_pm_p1_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"

if cm_pm_p1_deg < pmc
  let pmc = cm_pm_p1_deg
end
* cm_pm_rst_p1_deg: step at 47.2500 us
let ts = 47.2500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yc from=$&tb1 to=$&tb2
meas tran yb avg yc from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yc - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let cm_pm_rst_p1_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "cm_pm_rst_p1_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "cm_pm_rst_p1_deg = $&cm_pm_rst_p1_deg"

if cm_pm_rst_p1_deg < pmc
  let pmc = cm_pm_rst_p1_deg
end
* cm_pm_rst_p2_deg: step at 52.2500 us
let ts = 52.2500e-6
let tb1 = ts - 420e-9
let tb2 = ts - 220e-9
let tb3 = ts - 20e-9
let te = ts + win
meas tran ya avg yc from=$&tb1 to=$&tb2
meas tran yb avg yc from=$&tb2 to=$&tb3
let sl = (yb - ya)/200e-9
let y = yc - yb - sl*(time - ts + 120e-9)
meas tran ypk max y from=$&ts to=$&te
meas tran ymn min y from=$&ts to=$&te
let uf = -ymn/ypk
let rr = 4
if uf > 1e-3
  let lu = ln(uf)
  let zz = -lu/sqrt(pi*pi + lu*lu)
  let rr = 4*zz*zz
end
let xx = sqrt((sqrt(1 + 4/(rr*rr)) - 1)/2)
let cm_pm_rst_p2_deg = 180/pi*atan(1/xx)
let usp = 100*uf
let slm = sl*1e-3
echo "cm_pm_rst_p2_deg: undershoot $&usp percent of the initial $&ypk V (baseline drift $&slm V/ms removed)"
echo "cm_pm_rst_p2_deg = $&cm_pm_rst_p2_deg"

if cm_pm_rst_p2_deg < pmc
  let pmc = cm_pm_rst_p2_deg
end
let pm_deg = pmd
let cm_pm_deg = pmc
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
