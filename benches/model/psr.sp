* model bench, psr: integ1 with its load (integ2) and the bias, VDD rippled, bench decisions
*
* Run by benches/model_bench.py in its own folder, where it writes header.inc (signoff's header: models,
* corner, temperature, .param vdd) and netlist.inc (signoff's netlist: integ1 extracted).
*
* VDD = vdd + 50 mV sin(2 pi 4 kHz t) (one ripple period in 64 clock cycles), phases and DAC selects from bench
* sources whose high level rides on VDD (as the clock generator's drivers do), zero input, y alternating
* +1/-1 from the bench (no comparator: v1 stays bounded without a loop), 72 cycles from an operating point
* with every switch path closed. psr.txt holds v1 = v1p - v1n and v(vdd); the script takes v1 100 ns before
* each P1 falls and fits x_eq[n] = (v1[n+1] - v1[n]) / a1 + y[n] Vref against the ripple.
*
* Clock cycle T = 3.90625 us (256 kHz); within a cycle (as benches/ota1_gain.sp): P1 20..1908 ns,
* P1D 30..1918 ns, P2 1973..3871 ns, P2D 1983..3881 ns, 5 ns edges. The script's fit assumes this record:
* 72 cycles, reset in cycles 0 and 1, y = +1 in cycles 2, 4, 6, ... and -1 in cycles 3, 5, 7, ...
.include header.inc
.include netlist.inc

VDD vdd 0 sin({vdd} 0.05 4k)
VPD pd 0 0
BPDB pdb 0 V = v(vdd)
XB vdd 0 pd ib1 ib2 vocm vcmi pulsdm_bias
* phases and DAC selects: 0/1 waveforms (X_u) times the rippled VDD, 1 kohm. At t = 0 P1, P1D, P2, P2D and
* RST are all high, so that every summing node, output and CMFB node has a DC path (VCMI, VOCM, IB) and the
* operating point is the reset state.
* P1, P1D: high from t = 0 (cycle 0's phase 1) to their fall, then high in every later cycle
Vp1 p1_u 0 PULSE(1 0 1908n 5n 5n 2013.25n 3.90625u)
Bp1 p1_s 0 V = v(p1_u) * v(vdd)
Rp1 p1_s p1 1k
Vp1b p1b_u 0 PULSE(0 1 1908n 5n 5n 2013.25n 3.90625u)
Bp1b p1b_s 0 V = v(p1b_u) * v(vdd)
Rp1b p1b_s p1b 1k
Vp1d p1d_u 0 PULSE(1 0 1918n 5n 5n 2013.25n 3.90625u)
Bp1d p1d_s 0 V = v(p1d_u) * v(vdd)
Rp1d p1d_s p1d 1k
Vp1db p1db_u 0 PULSE(0 1 1918n 5n 5n 2013.25n 3.90625u)
Bp1db p1db_s 0 V = v(p1db_u) * v(vdd)
Rp1db p1db_s p1db 1k
* P2, P2D: high at t = 0 for the operating point (init_u), low from 15 ns, then high in every cycle
Vinit init_u 0 PWL(0 1 10n 1 15n 0)
Vp2 p2_u 0 PULSE(0 1 1973n 5n 5n 1893n 3.90625u)
Bp2 p2_s 0 V = (v(p2_u) + v(init_u)) * v(vdd)
Rp2 p2_s p2 1k
Vp2b p2b_u 0 PULSE(1 0 1973n 5n 5n 1893n 3.90625u)
Bp2b p2b_s 0 V = (v(p2b_u) - v(init_u)) * v(vdd)
Rp2b p2b_s p2b 1k
Vp2d p2d_u 0 PULSE(0 1 1983n 5n 5n 1893n 3.90625u)
Bp2d p2d_s 0 V = (v(p2d_u) + v(init_u)) * v(vdd)
Rp2d p2d_s p2d 1k
Vp2db p2db_u 0 PULSE(1 0 1983n 5n 5n 1893n 3.90625u)
Bp2db p2db_s 0 V = (v(p2db_u) - v(init_u)) * v(vdd)
Rp2db p2db_s p2db 1k
* DACP = P2D.y from cycle 2 (2 T + 1983 ns), DACN = P2D.(not y) from cycle 3; each every other cycle (2 T)
Vdacp dacp_u 0 PULSE(0 1 9.7955u 5n 5n 1893n 7.8125u)
Bdacp dacp_s 0 V = v(dacp_u) * v(vdd)
Rdacp dacp_s dacp 1k
Vdacpb dacpb_u 0 PULSE(1 0 9.7955u 5n 5n 1893n 7.8125u)
Bdacpb dacpb_s 0 V = v(dacpb_u) * v(vdd)
Rdacpb dacpb_s dacpb 1k
Vdacn dacn_u 0 PULSE(0 1 13.70175u 5n 5n 1893n 7.8125u)
Bdacn dacn_s 0 V = v(dacn_u) * v(vdd)
Rdacn dacn_s dacn 1k
Vdacnb dacnb_u 0 PULSE(1 0 13.70175u 5n 5n 1893n 7.8125u)
Bdacnb dacnb_s 0 V = v(dacnb_u) * v(vdd)
Rdacnb dacnb_s dacnb 1k
* RST: high in cycles 0 and 1 (2 T)
Vrst rst_u 0 PWL(0 1 7.8125u 1 7.8175u 0)
Brst rst_s 0 V = v(rst_u) * v(vdd)
Rrst rst_s rst 1k
Vrstb rstb_u 0 PWL(0 0 7.8125u 0 7.8175u 1)
Brstb rstb_s 0 V = v(rstb_u) * v(vdd)
Rrstb rstb_s rstb 1k
* zero input, 1 kohm a side; references
VINP inp_s 0 0.9
VINN inn_s 0 0.9
RINP inp_s inp 1k
RINN inn_s inn 1k
VRP vrefp_s 0 1.5
VRN vrefn_s 0 0.3
.include integ_pair.inc
* gear (design notes: trapezoidal drift of kit FET currents). No klu: in this deck it took 36 Newton
* iterations a timepoint (128k for 3 cycles, 65 s) against under 5 without it.
* chgtol 1e-13, as the whole-core decks: 82 s against 125 s at the default (17,047 timepoints against 26,496;
* scratch runs at tt, 2026-12-25); the fit's 1 kHz term lies 2.9e-5 per volt from a reltol 1e-5 run (0.6 uV
* on a 20 mV ripple, where L-6 allows 3.5 uV), k_in 2.2 standard errors from that run (design notes, "Model bench:
* the supply fit").
.options method=gear chgtol=1e-13
.control
save v(v1p) v(v1n) v(vdd)
* 72 cycles
tran 100n 281.25u 0 1u
let v1 = v(v1p) - v(v1n)
wrdata psr.txt v1 v(vdd)
.endc
.end
