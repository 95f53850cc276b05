* dc_track: the whole modulator tracks a DC input (rows function_tt, function, idd_active)
*
* The macro (analog core on transistors, wake-up sequencer through d_cosim) starts in power-down with EN
* low; EN rises at 10 us. From READY, ncount cycles of DOUT (512; the agreement bench runs this deck with 256)
* are counted, each sampled half a clock period after the cycle's rising CLK edge (inside DOUT's valid
* window). y = +1 for DOUT high, -1 for low.
*   ones        = number of cycles with DOUT high
*   track_error = |mean(y) - xdc|      (xdc in full-scale units, full scale = +-1.2 V differential)
*   idd_ua      = mean VDD current over those ncount whole cycles
* Sources: input 1 kohm a side, references 200 ohm with no capacitor, CLK 1 kohm with 5 ns edges.
* Loads: DOUT and READY each drive 20 fF and a kit inverter on a separate bench supply.
.param xdc=0
.param tclk=3.90625u
.param ncount=512

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VINP inp_s 0 {0.9 + 0.6*xdc}
VINN inn_s 0 {0.9 - 0.6*xdc}
RINP inp_s inp 1k
RINN inn_s inn 1k
VRP vrefp_s 0 1.5
VRN vrefn_s 0 0.3
RRP vrefp_s vrefp 200
RRN vrefn_s vrefn 200
VCLK clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
RCLK clk_s clk 1k
VRSTN rstn 0 {vdd}
VEN en_s 0 pwl(0 0 10u 0 10.005u {vdd})
REN en_s en 1k
XM vdd 0 inp inn vrefp vrefn clk rstn en dout ready pulsdm_macro
CLD dout 0 20f
CLR ready 0 20f
XLD dout 0 0 vddl vddl dout_l sky130_fd_sc_hd__inv_1
XLR ready 0 0 vddl vddl ready_l sky130_fd_sc_hd__inv_1
Vxdc xdcn 0 {xdc}
Vncount ncn 0 {ncount}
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
.save v(dout) v(ready) i(vdd) v(xdcn) v(ncn)
* tstop: READY rises at 48.84 us at every corner; the count and the current average end ncount cycles later,
* at 2048.8 us for 512 (1048.8 us for 256); 4 us of margin.
.tran 100n {53u + ncount*tclk} 0 1u

.control
set num_threads=1
run
meas tran xdcv find v(xdcn) at=1u
meas tran ncv find v(ncn) at=1u
meas tran tready when v(ready)=0.9 rise=1
let tclkv = 3.90625e-6
let t0 = tready + 0.5*tclkv
let k = 0
let ones = 0
let tk = 0
while k < ncv
  let tk = t0 + k*tclkv
  meas tran dk find v(dout) at=$&tk
  if dk > 0.9
    let ones = ones + 1
  end
  let k = k + 1
end
let meany = (2*ones - ncv)/ncv
let track_error = abs(meany - xdcv)
let t1 = tready + ncv*tclkv
meas tran iavg avg i(vdd) from=$&tready to=$&t1
let idd_ua = -iavg*1e6
echo "ones = $&ones"
echo "mean_y = $&meany"
let t_ready_us = tready*1e6
echo "t_ready_us = $&t_ready_us"
echo "track_error = $&track_error"
echo "idd_ua = $&idd_ua"
.endc
.end
