* integ1_psrr: supply rejection of integrator 1, in its loop (row integ1_psrr; design review DR-1)
*
* The whole macro runs at zero input (both inputs at 0.9 V through 1 kohm) with a 20 mV, 1 kHz sine on VDD.
* After READY and 64 settling cycles, 256 cycles are taken: v1 = OUTP1 - OUTN1 sampled 20 ns before the end
* of each phase 1 (v1 is held in phase 1 and moves in phase 2), and y (DOUT) in the same cycle, which is the
* decision the following phase 2 integrates. Integrator 1's equivalent input is
*     x_eq[n] = (v1[n+1] - v1[n]) / a1 + y[n] * Vref,      a1 = 0.2, Vref = 1.2 V,
* which keeps offset as DC and holds no quantisation noise. Its 1 kHz part (one DFT bin: 256 samples at
* 256 kHz span one ripple period) against the 20 mV ripple is the input-referred rejection:
*     psrr_db = 20 log10(20 mV / |X_eq(1 kHz)|),   v1_peak = max |v1[n]| over the record (V, differential).
* The transient's devices are silent, so no noise enters x_eq; the sine's phase is arbitrary.
.param tclk=3.90625u

VDD vdd 0 sin({vdd} 20m 1k)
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
VEN en_s 0 pwl(0 0 10u 0 10.005u {vdd})
REN en_s en 1k
XM vdd 0 inp inn vrefp vrefn clk rstn en dout ready pulsdm_macro
CLD dout 0 20f
CLR ready 0 20f
XLD dout 0 0 vddl vddl dout_l sky130_fd_sc_hd__inv_1
XLR ready 0 0 vddl vddl ready_l sky130_fd_sc_hd__inv_1
.include $ROOT/benches/pulsdm_macro.spice

* gear: trapezoidal integration left a slow drift in kit FET currents after steps (design notes).
* xtrtol=7: ngspice cuts trtol to 1 whenever XSPICE devices are present; here they are only the
* sequencer's bridges, whose edges set their own breakpoints, so the default trtol of 7 is kept (2x faster).
.options method=gear xtrtol=7
.save v(dout) v(ready) v(xm.xcore.outp1) v(xm.xcore.outn1)
.tran 100n {60u + 324*tclk} 0 1u

.control
set num_threads=1
run
let v1 = v(xm.xcore.outp1) - v(xm.xcore.outn1)
meas tran tready when v(ready)=0.9 rise=1
let tclkv = 3.90625e-6
* READY rises just after a CLK rising edge; phase 1 of that cycle ends half a period later.
let tstart = tready + 64*tclkv + 0.5*tclkv - 20e-9
let k = 0
let vprev = 0
let re = 0
let im = 0
let vpk = 0
let xsum = 0
while k < 257
  let tk = tstart + k*tclkv
  meas tran v1k find v1 at=$&tk
  if abs(v1k) > vpk
    let vpk = abs(v1k)
  end
  if k > 0
    let xe = (v1k - vprev)/0.2 + yprev*1.2
    let ph = 2*pi*(k-1)/256
    let re = re + xe*cos(ph)
    let im = im - xe*sin(ph)
    let xsum = xsum + xe
  end
  meas tran dk find v(dout) at=$&tk
  let yprev = -1
  if dk > 0.9
    let yprev = 1
  end
  let vprev = v1k
  let k = k + 1
end
let x1k = 2*sqrt(re*re + im*im)/256
let psrr_db = 20*log10(0.02/x1k)
let xeq_dc_mv = 1000*xsum/256
let x1k_uv = x1k*1e6
echo "x_eq_1k_uv = $&x1k_uv"
echo "xeq_dc_mv = $&xeq_dc_mv"
echo "psrr_db = $&psrr_db"
echo "v1_peak = $&vpk"
.endc
.end
