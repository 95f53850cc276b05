* wakeup: wake-up from EN to READY (rows wakeup, wakeup_bias; design review DR-8)
*
* The macro sits in power-down (EN low) with VDD up and CLK running; EN rises at 20 us.
*   wake_us        = time from EN crossing VDD/2 to READY crossing VDD/2 (synchroniser + N counted cycles)
*   bias_error_pct = |I at READY - I 200 us later| / I 200 us later, in %, where I is the bias core's current:
*                    the current of its resistor RB (VR to VSS), read as V(VR), which RB turns into I; the
*                    output devices that feed IB1 and IB2 mirror it 1:1. A net, not a device, is read, so the
*                    reading holds on the extracted bias, whose devices are renumbered.
*   ib1_node_error_mv = |V(IB1) at READY - V(IB1) 200 us later|: the mirror's output node, which sets the
*                    output device's drain voltage, settled too (printed, not a row)
*   cm_error_mv    = the worst at READY of: VOCM and VCMI against their values 200 us later, and each OTA's
*                    output common mode against VOCM 200 us later (their outputs are shorted in reset, so
*                    the CM is what the CMFB set during the counted reset)
*   sum_cm_error_mv = integrator 1's summing-node CM (SP, SN) against VCMI at the end of the first phase 1
*                    after reset release, within one cycle as design review DR-4 asks
.param tclk=3.90625u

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
VCLK clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clk_s clk 1k
VRSTN rstn 0 {vdd}
VEN en_s 0 pwl(0 0 20u 0 20.005u {vdd})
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
.save v(en) v(ready) v(xm.xcore.vocm) v(xm.xcore.vcmi) v(xm.xcore.outp1) v(xm.xcore.outn1)
+ v(xm.xcore.outp2) v(xm.xcore.outn2) v(xm.xcore.xbias.vr) v(xm.xcore.ib1)
+ v(xm.xcore.xint1.sp) v(xm.xcore.xint1.sn)
* tstop: the final values are read 200 us after READY (56.66 us: EN rises at 20 us), at 256.66 us; 3 us of margin.
.tran 100n 260u 0 1u

.control
set num_threads=1
run
let cm1 = (v(xm.xcore.outp1) + v(xm.xcore.outn1))/2
let cm2 = (v(xm.xcore.outp2) + v(xm.xcore.outn2))/2
meas tran ten when v(en)=0.9 rise=1
meas tran tready when v(ready)=0.9 rise=1
let tfin = tready + 200e-6
meas tran vr_r find v(xm.xcore.xbias.vr) at=$&tready
meas tran vr_f find v(xm.xcore.xbias.vr) at=$&tfin
meas tran vib1_r find v(xm.xcore.ib1) at=$&tready
meas tran vib1_f find v(xm.xcore.ib1) at=$&tfin
meas tran vocm_r find v(xm.xcore.vocm) at=$&tready
meas tran vocm_f find v(xm.xcore.vocm) at=$&tfin
meas tran vcmi_r find v(xm.xcore.vcmi) at=$&tready
meas tran vcmi_f find v(xm.xcore.vcmi) at=$&tfin
* The output CMs are read 20 ns before READY's crossing, still inside the last reset cycle.
let tcm = tready - 20e-9
meas tran cm1_r find cm1 at=$&tcm
meas tran cm2_r find cm2 at=$&tcm
* READY rises at a CLK rising edge (start of phase 1); that phase 1 ends half a period later.
let tsum = tready + 0.5*3.90625e-6 - 20e-9
let sumcm = (v(xm.xcore.xint1.sp) + v(xm.xcore.xint1.sn))/2 - v(xm.xcore.vcmi)
meas tran sumcm_r find sumcm at=$&tsum
let sum_cm_error_mv = 1000*abs(sumcm_r)
let wake_us = (tready - ten)*1e6
let bias_error_pct = 100*abs(vr_r - vr_f)/abs(vr_f)
let e_vocm = 1000*abs(vocm_r - vocm_f)
let e_vcmi = 1000*abs(vcmi_r - vcmi_f)
let e_cm1 = 1000*abs(cm1_r - vocm_f)
let e_cm2 = 1000*abs(cm2_r - vocm_f)
let cm_error_mv = max(max(e_vocm, e_vcmi), max(e_cm1, e_cm2))
let e_ib1 = 1000*abs(vib1_r - vib1_f)
echo "ib1_node_error_mv = $&e_ib1"
echo "vocm_error_mv = $&e_vocm"
echo "vcmi_error_mv = $&e_vcmi"
echo "cm1_error_mv = $&e_cm1"
echo "cm2_error_mv = $&e_cm2"
echo "sum_cm_error_mv = $&sum_cm_error_mv"
echo "wake_us = $&wake_us"
echo "bias_error_pct = $&bias_error_pct"
echo "cm_error_mv = $&cm_error_mv"
* The waveform for the datasheet's wake-up plot (docs/plots.py, `make plots`), written in this run's folder.
let bias_pct_t = 100*v(xm.xcore.xbias.vr)/vr_f
set wr_vecnames
set wr_singlescale
wrdata wakeup_wave.txt v(en) v(ready) bias_pct_t v(xm.xcore.vocm) v(xm.xcore.vcmi) cm1 cm2
.endc
.end
