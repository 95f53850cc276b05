* powerdown: power-down current of the macro from VDD, entered by EN (rows ipd, ipd_stretch; DR-7, and
* the second review's case 1: CLK stopped high before EN falls)
*
* One transient, three entries into power-down, each from the running state (READY high):
*   A  CLK stops high, then EN falls                      -> ipd_stop_high_na, averaged 100 to 125 us
*   B  EN rises (no release while CLK stands), CLK resumes, READY; CLK stops low, then EN falls
*                                                         -> ipd_stop_low_na, averaged 220 to 245 us
*   C  EN rises, CLK resumes, READY; EN falls with CLK running
*                                                         -> ipd_run_na, averaged over 5 clock periods
* Each current is averaged after at least 30 us of settling in power-down. ipd_na is the worst of the three.
* CLK is a behavioural bench source (a clipped sine with about 5 ns edges) through 1 kohm, frozen at its
* rail in the stop windows; the bench's own sources and loads are not part of VDD.
.param tclk=3.90625u
* CLK stands high from 61.5 us (mid high half) for 17 periods, and low from 184.6 us (mid low half) for 17.
.param tsh={15.75*tclk} tsl={47.25*tclk} nstop=17

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VINP inp_s 0 0.9
VINN inn_s 0 0.9
RINP inp_s inp 1k
RINN inn_s inn 1k
VRP vrefp_s 0 1.5
VRN vrefn_s 0 0.3
RRP vrefp_s vrefp 200
RRN vrefn_s vrefn 200
BCLK clk_s 0 V = {vdd} * ( (time > tsh && time < tsh + nstop*tclk) ? 1 :
+   (time > tsl && time < tsl + nstop*tclk) ? 0 :
+   min(1, max(0, 0.5 + 125*sin(2*pi*(time - tclk/2)/tclk))) )
RCLK clk_s clk 1k
VRSTN rstn 0 {vdd}
VEN en_s 0 pwl(0 0 10u 0 10.005u {vdd} 65u {vdd} 65.005u 0 126u 0 126.005u {vdd}
+ 188u {vdd} 188.005u 0 246u 0 246.005u {vdd} 300u {vdd} 300.005u 0)
REN en_s en 1k
XM vdd 0 inp inn vrefp vrefn clk rstn en dout ready pulsdm_macro
CLD dout 0 20f
CLR ready 0 20f
XLD dout 0 0 vddl vddl dout_l sky130_fd_sc_hd__inv_1
XLR ready 0 0 vddl vddl ready_l sky130_fd_sc_hd__inv_1
.include $ROOT/benches/pulsdm_macro.spice

* reltol 1e-4 comes from signoff/pulsdm.toml ([spice] options), the same for every deck and corner.
* gear: trapezoidal integration left a slow drift in kit FET currents after steps (design notes), and with
* chgtol 1e-13 it kicked v1 by up to 189 uV where gear kicked 9 uV ("Known here", whole-core transients).
* xtrtol=7: ngspice cuts trtol to 1 whenever XSPICE devices are present; here they are only the
* sequencer's bridges, whose edges set their own breakpoints, so the default trtol of 7 is kept (2x faster).
* klu: the sparse solver that costs about 20 % less a timepoint here (this deck runs no .noise, which klu breaks).
* chgtol=1e-13: a third fewer timepoints with the same phase-1 kick on v1 as 1e-14 (design notes, "Converged
* tolerance": 2.2 uV at most over 40 cycles against 1.3 uV at reltol 1e-5). It also accepted, about once in
* 2,500 cycles, a step in which the comparator's SR latch flipped with its inputs held (design notes, "Latch
* flips in the solver"); the default chgtol costs 65 % more a cycle, past CI's budget, so it stays for now.
* No device bypass: with it a DAC-select gate failed to switch in one cycle of 10,000 (design notes,
* "Device bypass").
.options method=gear xtrtol=7 klu chgtol=1e-13
.save v(ready) i(vdd) v(clk)
.tran 100n 362u 0 1u

.control
set num_threads=1
run
* READY must have risen before each entry, or the case did not start from the running state.
meas tran tr1 when v(ready)=0.9 rise=1
meas tran tr2 when v(ready)=0.9 rise=2
meas tran tr3 when v(ready)=0.9 rise=3
meas tran ia avg i(vdd) from=100u to=125u
meas tran ib avg i(vdd) from=220u to=245u
let tc1 = 340e-6
let tc2 = tc1 + 5*3.90625e-6
meas tran ic avg i(vdd) from=$&tc1 to=$&tc2
let ipd_stop_high_na = -ia*1e9
let ipd_stop_low_na = -ib*1e9
let ipd_run_na = -ic*1e9
let ipd_na = max(ipd_stop_high_na, max(ipd_stop_low_na, ipd_run_na))
echo "ipd_stop_high_na = $&ipd_stop_high_na"
echo "ipd_stop_low_na = $&ipd_stop_low_na"
echo "ipd_run_na = $&ipd_run_na"
echo "ipd_na = $&ipd_na"
.endc
.end
