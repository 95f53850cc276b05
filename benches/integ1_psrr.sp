* integ1_psrr: supply rejection of integrator 1, in its loop (row integ1_psrr; design review DR-1, L-2, L-4)
*
* The whole macro runs at zero input (both inputs at 0.9 V through 1 kohm) with a 20 mV, 1 kHz sine on VDD.
* The record starts 8 cycles after READY (L-4: the same figure as after 64) and holds 257 instants, one a
* cycle, each placed from the phases: P1 is high in phase 1 (CLK high), where v1 = OUTP1 - OUTN1 is held; v1
* moves in phase 2. Each instant is 100 to 110 ns before a falling edge of P1, found on the waveform (L-2: an
* instant 9.5 ns before P1 fell read a wrong y), so about 100 ns before CLK falls and about 1.8 us after P1 rose.
* The instant is taken down onto a 10 ns grid: ngspice hands a vector to a command ($&) with 6 significant
* digits, which past 1 ms is 10 ns, and on the grid the time meas reads at is exactly the time recorded.
* DOUT is valid from 150 ns after CLK rises to the next rise, so y read at that instant is the decision the
* following phase 2 integrates.
* For each instant the deck writes one row of psrr_record.txt in the run's folder ($SIGNOFF_DIR under signoff):
*   n          the instant's index, 0 to 256
*   t_rise     the rising edge of P1 that began this phase 1 (first rise after the previous fall)
*   t_sample   the instant, t_fall - 100 ns taken down to the 10 ns grid
*   t_clkf     the first falling edge of CLK (at the macro's pin) after the instant
*   t_fall     the falling edge of P1 that ends this phase 1 (the (9+n)th after READY)
*   v1         OUTP1 - OUTN1 at the instant (V)
*   y          +1 when DOUT is above VDD/2 at the instant, else -1
*   dout_frac  DOUT at the instant over the nominal VDD, for the post script's check that DOUT sat at a rail
* Edges are the crossings of VDD/2 (the nominal VDD, read from the bench's load supply VDDL).
* benches/psrr_post.py checks the record (length, margins, y, alignment) and computes from it
*     x_eq[n] = (v1[n+1] - v1[n]) / a1 + y[n] * Vref,      a1 = 0.2, Vref = 1.2 V,
*     psrr_db = 20 log10(20 mV / |X_eq(1 kHz)|),   |X_eq(1 kHz)| = 2 |sum x_eq[n] exp(-j 2 pi n / 256)| / 256,
* and v1_peak, x_eq_1k_uv, xeq_dc_mv. The transient's devices are silent, so no noise enters x_eq; the
* sine's phase is arbitrary.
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
.save v(vddl) v(clk) v(ready) v(dout) v(xm.xcore.p1) v(xm.xcore.outp1) v(xm.xcore.outn1)
* Stop: EN rises at 10 us and the wakeup row allows 60 us to READY, so READY comes by 70 us; then
* 8 settling cycles, 257 instants and 3 cycles of margin after the last one.
* tstop: READY rises at 48.84 us at every corner (EN at 10 us, two synchroniser and eight counted cycles of
* the bench clock); the record's last P1 fall is the 265th after READY, at about 1082 us; 4 us of margin.
.tran 100n {55u + 264*tclk} 0 1u

.control
set num_threads=1
* A record left in this folder by an earlier run must not pass for this one's: the post script rejects this
* header-only file, and wrdata below replaces it.
echo "psrr_record.txt: not written, the run did not reach its end" > psrr_record.txt
run
let v1 = v(xm.xcore.outp1) - v(xm.xcore.outn1)
meas tran vddn find v(vddl) at=1u
let vh = vddn/2
meas tran tready when v(ready)=$&vh rise=1
let nrec = 257
let nskip = 8
let rec_t_rise = vector(nrec)
let rec_t_sample = vector(nrec)
let rec_t_clkf = vector(nrec)
let rec_t_fall = vector(nrec)
let rec_v1 = vector(nrec)
let rec_y = vector(nrec)
let rec_dout = vector(nrec)
* The falling edge of P1 that ends the phase 1 before the record's first.
meas tran tfk when v(xm.xcore.p1)=$&vh fall=$&nskip td=$&tready
let k = 0
while k < nrec
  let tprev = tfk
  let kf = nskip + 1 + k
  meas tran tfk when v(xm.xcore.p1)=$&vh fall=$&kf td=$&tready
  meas tran trk when v(xm.xcore.p1)=$&vh rise=1 td=$&tprev
  let tk = 10e-9*floor((tfk - 100e-9)/10e-9)
  meas tran tck when v(clk)=$&vh fall=1 td=$&tk
  meas tran v1k find v1 at=$&tk
  meas tran dk find v(dout) at=$&tk
  let yk = -1
  if dk > vh
    let yk = 1
  end
  let rec_t_rise[k] = trk
  let rec_t_sample[k] = tk
  let rec_t_clkf[k] = tck
  let rec_t_fall[k] = tfk
  let rec_v1[k] = v1k
  let rec_y[k] = yk
  let rec_dout[k] = dk/vddn
  let k = k + 1
end
* The record in a plot of its own, with the index as its scale, so wrdata writes one row an instant.
set recplot = $curplot
setplot new
let n = vector({$recplot}.nrec)
setscale n
let t_rise = {$recplot}.rec_t_rise
let t_sample = {$recplot}.rec_t_sample
let t_clkf = {$recplot}.rec_t_clkf
let t_fall = {$recplot}.rec_t_fall
let v1 = {$recplot}.rec_v1
let y = {$recplot}.rec_y
let dout_frac = {$recplot}.rec_dout
set wr_vecnames
set wr_singlescale
wrdata psrr_record.txt t_rise t_sample t_clkf t_fall v1 y dout_frac
let t_ready_us = {$recplot}.tready*1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
