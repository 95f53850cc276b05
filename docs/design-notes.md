# pulsdm design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are schematic (ngspice 45,
sky130A) unless a line says otherwise, and name the run that gave them.

## Bias (pulsdm_bias)

- **Wake at ff_cold read 17.1 us against the 11.7 us budget.** Cause: not the circuit but ngspice's
  default trapezoidal integration, which left kit FET currents drifting by 2 to 3 % over hundreds of
  microseconds after a fast step at constant terminal voltages (reproduced with one diode-connected
  nfet_01v8 at constant voltage, ff_cold). Fix: `method=gear` in every bench and scratch deck; the wake
  then reads 1.21 us (scratch wake run, ff_cold).
- **VCMI moved 2.2 mV under a switched 0.3 pF load at ss_cold (budget 2 mV).** Cause: the VCMI follower's
  input pair at W/L = 2 gave too little gm. Fix: W/L 8 to 10, near weak inversion; 1.6 mV.
- **IB overshot to 12.5 uA on wake at ff_cold.** Cause: start-up pull MS1 at L = 1 pulled VPB too hard.
  Fix: L = 4; 8 uA peak, within 2 % by 1.2 us.
- **IB changed by 1.9 to 2.3 % over a 0.3 to 0.9 V pin voltage with output PMOS W = 10.** Cause: less
  output resistance at the shorter effective length ratio. Fix: back to W = 6, L = 8 (about 1 %).

## Comparator and clock generator (pulsdm_comp, pulsdm_clkgen)

- **The comparator's OP side always won.** Cause: a NAND input of the SR latch sat directly on OP/ON, and
  whether its channel was on depended on the held Q, so the two sides saw different loads; moving it to the
  bottom of the stack still left 1.8 mV of hysteresis. Fix: two equal inverters a side between the latch
  and the SR latch; 0 mV on a 0.04 mV grid (comp_check at tt, schematic).
- **Wrong decisions at 1 mV in the comparator bench.** Cause: ngspice's default steps do not resolve the
  regeneration. Fix: reltol 1e-4 and a 0.2 ns step limit in comp_check; thresholds then match a 0.02 ns run.
- **Twenty identical Monte Carlo samples.** Cause: `setseed $&const.seed` does not expand inside the loop.
  Fix: the 20 seeds are written out.
- **Clock generator drew 667 nA in power-down at ff_hot (the macro's budget is 100 nA).** Cause: L = 0.15 um
  pfets leak about 32 nA/um there. Fix: every logic and driver pfet of both blocks at L = 0.25 um (about
  3 pA/um); 0.45 nA (clkgen_check at ff_hot, schematic).
- **A DAC select stuck on while the clock was gated, at ss_hot in the clock bench.** Cause: at reltol 1e-3
  a 1 ns step across a CLK edge flipped the DAC-enable latch in the solution, with nodes overshooting VDD;
  no physical path does it. Fix: reltol 1e-4 in that deck. Every deck now runs at reltol 1e-4 (Converged
  tolerance, below).
- **Non-overlap gap too long** (27 ns at tt, heading for 40 ns at ss). Fix: smaller delay capacitors;
  18.6, 24.4 and 37 ns at ff_hot, tt and ss_hot (clkgen_check, schematic).
- **The clock bench ran more than four times slower with no step limit.** Fix: a 1 ns step limit.

## Sequencer and benches

- **The d_cosim sequencer counted one CLK edge too many and released a cycle early.** Cause: an
  adc_bridge with in_low = 0.6 V and in_high = 1.2 V passes an unknown state between them, so every CLK
  rise reached Icarus as 0 -> x -> 1, two rising edges. Fix: one threshold (in_low = in_high = 0.8 V) in
  the bench harness; the synchroniser then takes two edges and READY rises 2 + N edges after EN (Icarus
  VCD of the cosimulation, build/work_top).
- **d_cosim vectors came out reversed.** Cause: d_cosim maps the first node of a list to the most
  significant bit of the Verilog vector. Fix: the co-simulation wrapper orders its vectors MSB first, and
  says so.

- **Logic bench: a glitch that ended exactly on a CLK rise raced the reference model and the RTL.** In
  zero-delay RTL a release on the clock edge is an event-order race, not a test. Fix: the bench's RST_N and EN
  events stay off the clock grid (0.05 ns to 1 ns from either edge, 12 places a cycle), and any exact
  coincidence is counted as a failure rather than simulated (rtl/tb/pulsdm_seq_tb.sv).
- **Logic bench hung on a broken design.** Cause: waits for READY with no bound. Fix: every wait counts CLK
  rises and fails after a bound; the reset test likewise stopped waiting on a stopped clock.
- **Flow: a false path to the outputs matched nothing.** OpenSTA does not time a flop's clear-to-Q arc by
  default, so no path ran from RST_N or EN to the outputs; the false path was removed, and the SDC says that
  these arcs are untimed (a scratch run with them on read EN to int_rst 2.3 ns at the slow corner).
- **Checks of the logic bench (2026-12-24, scratch copies, not in CI):** besides the planted early count
  (tests/faults/seq_count_early.patch: 106,787 failures of 3.72 million checks), eight other deliberate slips
  were each caught (count a cycle early or late, one synchroniser flop, synchronous reset only, power-down on
  RST_N only, count not cleared, done not cleared, clk_en delayed): 31k to 598k failures each.

## Integrators (pulsdm_integ1, pulsdm_integ2)

- **Output CM sat 47 mV low.** Cause: the PMOS mirror's diode and tail used different finger widths,
  so the ratio was off. Fix: one unit finger for every mirror device, multiples by mult.
- **Multi-finger devices gave about 20 % less current per finger, and one size (pfet W 4.5 nf 3) fell in a
  model bin that fails its parameter check.** Fix: nf = 1 units with mult.
- **An L = 30 um nfet diode had no model bin** (the bins stop at L = 20 um). Fix: two L = 15 um devices
  in series.
- **OTA1 gain over +-0.40 V at ss_hot was 52 dB (DR-9 asks 60).** Cause: the folding node sat at 0.34 V,
  since the long-L diode bias drifted with temperature unlike the cascodes, and L = 0.5 um cascodes lacked
  output resistance. Fix: replica cascode biases over res_high_po, L = 1 um cascodes and a wider sink unit;
  65.7 dB (ota1_gain at ss_hot, schematic).
- **OTA1 flicker noise 18.8 uV in band (budget 15 uV), 16.5 uV of it from the sinks.** Fix: sinks at four
  times the area, split into a fixed part and a CMFB part so the CMFB node stays lightly loaded, top sources
  also at four times; 11.1 uV (scratch .noise of the open-loop OTA with an ideal CMFB, 0.5 to 500 Hz, an
  estimate: ngspice has no periodic noise analysis).
- **The first phase-margin estimator (a two-pole moment fit) read false 51 to 64 deg on responses with slow
  tails.** Fix: the estimate is taken from the undershoot of a port step with the baseline drift removed,
  and cross-checked by a scratch open-loop AC of each OTA (85 to 90 deg). The port method cannot resolve
  margins above about 76 deg: such figures print 76.3, a floor, not a measurement.
- **ota1_loop aborted at ss_cold (timestep too small).** Cause: a 1 ns ideal bench source drove the MIM
  directly. Fix: 100 ohm in series.

## Whole modulator

- **A 512-cycle dc_track run took 30 minutes and was stopped by sign-off's time limit.** Causes: a bench
  step of 20 ns (which also caps ngspice's largest step at 20 ns), reltol = 1e-4 in the sign-off
  configuration, and ngspice's cut of trtol from 7 to 1 whenever XSPICE devices are present (here only the
  sequencer's bridges). Fix: .tran with a 100 ns step and a 1 us largest step, the default reltol, and
  xtrtol = 7: about 1.1 s a cycle at tt, 9 to 11 minutes a run. Still over the plan's 4-minute budget for
  a 512-cycle run; recorded as a miss of that budget.
- **The powerdown run stopped with "time reversal in Icarus Shim VPI".** Cause: d_cosim truncates the
  analog step to show a new output at its time plus a third of its delay; with the default 1 ns delay that
  breakpoint could fall before the step ngspice had already accepted, and the recovery asked Icarus to go
  back in time. Fix: delay = 10 ns on the co-simulated sequencer (its outputs are quasi-static controls).
- **integ1_psrr read 36.9 dB at tt (the specification asks 55 dB), and function_tt missed at two of its
  five inputs at tt (0.0148 at xdc = 0.3 and 0.0102 at -0.6, against 0.01), in the first CI run at ngspice's
  default reltol.** What was seen (scratch runs of the same decks): integrator 1's equivalent input x_eq was
  not the smooth ripple the DR-1 method expects but steps of about +-9 mV, with VDD held constant too; v1
  held through phase 2 but in some cycles lost a fixed 1.8 mV (9 fC on Ci1) in phase 1, where integrator 2's
  sampling pulls OTA1's outputs hard. Cause: the simulator, not the circuit. The summing nodes float in
  phase 1, and at reltol 1e-3 each Newton solution of a large, fast excursion may be off by about 0.5 mV on
  them, which a floating node keeps as lost charge. Fix: reltol 1e-4 for every deck (below, "Converged
  tolerance"); with it function_tt is met at all five inputs (`signoff sim signoff/pulsdm.toml dc_track
  --corner tt --at xdc=X`, schematic: 0.0023, 0.0031, 0, 0.0031, 0.0023 at xdc -0.6, -0.3, 0, 0.3, 0.6) and
  the nominal integ1_psrr reads 92.1 dB at tt. This was the first recorded attempt at function_tt; the second (converged decks) met it.

## Converged tolerance (design review L-1, L-6)

- **Setting.** reltol = 1e-4 is set once in signoff/pulsdm.toml ([spice] options) for every deck at every
  corner. The whole-core decks add gear, xtrtol = 7, klu and chgtol = 1e-13.
- **Shown converged against reltol 1e-5, outside CI, 2026-12-23** (scratch copies of the dc_track deck that
  `signoff sim` wrote at tt and xdc = 0.3, the record cut to 40 cycles after READY, v1 and the phases saved;
  the circuit with the clock generator as it now is; build/exp, not kept):

  | run | options | kick on v1 across phase 1, max (rms), 42 cycles | x_eq mean, 43 cycles | x_eq spread (std) | time, accepted points |
  |---|---|---|---|---|---|
  | D | reltol 1e-4, gear, klu, chgtol 1e-13 (the decks' setting) | 2.21 uV (1.86) | 359.971 mV | 0.189 mV | 67 s, 15.2k |
  | E | reltol 1e-5, gear, klu, default chgtol | 1.31 uV (1.23) | 359.965 mV | 0.201 mV | 207 s, 60.3k |

  L-1's bounds: kick at most 10 uV (met, 2.2 uV; its sign follows v1, so it is the OTA's finite gain, not
  lost charge: 1.8 mV at 1e-3); x_eq mean within 0.05 mV of the 1e-5 run (met, 0.006 mV); spread within 10 %
  (met, 6 %). x_eq samples v1 100 ns before P1 falls and y at the same instant; at xdc = 0.3 the ideal
  x_eq is 0.3 x 1.2 V = 360 mV.
- **The integ1_psrr deck at two tolerances** (tt, nominal): at 1e-4 (`signoff sim signoff/pulsdm.toml
  integ1_psrr --corner tt --samples 0`) |X_eq(1 kHz)| = 0.499 uV, psrr_db 92.05; at 1e-5 (a copy of the same
  run folder with reltol 1e-5 and the default chgtol, build/conv/psrr_tt_1e-5, 18.9 minutes beside a CI run) |X_eq(1 kHz)| = 0.085 uV, psrr_db 107.5. The two
  differ by 0.41 uV; L-6 asks agreement within 3.5 uV (met). Both are far below the 35.6 uV that 55 dB
  allows; a figure near 90 dB at 1e-4 reads the simulation's floor rather than the circuit.
- Bitstreams at two tolerances part after a few cycles (the loop is chaotic), so they are not compared.

## Cost of a clock cycle (design review L-4)

- **What failed.** At reltol 1e-4 a whole-core cycle cost about 1.7 times what it cost at 1e-3, which CI's
  120-minute cut would not hold (the first CI run took 82 minutes at 1e-3).
- **Where the time goes.** In a scratch run at 1e-4 (B below) 84 % of the timepoints fell in the 50 ns after
  each CLK edge, in three bursts: 2 to 4 ns (the phase that opens), 24 to 28 ns (its delayed phase opens and
  the other phase closes) and 40 to 44 ns (the other delayed phase closes, which at the CLK rise also kicks
  OTA1 as integrator 2's sampling capacitor lands on v1). Device evaluation is 73 % of the time.
- **Fix.** The delayed phases need their lag only where they open (bottom-plate sampling: the right-plate
  switch opens first). In pulsdm_clkgen each delay chain's sharpening inverter became a NOR with its phase's
  own N node (MS1cp/MS1cq/MS1cn/MS1cm, and the same for phase 2), so P1D rises with P1 and P2D (with the DAC
  selects) rises with P2, and each falls 23 ns after its phase as before. One burst a CLK edge goes; the
  non-overlap gap and the opening-edge lag are unchanged (clkgen_check at tt: non-overlap 24.5 ns, delayed
  lag 23.0 ns, DAC selects 0.8 ns after P2D).
- **Seconds per cycle**, scratch dc_track at tt, 57 cycles (wake included), three or four runs at once on
  the 8-core machine:

  | run | setting | points a cycle after READY | time |
  |---|---|---|---|
  | A | reltol 1e-3, old clock generator (the landed decks) | 195 | 70.6 s |
  | B | reltol 1e-4, klu, chgtol 1e-13, old clock generator | 341 | 82.2 s |
  | D | as B, delayed phases rise with their phase | 285 | 67.0 s |

  A whole 512-cycle dc_track at tt (529 cycles from time zero) took 10.5 minutes with eight runs on the
  eight cores: 1.19 s a cycle, under L-4's 1.4 s. The integ1_psrr record starts 8 cycles after READY instead
  of 64 (L-4). CI's whole run on a clean clone took 55 minutes (commit 2f808e7) and 61 minutes (commit bbbeee6).
- **With integ1 extracted.** The extracted integ1 adds 679 capacitors to the core (build/extracted,
  capacitance only). A dc_track at tt and xdc = 0.3 run twice side by side on 2026-12-23 (build/exp/dct_ext
  and dct_sch, two runs at once with a third job on the machine): 17.75 minutes extracted against 15.75
  minutes on the schematic (+13 %), the same track_error (0.00078) and idd_ua 25.45 against 25.42 uA. On
  the eight-core figure above that is about 1.35 s a cycle, under L-4's 1.4 s; CI's whole run with it took 82.5
  minutes on a clean clone (commit 4d682e9, both configurations), inside the 90-minute budget.

## Behavioural model and its parameter bench (model/, benches/model_bench.py, benches/agreement.py)

- **A held integrator had false operating points.** Holding the integrator in phase 2 by DC levels leaves the
  summing nodes and each SC-CMFB node CMC floating, and early versions of the ota deck converged to states
  with negative node voltages. Fix: a bench servo through 1e14 H inductors (a short at DC, open from 0.1 Hz
  up) holds the summing nodes and CMC where the running circuit puts them, the bias is taken from an
  operating point with every switch path closed, and the bench refuses an operating point whose VCMI, VOCM,
  IB, output CM or output differential is off. Check: OTA1's gain from it reads 76.47 / 75.39 / 76.08 /
  76.82 / 77.27 dB at the five corners, against ota1_gain's transient 76.49 / 75.40 / 76.11 / 76.83 / 77.29.
- **klu broke the short supply-coupling transient** (36 Newton iterations a timepoint, 65 s for 3 cycles);
  without klu it takes 2.5 s, so that deck runs on the default solver.
- **One number for supply coupling did not fit.** A single x_eq per volt read 3.1e-3 at 16 kHz and 0.68e-3 at
  4 kHz: the coupling has an input term and a term into v1 itself, which x_eq sees differentiated. Fix: the psr
  deck (72 cycles, 4 kHz, 50 mV) fits both, k_in (xeq_per_v) and k_out (v1_per_v). Its 1 kHz prediction at tt
  is 70.0 dB; the whole-core integ1_psrr deck, nominal, reads 70.1 to 71.0 dB.
- **Figures of the bench (scratch runs, 2026-12-24, `signoff sim` at each corner, build/hm):** sndr_db 88.39
  (tt), 88.73 (ss_cold), 88.22 (ss_hot), 88.56 (ff_cold), 87.88 dB (ff_hot); OTA1 flicker in band 10.5 to
  11.2 uV, thermal 6.9 to 8.7 uV, kT/C of Cs1 7.1 to 9.2 uV (estimates); 81 to 90 s of one core a corner. The
  model with ideal blocks gives the ideal loop's bitstream exactly (tests/test_model.py). CI's figures are in
  the README.
- **Thin margin:** at ss_hot v1's swing (where OTA1's gain in place has fallen 6 dB) is 0.725 V differential,
  against the ideal loop's 0.66 V peak at -6 dBFS; the SNDR curve against amplitude at that corner overloads
  above -4 dBFS (make plots).
- **Planted fault, first cut too gentle.** OTA1's pair at W 0.42 um, L 0.35 um but still three fingers a side
  (0.44 um2) raised OTA1's flicker in band from 11 to 47 uV and left sndr at 78.95 dB at tt, a pass (scratch
  copy build/hx/pt2). One device of the kit's minimum size a side (0.147 um2, the patch as it stands) reads
  73.99 dB at tt and 73.84 dB at ss_cold (flicker 86 to 88 uV), a fail; the patched layout matches its
  patched schematic in lvs.
- **Agreement (scratch run at tt, 2026-12-24, build/hx/agr_tt):** ones density 0.625 and 0.375 at +0.25 and
  -0.25 on the transistors and on the model, density_error 0; 6.3 minutes of wall time with the two
  transistor runs side by side.

## Device bypass (CI budget with the model, agreement and flow added)

- **What failed.** With agreement's ten 256-cycle whole-core runs, the model bench and its planted fault, and
  the flow added, CI's whole run was projected at about 97 minutes (the 82.5 minutes of commit 4d682e9 at
  about 37,400 CPU-seconds, plus about 7,400), past the 90-minute budget.
- **Where the time goes.** A 12-cycle dc_track run at tt (build/hx/agr, 2026-12-24, ngspice's rusage): 9,491
  timepoints of which 2,411 rejected by the truncation check, 4.7 Newton iterations a timepoint, and the
  matrix load (device evaluation) 70 % of the time. Raising itl4 to 25 or 40 changed nothing (no timepoint
  failed to converge; the rejections are all truncation). In a cycle the accepted points fall in two bursts an
  edge: 0 to 5 ns after the CLK edge (the input gate) and 25 to 30 ns (the phases switching together).
- **Tried.** ngspice's device bypass (`.options bypass=1`): a device's last evaluation is reused while its
  terminal voltages move less than the tolerances (reltol, vntol); no tolerance is changed. 12-cycle run: 38 s
  against 44 to 47 s; the integ1_psrr deck at tt: 353 s against 449 s side by side. Set in the four
  whole-core decks (dc_track, integ1_psrr, wakeup, powerdown). The decks also stop 3 to 4 us after their last
  measure instead of 15 to 35 us, which is kept (READY rises at 48.84 us at every corner: EN at 10 us, two synchroniser and
  eight counted cycles of the bench clock; 56.66 us in wakeup, whose EN rises at 20 us); the simulated
  trajectory up to the stop is unchanged (the maximum step is set, 1 us).
- **Converged (design review L-1, L-6), 2026-12-24, scratch runs (build/hx/conv, build/hx/agr):**

  | run | setting | \|X_eq(1 kHz)\| | psrr_db | x_eq mean | x_eq std |
  |---|---|---|---|---|---|
  | a | integ1_psrr at tt, nominal, the decks' setting before (reltol 1e-4, chgtol 1e-13) | 5.718 uV | 70.88 | -0.0051 mV | 0.0206 mV |
  | b | as a, with bypass | 6.270 uV | 70.08 | -0.0024 mV | 0.0210 mV |
  | c | reltol 1e-5, default chgtol, no bypass | 5.628 uV | 71.01 | -0.0045 mV | 0.0227 mV |

  b lies 0.64 uV from c, where L-6 allows 3.5 uV; its mean lies 0.002 mV from c (L-1: 0.05 mV) and its spread 7 % under c (L-1: 10 %).
  (The extracted integ1's 1 kHz term, near 5.7 uV and 71 dB at tt, is therefore the circuit's, not the
  simulator's: the 1e-5 run reads the same.) v1 across phase 1 over 42 cycles of a 40-cycle dc_track copy at
  xdc 0.25: the shift from the end of phase 2 to the end of phase 1 is 254.2 uV at most (252.8 rms) without
  bypass and 253.7 uV (251.0 rms) with it, that is the same; its size is the OTA's finite gain across the
  change of feedback factor (about -1.08 mV per volt of v1 plus 0.19 mV), which this measure, taken at the
  end of phase 1 rather than across the kick, includes.
- Power-down current with bypass, ff_hot at 70 C (`signoff sim ... powerdown --corner ff_hot`, build/hx/pd_byp):
  ipd 6.81 nA and pd_clk_stopped_high 1.17 nA, against 6.67 and 1.18 nA without it (CI run of 4d682e9).
- **Bypass taken out again (CI run of commit 657f592, clean clone, 2026-12-24).** One of the 40 integ1_psrr
  records (ss_cold sample 6) was refused by the post script: at instant 153 x_eq stood 1.197 V from its mean,
  that is, v1 did not move in the phase 2 that followed. Rerun from its own run folder with the comparator and
  clock-generator nodes saved (build/hx/sc6, the same record bit for bit): at 680.09 us, P2D high, QB at
  1.602 V and Q at 0, DACN stayed at 0 V for the whole phase 2 (in the cycle before and the one after it rose
  with P2D as it should): the clock generator's DAC-select gate did not switch with both its inputs high. A
  gate that keeps its old output with its inputs changed is what reusing a device's last evaluation can do,
  and no such event was seen in the 80 records of the two CI runs without bypass. So bypass is removed from
  all four whole-core decks; the stops after the last measure stay. CI's run time goes back up (README,
  design review L-4 in docs/review.md).
- **Not shown:** whether bypass also changed the rate of the solver's latch flips (next section).
- **Where it stands: CI over its budget.** CI's whole run on a clean clone of commit 520e87a (no bypass, every
  part of the specification built) took 113.6 minutes against the 90 budgeted (120 is CI's cut). Its
  timeline (run folders' times): the 40 integ1_psrr samples about 54 minutes (five batches of eight at 490
  to 550 s a run), then the agreement bench's ten 256-cycle runs (1,040 to 1,150 s a command, two ngspice
  runs each, started beside the dc_track runs, so the machine ran up to 13 processes on 8 cores) and the 15
  dc_track runs (1,000 to 1,650 s each under that load). Not fixed in this issue: the cost has to come out of
  the cycle (fewer sequential edge events in the clock generator and comparator), since the records, samples,
  corners and tolerance stay; the agreement bench could also skip its supply-coupling deck (about 60 s a
  corner), which it does not use.

## Latch flips in the solver

- **What failed.** In the first CI run on the converged decks (clean clone, commit 2f808e7), 4 of the 40
  integ1_psrr samples (tt 7, ss_hot 2 and 6, ff_hot 8) gave no figure: the post script rejected their
  records, since in one to three cycles x_eq stood 2.39 V from its mean, that is, the DAC integrated the
  opposite of the y read from DOUT. The other 36 read 66.2 to 97.1 dB.
- **What was seen.** tt sample 7 rerun from its own run folder with more nodes saved (build/dbg/tt7) gave the
  same record bit for bit. In cycle 237 the comparator decided y = +1 at the strobe, DOUT and the DAC select
  DACP followed, and 2.23 us after P1 rose, in the middle of phase 2, with CLKC low and both SR inputs (SB,
  RB) held at VDD, Q went from 1.80 V to 0.016 V and QB from 0 to 1.75 V within one accepted 4.7 ns step
  (after steps of 20 to 55 ns): the DAC then switched to the other reference. A real flip would pass through
  the NAND gates' switching and be resolved with short steps; nothing drives the latch there.
- **Cause, as far as shown.** The step control, not the circuit: the same run stopped 0.23 us before that
  phase 2 and resumed (which changes the step sequence and nothing else) had no flip, and its record read
  93.7 dB; so did the same with chgtol set back to 1e-14 at the stop (93.5 dB). A plausible mechanism is that
  with chgtol = 1e-13 (and trtol 7) the local-truncation check cannot see a rail-to-rail jump of a node of a
  few tens of fF (about 50 fC), so a Newton solution that lands in the latch's other state is accepted. This
  is not proven: the flip is rare (about once in 2,500 cycles) and a run at another setting follows another
  trajectory, so one clean rerun shows nothing about the setting.
- **Fix, not yet made.** The default chgtol (1e-14) costs 65 % more a cycle (scratch run F, 40 cycles at tt:
  111 s and 529 points a cycle against 67 s and 285 for D; kick 1.9 uV, x_eq 359.960 mV, spread 0.192 mV),
  which would take CI to about 90 minutes. The integ1_psrr row stays pending with these figures; the post
  script keeps refusing such records rather than printing a wrong figure. dc_track, wakeup and powerdown use
  the same setting: one such flip would move a 512-cycle track_error by 0.004, which every function figure
  would still meet, but it is not excluded. First recorded attempt for integ1_psrr on the converged decks.

- **Second attempt (2026-12-23, analysis and a baseline, no setting changed).** ngspice's transient step
  control (its dctran.c, read in the public ngspice repository) retries a timepoint that does not converge
  within itl4 iterations with the step cut by 8 and first order; the truncation tolerance of a charge state is
  trtol x (reltol x |q| + chgtol), here 7 x 1e-13 C = 0.7 pC, which no node's charge swing in the core
  reaches (a latch node moves about 36 fC rail to rail). In quiet stretches the step therefore grows until
  Newton or a breakpoint stops it (steps up to 890 ns at tt). At the default chgtol the tolerance is still
  70 fC, above a latch flip, so the default would change the step sequence without ruling a flip out; it is
  not taken. Baseline on the present netlists (integ1's estimated bottom-plate capacitors removed for the
  layout; build/exp/base_tt, a copy of the deck that also writes Q, QB and CLKC): the 8 tt samples read 72.6
  to 94.9 dB, all met. A scan of Q over samples 1 to 4 (about 1,160 cycles) found two changes of Q without a
  strobe, both soon after READY and before the record starts (52.73 and 60.55 us). The first, looked at
  closely: after a 331 ns step that ended on the breakpoint of CLK's rising edge, the very next step (0.54
  ns, the first after the breakpoint) has Q at 1.28 V and QB at 0.17 V, with CLKC, SB and RB at their
  precharged levels and nothing driving the latch. The same deck rerun alone, stopped at 53.2 us or paused
  at 52.8 us (runs a, b, c in build/exp/flip1), follows the identical timepoints up to that breakpoint,
  takes a first step of 0.53 or 0.66 ns instead, and has no flip. So the flip is the solver's: with the
  latch's gain above C/h, the implicit step has a solution in either state, and a first Newton step taken
  right at a fast edge can land in the other one; the truncation check is too loose to refuse it. The row
  stays pending until a CI run shows all 40 samples; the post script keeps refusing a record with a flip.
  dc_track counts from READY, so a flip in its first cycles moves track_error by 1/512 for each cycle the
  wrong state lasts (about 0.002); every function figure still has that margin.
- **Where it stands.** The CI run of commit 29e3f1b on a clean clone (integ1 extracted; the run was stopped
  after its integ1_psrr benches, because the row's pending line had to go) refused no record: all 40
  samples read 66.9 to 75.6 dB against 55 (lowest a corner: tt 70.1, ss_cold 70.8, ss_hot 70.6, ff_cold
  69.8, ff_hot 66.9). The row is met and leaves the pending list; the figures of the final CI run are in
  the README. The solver's flip is not removed, only not met in these runs: the post script still refuses
  a record that holds one, so a flip would show as a failed row, never as a wrong figure.
- **Extracted against schematic.** On the extracted integ1 every sample lies near 70 dB (tt 70.1 to 73.4),
  where the schematic spread 72.6 to 94.9 dB over the same tt samples: the drawn block's unequal wire
  capacitances between the halves (design notes, "Integrator 1 drawn") plausibly set a floor that
  mismatch then moves little. Not traced further; the margin over 55 dB is 11.9 dB at the worst sample.

- **Third look (2026-12-24, with the four drawn leaves extracted and integ1 as mirror twins).** The CI run
  of commit 1db2fdc on a clean clone was stopped after 28 of its 40 integ1_psrr records: 6 were refused as
  above (x_eq 2.39 V from its mean at one or two of 256 instants; ss_cold sample 5, ss_hot samples 2, 4, 5,
  6 and 7), where the CI runs of 29e3f1b, 9fe37ee and 7c1b888 (comparator and integ2 schematic) refused
  none. The 22 accepted read 62.5 to 95.8 dB (limit 55): tt 66.8 to 85.0, ss_cold 67.2 to 85.0, ss_hot
  74.7 to 95.8, ff_cold 62.5 to 86.0 (samples 1 to 4). Samples with a DC x_eq of 3 to 7 mV (mismatch) carry
  v1 peaks of 0.33 to 0.35 V and read 62 to 77 dB; those near zero carry 0.25 V and read 80 to 96 dB.
  The CI run of commit 6fdba81 (the same circuit, all 40 records) refused the same six and accepted 34,
  61.3 to 95.8 dB (tt 66.8 to 85.0, ss_cold 67.2 to 85.0, ss_hot 74.7 to 95.8, ff_cold 62.5 to 86.0,
  ff_hot 61.3 to 90.3). `signoff sim signoff/pulsdm.toml integ1_psrr --corner ss_hot --samples 2` refuses
  sample 2 again with the same numbers (x_eq 2.394 V off at n = 213). Its run.sp, rerun by plain ngspice in
  a copy of its folder (/work/exp, not committed; plain, under stdbuf -oL with its absolute path as signoff
  calls it, and once with Q, QB, CLKC, the DAC selects, OUTP2/OUTN2, P1, P2 and DOUT saved), gives one and
  the same full record each time, 73.12 dB, whose trajectory differs from the first recorded cycle (the same
  alternating pattern one cycle apart, v1 0.16 against 0.14 V) and shows no change of Q while CLKC is low.
  What differs between signoff's invocation and the plain one is not found, so the refusal's cause is not
  shown, and the rerun with Q saved says nothing about the refused trajectory; why the extracted leaves make
  refusals commoner (5 of 8 at ss_hot) is not shown either.
  The row is listed in signoff/pending (pulsdm:spec:integ1_psrr) with these figures; no setting is changed
  untested. Next: a voltage-based truncation check or the default chgtol, each shown converged (L-1) and
  counted over the 40 records with Q, QB and CLKC saved, with its cost; first, find what differs between
  signoff's invocation of ngspice and a plain one.

- **Fourth look (2026-12-25): what differed, and the anatomy of the refused records.**
  - **What differed between signoff's run and the plain reruns.** signoff starts ngspice with
    SPICE_USERINIT_DIR set to a folder of its own (build/signoff/pulsdm/spice/), whose start-up file sets
    ngbehavior=hsa, numdgt=10, norefvalue, ng_nomodcheck and num_threads=1 (seen in the environment of a
    running ngspice under `signoff sim`, /proc/PID/environ). The plain reruns of the third look read no
    start-up file ("No compatibility mode selected" in their logs, "Compatibility modes selected: hs a" in
    signoff's), so they simulated the kit's models under another compatibility mode, another circuit in
    effect. A copy of ss_hot sample 2's run folder rerun with that start-up file gives the CI record bit for
    bit. The refusals are therefore reproducible outside signoff.
  - **The refused trajectories.** All six refused records of the CI run of 6fdba81, rerun in copies of their
    folders with signoff's start-up file and Q, QB, CLKC, SB, RB, DACP, DACN, P2D, P1, DOUT and CLK saved
    (/work/exp/hsa, not kept; each record bit for bit the CI's), hold seven changes of Q with CLKC low and SB,
    RB at VDD: ss_cold sample 5 at 863.74 us; ss_hot sample 2 at 914.45 us, sample 4 at 418.32 us, sample 5
    at 535.53 and 555.07 us, sample 6 at 941.78 and 965.22 us, sample 7 at 547.28 us. Every one lies in
    phase 2, 2.31 to 2.41 us after a CLK rise (0.36 to 0.45 us after CLK fell, P2D high), where the
    accepted steps had grown to 47 to 73 ns; the flip is one accepted step of 4.2 to 6.1 ns (about a
    twelfth of the step before it, so the step before it was refused) in which Q (or QB) and both DAC
    selects move most of the way together (Q 0 to 1.45-1.51 V, DACP 0 to 1.48-1.53 V, DACN the other way),
    finishing in the next 1.4 to 2.0 ns. The accepted points before read Q and DACP 0.000000 V to six
    digits. No such change lies in phase 1 in these records. In phase 2 the DAC-select NAND3s pass Q
    straight to the DAC lines, so a state with the latch and the DAC lines both flipped solves the step's
    equations; the long step is refused and the short retry lands in that state all the same. Why the
    retry does not return to the held state (ngspice predicts each MOSFET's voltages at
    a retry from the accepted points, its dctran.c and b4v5ld.c as read in the public ngspice repository)
    is not shown.
  - **Tried: itl4 = 40** (the Newton iteration limit a timepoint, default 10), in the deck's options, on
    all six: each record again bit for bit the CI's. So either no timepoint in them needed more than ten
    Newton iterations, or one that did failed at forty as well and its retry did not depend on where the
    failed iterations ended; the records cannot tell which, nor whether the long step before each flip was
    refused by the truncation check or by Newton. Not adopted (it changes nothing). Fifth recorded look at
    this row, second setting tried (after the stop-and-resume of the first look).
  - **Not tried, with their cost:** a maximum step. In ss_hot sample 2's record 4,303 of 67,408 accepted
    steps exceed 50 ns; a 50 ns limit would add about 15,700 timepoints (23 %), 100 ns about 6,400 (9.5 %),
    200 ns about 2,300 (3.5 %; the flips follow steps of 47 to 73 ns, so 200 ns would not reach them). The
    default chgtol costs 65 % a cycle. CI took 117.3 minutes on CI's own machine for commit 034c825 (the
    issue's stop 15; 112.9 minutes for 6fdba81, the same circuit, on this one), within 3 minutes of its
    cut, so neither fits.
  - The row stays pending (signoff/pending pulsdm:spec:integ1_psrr) with the figures of the third look; the
    post script keeps refusing such a record rather than printing a wrong figure.

## Supply-rejection record (design review L-2)

- **What failed.** The deck's sampling instant (READY plus 64.5 periods less 20 ns) fell 9.5 ns before P1
  fell, and one wrong y puts 18.75 mV into the 1 kHz bin.
- **Fix.** The deck finds each falling edge of P1 on the waveform and takes v1 and DOUT 100 to 110 ns before
  it (on a 10 ns grid: ngspice passes a vector to meas with 6 significant digits), writes the record to its
  run folder, and benches/psrr_post.py checks it (length, margins from the edges, DOUT at a rail, one period
  between instants, x_eq within 0.1 V of its mean, which a flipped or slipped y breaks) before it computes
  psrr_db. tests/test_psrr_post.py: a synthetic record from an ideal loop with a known ripple gives 40, 55,
  62 and 75 dB within 0.1 dB; a flipped y, a slip either way, one wrong y, a short or garbled record, an
  instant 20 ns before an edge and a skipped phase all fail.

## Schematics drawn by hand (design review L-3)

- **What failed.** The five leaf schematics were written by a program (xschem/gen) that put each device on
  an eight-column grid in list order, joined by labels only; none read as a circuit.
- **Fix, in part.** The writer is removed and the .sch files are the sources. pulsdm_comp, pulsdm_bias and
  pulsdm_integ1 are redrawn by hand (supplies top and bottom, signal left to right, halves mirrored, stacks
  aligned, wires inside each stage, labels for phases and biases, each size and reason beside its device).
  Each redraw is proven equal to the netlist before it: netgen (`netgen -batch lvs` with the kit's
  sky130A_setup.tcl) gives "Circuits match uniquely" for all three, and the sorted netlist lines are
  identical (run 2026-12-23 against the netlists of commit 2f808e7; logs in build/redraw, not kept). The
  pictures were rendered with xschem's SVG export and rsvg-convert and looked at.
- **Finished (2026-12-23).** pulsdm_integ2 (front end with the P half over the mirrored N half, OTA2 with
  its halves mirrored around the tail, bias references, CMFB around a central CMC spine) and pulsdm_clkgen
  (five bands: clock input and enable latch, phase 1, phase 2 drawn column for column under phase 1, and the
  two DAC-select latches) are redrawn by hand. netgen against the netlists of commit f7dbbd0: "Circuits
  match uniquely" for both (131 and 114 devices), and the sorted device lines of the netlists that `make
  netlist` now builds are identical to those. Both pictures were rendered and looked at. Per-unit notes of
  integ2's capacitor arrays became one note an array, and the derivation of the estimated bottom-plate
  capacitors is stated once in a header note. No writer is left.


## Planted fault after the bias redraw

- **What failed.** CI of commit bbbeee6 ended SIGNOFF FAIL: the bias start-up fault's patch was written
  against the old, program-placed bias schematic and no longer applied to the hand-drawn one.
- **Fix.** tests/faults/bias_startup_gate.patch rewritten for the new drawing (the wire from X to MS1's gate
  becomes a VNB label); applied by hand to a copy, the netlist shows MS1's gate on VNB. signoff's fault check
  was not rerun to its end before the session closed, so the caught fault is not yet shown on this patch.


## Integrator 1 drawn (layout/pulsdm_integ1.tcl)

- **What is drawn.** One flat cell painted by one Magic Tcl script (`make layout`, about 1 s), with no kit
  device cells, generator or router: the Cs1/Ci1 units in a 6 x 5 grid of 22.2 um MIMs, the inner 4 x 3
  as C C D D / D A B C / C C D D (A = Cs1 P, B = Cs1 N, C = Ci1 P units, D = Ci1 N units; each side's five Ci1
  units average to its Cs1's place, and the N half is the P half turned 180 degrees), a ring of 18 dummies
  with both plates on VSS; the other MIMs beside it; four res_high_po bars; the input pair interdigitated
  A B B A A B on a shared tail diffusion with dummy poly at the ends; the PMOS mirror common-centroid over two
  rows and the NMOS sinks interdigitated on one gate line; each lvt transmission gate's NMOS under its PMOS
  twin; an n-tap ring with bars across the PMOS rows and a p-tap ring around the NMOS rows; one substrate net
  VSS. Every port and the probed inner nets SP, SN, LP, LN, RP, RN are labelled on metal2 in the top cell
  (design review L-7; tests/test_layout_labels.py). Area 45,413 um2 (budget 0.05 mm2); Magic's wiring
  capacitance 2,735 fF.
- **Sign-off** (signoff/integ1.toml, run of 2026-12-23 on the working tree, repeated in CI): drc (KLayout and
  Magic) zero errors, lvs match, pex, and the planted layout slip caught by lvs ("the ports VSS and OUTP are
  shorted"). ota1_gain on the extracted integ1: 76.49 / 75.40 / 76.11 / 76.83 / 77.29 dB at tt, ss_cold,
  ss_hot, ff_cold, ff_hot (schematic 76.48 dB at tt). signoff counts the row met on the schematic only, since
  the bench loads integ1 with integ2 and feeds it from the bias, which are not drawn: it stays pending
  (integ1:spec:ota1_gain) until they are.
- **Failures met on the way, and their fixes.** (1) Saving to a path named the GDS cell after the path: the
  script changes into the output folder before it saves. (2) The first LVS run had two Ci1 N units with
  floating bottom plates (an extra cap_mim, SP and SN unmatched): OUTN's riser started at the last track
  drawn, not the lowest; each riser now starts at its lowest track. (3) DRC LU.3: p-diffusion more than 15 um
  from an n-tap in the middle PMOS row: n-tap bars across the channels, joined to the ring. (4) End dummies
  drawn as transistors (gate on VDD, both sides on the end strip's net) were not dropped by LVS and broke the
  match: floating dummy poly lines beside the end fingers instead.
- **Estimates removed.** The schematic's eight estimated bottom-plate capacitors (CW_bp_*, 15 to 85 fF) are
  gone from pulsdm_integ1.sch: the extracted layout carries those plates, and an ideal element would fail
  LVS. The wire loads between blocks in pulsdm_top stay until the macro is drawn.
- **Redrawn as mirror twins** (2026-12-24; section "Integrator 1's twins" below): the floor plan above is
  the first draw's. The block is now drawn about one vertical axis, the other MIMs in a row above the OTA
  and the four bars split two a side. Area 46,664 um2, wiring capacitance 3,125 fF.
- **Seen on the first draw, not explained then.** On the extracted block the output common mode walked 0.885 to 0.913 V over
  the +-1 V differential sweep of ota1_gain at tt, against 0.8991 to 0.8995 V on the schematic; the wire
  capacitances are unequal between the halves (CMC to OUTP 32.3 fF against 28.4 fF to OUTN; LN to OUTN
  13.4 fF against 2.8 fF LP to OUTP). It is inside the 20 mV CMFB budget at tt; the other corners were not
  looked at.

## Crossing corners (sweeps/crossings.toml, `make crossings`)

- Each block's shortest bench (bias_start, ota1_gain, ota1_loop, ota2_loop, switch_ron, comp_check,
  clkgen_check) at eight corners the five sign-off corners don't visit: slow devices with fast passives and
  fast devices with slow passives at both supply ends, fast devices at 1.62 V (hot and cold) and slow devices
  at 1.98 V (cold and hot). All twelve rows were met (docs/corners.md gives the table and its run); the
  lowest margins are ota1_gain_swing 63.0 dB (ff at 1.62 V, 70 C) and switch_ron 12.4 kohm (ss with low
  passives at 1.62 V, -10 C). No block needed mending.
- **What failed.** The first run measured no comparator figure: signoff refuses a deck that calls setseed
  (a deck simulates one sample; a row's samples draw them), and comp_check held its own loop of 20 seeded
  mismatch runs. The loop is removed; comp_check now prints offset_mv and hyst_mv from its coarse ramp for
  one sample. The comparator's offset spread under mismatch is therefore not measured now (no row asks it;
  the architecture's budget is sigma <= 15 mV); a row with signoff's samples would bring it back, at about
  85 s a sample.

## Cost of a clock cycle, second look (design review B-5)

- **Where a cycle's time goes** (scratch copy of the dc_track deck that `signoff sim` wrote at tt, xdc = 0.3,
  cut to 24 cycles after READY, 37.6 cycles in all; integ1 extracted, the rest schematic; ngspice's
  `rusage all`; /work/exp/cost, not kept; 2026-12-24):

  | quantity | figure |
  |---|---|
  | MOSFETs by block | clock generator 114, integ2 121, integ1 106 (extracted, dummies included), bias 52, comparator 27, kit cells of the top and the sequencer's buffers 34 |
  | capacitors | 679 (integ1's extraction) and 10 (integ2's estimates, since removed) |
  | time | 81 s alone; 77 to 86 s with three other runs beside it |
  | of it | matrix load (device and capacitor evaluation) 71 %, factor 13 %, solve 3 %, truncation 3 % |
  | timepoints | 12,687, of which 3,237 (26 %) rejected by the truncation check |
  | Newton iterations | 59,815: 4.7 a timepoint |
  | accepted points a cycle after READY | 283 |

  Accepted points a cycle by time after each CLK edge (the same for the rising and the falling edge within
  a few points): 0 to 2 ns 3, 2 to 5 ns 29 (the input gate, the phase that closes), 5 to 20 ns 13 (the slow
  delay chain), 20 to 30 ns 56 to 62 (the delayed phase closes and the other phase opens: drivers, switches,
  the comparator's strobe and regeneration at the rising edge), 30 to 100 ns 25 to 28 (the integrators
  settle), 100 ns to the next edge 12 to 22. So about 85 % of the points lie in two bursts an edge; a
  non-overlapping clock whose delayed phase closes after its phase needs both, so the burst count is at
  its least. The batch-of-eight figure against a run alone was not measured cleanly in this issue (the
  machine was shared with three helpers' runs); the former figures stand (1.35 s scratch, 1.76 to 1.98 s in
  CI's psrr batches of eight).
- **Attempts** (the same deck, each run side by side with the deck as it is, 2026-12-24):
  1. A CLK source without breakpoints: a B-source 0.5 vdd (1 + tanh(273 sin(2 pi (t - T/2 - 2.5 ns)/T))),
     whose edges are 5 ns from 10 % to 90 % as the PULSE's: 105.5 s against 85.8 s (1.23 times), 79,966
     Newton iterations against 59,815, the same number of timepoints. The PULSE's breakpoints are not
     what costs.
  2. The default sparse solver in place of klu: 112.9 s (1.32 times).
  3. The smooth source with a print step of 1 ns: 104.4 s (1.22 times).
  None is adopted; none changes the circuit. The best figure is the cycle of the main of 520e87a itself.
- **The drawn leaves' own cost.** The same 24-cycle deck with integ2, the bias and the comparator swapped
  for their extracted netlists (`signoff extract`, capacitance only: 835, 266 and 199 capacitors, against
  679 for integ1), two runs of each side by side: 101 and 111 s against 77 s (1.31 to 1.43 times); the
  matrix load rose by a third with the same number of MOSFETs, so the extracted capacitors, not the
  devices, make the difference. About 40 % of them are below 0.1 fF and hold under 1 % of the
  capacitance (integ2: 398 of 846, 0.9 %).
- **What follows.** CI took 113.6 minutes on the main of 520e87a; with the three leaves extracted in every
  whole-core bench it would pass its 120-minute cut. So in this issue the drawn leaves are judged in their
  own configurations and pulsdm.toml's benches keep their schematics (signoff/pending,
  extracted_leaves_in_core and cycle_cost). Halving the cycle needs fewer devices (a clock generator of fewer
  than 114, integ2's 121) and fewer extracted capacitors (signoff accepts a project's own extraction that
  holds at least half of Magic's capacitance; one that folds the smallest couplings into their nets' ground
  capacitance would keep the total), each shown converged (L-1) with a latch-flip count over the 40 psrr
  records. Not done in this issue.

## Cost of a clock cycle, third look: a leaner clock generator (design review B-5)

- **Where the cost sits, by block** (scratch copies of the same 24-cycle dc_track deck at tt, xdc = 0.3,
  2026-12-24, run side by side in fours and eights; /work/exp, not kept). Each block was duplicated once
  beside the real one (inputs shared, outputs to their own loads) to see what it adds; the figures move
  by about 7 % between two identical runs in a batch, so only large shares read:
  - the sequencer's XSPICE part (bridges, d_cosim) costs nothing to see: with PWL sources in its place,
    54.6 and 52.1 s against 58.1 and 53.9 s, 59,400 Newton iterations against 59,815;
  - integ1's 679 extracted wire capacitors cost about 6 %: all of them removed, 52.4 s against 55.8 s
    (those under 0.1 fF removed: 54.5 s), the same iterations within 2 %;
  - **the clock generator costs about half of a cycle:** with its 114 transistors replaced by ideal
    sources at the same edge times (0.2 ns edges, DAC selects from P2D and Q by smooth B-sources), 27.5 s
    against 56.2 s, Newton iterations 39,445 against 59,815, rejected timepoints 1,288 against 3,237 and
    the matrix load a Newton iteration 0.47 against 0.65 ms. So both its devices and its chain of edges at
    times no source announces (each one a step refused by the truncation check) make the cost.
  - Seeding breakpoints 18 and 26 ns after each CLK edge (a PULSE source on a dummy node) saved 8 % of
    the iterations; not taken, as it would tie the deck to one corner's timing.
- **The change** (xschem/pulsdm_clkgen.sch, 114 to 90 transistors, six fewer sequential edges an edge):
  1. no CLK buffer: CLK itself gates the latch, the clock gate's NAND and the DAC-enable reset (the NAND
     sharpens the bench's 5 ns edge itself); CKB stays for the latch;
  2. one slow stage a delay chain instead of two, with a larger gate capacitor (W = L = 3 um), and P1D a
     NAND of N1B and that stage that drives the P1D line itself (P1D = N1 or N1 delayed: it rises at once
     with P1 and falls one slow-stage delay after P1 falls), P1DB an inverter of P1D; phase 2 the same;
  3. the DAC selects' NAND3 is the DACPB (DACNB) line itself, sized as the old driver (nfets 2.5 um in
     series, pfets 1.68 um), and DACP (DACN) its inverter;
  4. in pulsdm_top the four control inverters (PD, PDB, RSTB, RST) are inv_1 instead of inv_2: their lines
     move only at wake-up, reset release and power-down (8 transistors fewer).
- **Its budgets, clkgen_check at the five corners** (schematic, `signoff sim ... clkgen_check`, scratch
  clone with the new netlist, 2026-12-24): non-overlap 22.1 to 22.3 ns at tt, 14.2 (ff_cold) to 36.3 ns
  (ss_cold) over the five (limit 10 to 60); delayed-phase lag 12.7 (ff_cold) to 32.7 ns (limit at least 5);
  DAC selects rise 0.9 to 2.1 ns after P2D; power-down current 0.19 to 0.38 nA. What it gives up: the
  delayed phase's closing edge is now as slow as the NAND makes it from the slow stage's ramp (edge_max
  3.4 to 7.5 ns, and P1D to P1DB skew 1.5 to 3.7 ns). That edge opens the left-plate switches after the
  right-plate switch has already isolated the sampled charge (bottom-plate sampling), so its speed does not
  set the charge; the architecture sets no edge budget. `make crossings` after it: docs/corners.md.
- **Cost, side by side in a batch of eight** (2026-12-24, /work/exp/b8: three runs of the deck as on main,
  three with the new clock generator, two with it and the inv_1 buffers, all eight at once, with four
  other runs on the machine):

  | deck | CPU time | wall time | Newton iterations | timepoints accepted / rejected |
  |---|---|---|---|---|
  | main (114-transistor clock generator) | 72.0 to 74.2 s | 104.5 to 107.6 s | 59,815 | 9,450 / 3,237 |
  | new clock generator | 56.7 to 61.3 s | 86.2 to 100.4 s | 50,261 | 8,363 / 2,844 |
  | new clock generator and inv_1 buffers | 55.6 to 56.1 s | 87.7 to 92.2 s | 50,169 | 8,411 / 2,845 |

  The same 15 ones over the 24 cycles in all three, idd 25.453 against 25.468 uA. So a cycle costs about
  0.77 of main's in CPU time (0.85 in wall time): the fourth recorded attempt at B-5's half, adopted, and
  still short of it. What is left of the clock generator's half is its 90 devices and about 17 switching
  nodes an edge, against 8 edge events of ideal sources.
- **Converged (design review L-1, L-6).** integ1_psrr at tt, nominal (no mismatch), integ1 extracted, with the
  new clock generator (control inverters still inv_2 in this pair; those lines do not move in the record),
  2026-12-24, scratch copies of the run folder that `signoff sim` wrote (/work/exp/ck, not kept): the decks'
  setting (reltol 1e-4, chgtol 1e-13) 82.01 dB, |X_eq(1 kHz)| 1.586 uV, x_eq mean -0.0049 mV, spread
  0.0292 mV (423 s); reltol 1e-5 with the default chgtol 83.92 dB, 1.274 uV, -0.0047 mV, 0.0315 mV
  (1,226 s). The 1 kHz term lies 0.31 uV from the 1e-5 run (L-6 allows 3.5 uV), the mean 0.0003 mV (L-1:
  0.05 mV) and the spread 7 % under it (L-1: 10 %). Main's clock generator gave 82.4 dB and 1.51 uV at the
  same point (design notes, "Integrator 1's twins"). Two mismatch samples at tt with it: 94.7 and 79.5 dB
  (CI of 9fe37ee: 91.1 and 83.1 dB for the same seeds).
- **Old against new, clkgen_check at tt** (schematic, side by side): non-overlap 24.5 against 22.1 ns, lag
  23.0 against 20.0 ns, complement skew 0.40 against 2.23 ns, slowest edge 1.76 against 4.89 ns, DAC
  select 0.82 against 1.3 ns after P2D, supply current 1.00 against 1.00 uA.
- **The drawn leaves extracted, again** (the same deck with the new clock generator and inv_1 buffers, two
  runs each side by side, 2026-12-24, /work/exp/ext): integ2, the bias and the comparator extracted
  (capacitance only; 846, 266 and 199 capacitors, 93, 32 and 30 MOSFETs) 61.1 and 62.4 s CPU against 50.6
  and 52.9 s with their schematics (1.18 times; Newton iterations 50,964 against 50,169), the same ones and
  idd within 0.001 uA. With every drawn leaf extracted a cycle would cost about 0.85 of main's. They stay
  schematics in pulsdm.toml for this issue's CI run, whose budget matters first: the CI run of the last
  stop (commit 9fe37ee plus documentation) did not finish within CI's 120 minutes on CI's own machine,
  though it took 113.1 minutes on this one (signoff/pending extracted_leaves_in_core).
- **CI with it** (commit 7c1b888, clean clone, this session's machine, 2026-12-24): 82.9 minutes against
  113.1 for 9fe37ee; pulsdm.toml's rows 4,684 s against 6,522 s; integ1_psrr runs 373 to 511 s each against
  456 to 740 s; dc_track runs 676 to 1,164 s. Every configuration SIGNOFF PASS, all faults caught, all 40
  psrr records accepted (71.2 to 96.8 dB). Over the 75-minute budget still (signoff/pending ci_budget).
  Power-down current fell with it: ipd 0.97 to 2.3 nA at 70 C over the five corners (transistors, integ1
  extracted, the rest schematic) against 5.4 to 7.9 nA in the run of 9fe37ee, as 24 clock-generator
  transistors and four inverters' second fingers, all leaking at 70 C, are gone; pd_clk_stopped_high 0.41 to
  1.04 nA against 0.42 to 1.17 nA. Not traced device by device.

## Cost of a clock cycle, fourth look: folded couplings (design review B-5; 2026-12-25)

- **Where.** The four drawn leaves carry 2,075 extracted capacitors in every whole-core bench (integ1 773,
  integ2 846, bias 257, comparator 199); 976 of them are under 0.1 fF and hold 31 fF of 5,877 fF, and 917 of
  those join two signal nets (neither VDD nor VSS). The second and third looks put the capacitors at about a
  quarter of a cycle (integ1's 6 %, the three others' 18 %).
- **Change (fifth recorded attempt at B-5's half).** The netlist each whole-core bench simulates for a drawn
  leaf is the project's own (pulsdm.toml's extracted keys): signoff's extraction (`signoff extract` through
  the leaf's configuration, written by `make layout`) with every coupling under 0.1 fF between two signal nets
  removed and its value added to each of its two nets' capacitance to VSS (layout/fold_couplings.py,
  tests/test_fold_couplings.py). Each net keeps its total capacitance; every capacitor to VDD or VSS stays,
  so no path of the supply ripple is lost; 2,075 capacitors become 1,158. The leaves' own configurations
  (integ1.toml and the others) still sign off on signoff's extraction as it is.
- **Cost.** The 24-cycle dc_track deck at tt, xdc 0.3 (37.6 cycles from time zero), copies of the CI run's
  folder, two full and two folded side by side with two other runs on the machine: 95.9 and 95.9 s CPU full,
  89.9 and 87.9 s folded (0.93); Newton iterations 51,261 against 51,233, accepted timepoints 8,657 against
  8,670; the same 15 ones, idd 25.5607 against 25.5604 uA.
- **Converged (L-1, L-6).** integ1_psrr at tt, nominal (signoff's run folder, its start-up file; /work/exp,
  not kept): full extraction 91.63 dB, |X_eq(1 kHz)| 0.524 uV, x_eq mean 0.0051 mV, spread 1.263 mV; folded
  97.22 dB, 0.276 uV, 0.0056 mV, 1.212 mV; folded at reltol 1e-5 and the default chgtol 99.94 dB, 0.201 uV,
  0.0060 mV, 1.211 mV (2.5 times the CPU time). The folded run lies 0.075 uV from the 1e-5 run in its 1 kHz
  term (L-6 allows 3.5 uV), 0.0004 mV in its mean (L-1: 0.05 mV) and 0.06 % in its spread (L-1: 10 %); it
  lies 0.25 uV from the full extraction.
- **Latch flips, counted over the 40 records** (the same 40 seeds, folded, Q, QB, CLKC, SB, RB, the DAC selects,
  P2D, P1, DOUT and CLK saved; changes of Q with CLKC low and SB, RB at VDD): ten in all. One at t = 0.01 us
  (the latch leaving the operating point's middle), four at 41.02 us (a CLK rise during the wake, before
  READY, in ff_cold samples 4 and 5 twice, ff_hot sample 3: before the record, so no figure sees them; the
  second look saw the same kind), and five in phase 2 of the record, 2.3 to 2.4 us after a CLK rise as in
  the fourth look at the flips (ss_cold samples 2 and 3, ss_hot samples 4, 6 and 8), which psrr_post.py
  refuses (ss_hot sample 6's as a skipped phase). With the full extraction the CI run of 6fdba81 refused six
  (ss_cold 5, ss_hot 2, 4, 5, 6, 7); which samples flip moves with the trajectory, the number does not
  (5 against 6 of 40; the CI run of d7716ae, whose folded netlists hold the same capacitors as these scratch ones
  but in another order (the scratch prototype wrote them after the devices), refused 6 others: ss_cold 1 and 3, ss_hot 2, 3, 6, 7).
  The accepted records of the scratch runs read 62.6 to 97.7 dB (tt 66.4 to 86.9, ss_cold 67.6 to 79.7,
  ss_hot 71.2 to 97.7, ff_cold 63.2 to 85.0, ff_hot 62.6 to 81.7) against 61.3 to 95.8 dB full.
- **What failed on the way.** The first CI run with it (commit 51d27de, stopped after 27 minutes) failed
  integ1.toml's planted fault: its build, `make layout`, now runs `signoff extract`, whose match refused the
  slipped layout, so the build failed before signoff's lvs could catch the slip. Fix: `make gds` draws the
  GDS alone, and that fault builds with it; faults that patch schematic and layout alike keep `make netlist
  layout` (the ota1_min_input_pair patch, applied to a clone, builds with the extraction).
- **Adopted.** A cycle costs about 0.93 of what it did with every leaf extracted in full; with the earlier
  figure that is about 0.79 of the main of 520e87a in CPU time, still short of B-5's half (signoff/pending
  cycle_cost).

## Integrator 1's twins (layout/pulsdm_integ1.tcl)

- **What failed.** On the extracted integ1 the supply rejection sat near 71 dB at every tt sample (70.1 to
  73.4 dB) where the schematic gave 72.6 to 94.9 dB.
- **Trace** (the extracted netlist that signoff simulates, each capacitor summed by net pair; a twin pair
  compared with the pair of twins, P against N; 2026-12-24): totals SP 313.0 / SN 310.9 fF, LP 80.5 / LN
  104.0, RP 72.8 / RN 74.3, OUTP 438.7 / OUTN 440.2, FP 65.8 / FN 57.3, CBP 67.2 / CBN 72.3, RAP 82.7 / RAN
  75.5 fF. Between a net and lines that carry the VDD ripple: SP to VBP 8.72 fF against SN to VBP 0.41 fF
  (VBP, the PMOS mirrors' gate line, follows VDD), SN to VDD 4.08 against SP to VDD 2.36, FN to VDD 4.26
  against FP to VDD 2.68, OUTN to VCPR 8.48 against OUTP to VCPR 0.00. Other large differences: OUTN to
  RAP 18.6 fF against OUTP to RAN 0.2; CAN to OUTP 18.2 against CAP to OUTN 0.1; CBN to RBP 15.7 against
  CBP to RBN 0.5; LN to OUTN 13.4 against LP to OUTP 2.8.
- **Cause.** In channel C1 the tracks ran VDD XP TAIL XN OUTP OUTN VCPR VCP VBP SP SN: SP lay beside VBP
  along the whole input pair, SN one track further off. A ripple on VBP puts charge on SP alone, which
  integrator 1 takes as input. At 1 kHz and 20 mV, 8.3 fF on a summing node gives about 4 uV of x_eq
  against the 5.6 uV measured.
- **Fix, first attempt (kept):** SP and SN on the two lowest tracks of C1 (SP SN VDD XP TAIL XN OUTP OUTN
  VCPR VCP VBP): the input pair's gates rise to them across no other track and no mirror gate lands beside
  SP alone. integ1_psrr at tt, nominal (`signoff sim signoff/pulsdm.toml integ1_psrr --corner tt --samples
  0` in two copies of the tree side by side): 71.10 dB before, 82.45 dB after; |X_eq(1 kHz)| 5.57 uV
  before, 1.51 uV after; v1_peak 0.2405 V both. The extraction after it: SP to VBP gone, but SN to VDD
  9.65 fF against SP to VDD 3.72 (SN now lies beside the VDD track).
- **Second attempt (not kept):** SP SN TAIL VDD XP XN OUTP OUTN VCPR VCP VBP, so that SN lies beside TAIL,
  not VDD: SN to TAIL 9.75 against SP to TAIL 1.78 fF, TAIL to XN 14.2 against TAIL to XP 0.5; integ1_psrr
  at tt, nominal, 75.42 dB (x_eq 3.39 uV). TAIL moves with the supply too.
- **Still open after the first fix.** The twins did not match within 1 % or 0.5 fF (the list above, less SP
  to VBP); the channels needed a mirrored order (each net's neighbours the twins of its twin's), as integ2 and
  the comparator are drawn. The 40 psrr samples of the CI run of commit 9fe37ee (clean clone, after the first fix): 73.7 to 91.2 dB
  (tt 82.8 to 91.2, ss_cold 77.5 to 87.1, ss_hot 75.9 to 84.2, ff_cold 75.8 to 88.3, ff_hot 73.7 to 83.7),
  against 66.9 to 75.6 dB in the CI run of 520e87a; every record accepted.

- **Mirror-twin redraw (2026-12-24, kept).** layout/pulsdm_integ1.tcl draws the block about one vertical
  axis: each device of the P half has its twin in the N half mirrored (strips reversed, nets exchanged);
  devices the halves share (PMOS sources, NMOS sinks, the input pair, the outputs' reset gate) are islands on
  the axis that are their own mirror image; devices with no twin sit 2 um beyond the outermost twins; in
  every channel the twin tracks are nested about the centre, each block of twins between two tracks of one
  quiet net (VSS or VDD), twin tracks of mirrored span; spines, risers and array tabs mirrored; the
  res_high_po bars two a side. Kept from before: the Cs1/Ci1 unit map (its own mirror image with P and N
  exchanged), the 18 dummies, the input pair A B B A A B with its dummy poly, the PMOS sources
  common-centroid over rows P1 and P2, every device size.
  - **Twin table** (layout/integ1_twins.py on `signoff extract signoff/integ1.toml pulsdm_integ1`; each net
    and its twin, totals and each neighbour, marked beyond max(1 %, 0.5 fF)): 81 rows marked before, 0 after.
    Totals after: SP/SN 320.73/320.93 fF, LP/LN 95.16/95.11, RP/RN 64.67/64.74, OUTP/OUTN 429.70/430.23,
    FP/FN 38.34/38.40, XP/XN 32.71/32.71, CBP/CBN 41.98/42.19, VREFP/VREFN 9.87/10.25 (0.38 fF, inside 0.5).
    tests/test_integ1_twins.py holds it.
  - **integ1_psrr at tt, nominal** (`signoff sim signoff/pulsdm.toml integ1_psrr --corner tt --samples 0`,
    the four drawn leaves extracted, old and new script run side by side in two trees, 2026-12-24): 82.79 dB
    before, 91.63 dB after; |X_eq(1 kHz)| 1.451 uV before, 0.524 uV after; v1_peak 0.2406 and 0.2400 V.
    The 40 mismatch samples are in the CI run that the README's table names.
  - ota1_gain (signoff/integ1.toml, `signoff run signoff/integ1.toml -j 1`, SIGNOFF PASS): 76.47 / 75.38 /
    76.08 / 76.82 / 77.27 dB (76.49 / 75.40 / 76.11 / 76.83 / 77.29 before).
  - **Failures on the way.** (1) OUTN carried 9.51 fF to VDD against OUTP's 8.51 fF: on the right the VDD
    bar's metal4 riser (up to C2) ran 2 um beside OUTN's outer riser, where on the left VCNR's stops at C5; a
    VSS metal4 shield in a fourth riser slot on both sides, the bars 2 um beyond it (8.76 / 8.80 fF). (2)
    Devices with no twin 1 um beside the outermost twins (OUTP-CMC 25.60 against 25.89 fF, XP-VCP 0.71
    against 0.45): moved 2 um further out, the pull-downs turned so that their VSS strips face the twins. (3)
    The table first counted the floating dummy poly lines (nets NET_x_y) as having no twin: a floating piece's
    twin is now the floating piece at the same height nearest its mirror image.
  - **Given up for it.** The NMOS sinks were FP FN FN FP, common-centroid on one gate line; mirrored, they are
    FP FP FN FN FP FP FN FN, whose centroids lie 16.6 um apart (a row that is its own mirror image with P and
    N exchanged cannot also put both centroids on the axis). A linear gradient across the sinks now shows as
    an OTA1 offset, which signoff's mismatch samples do not model; an offset of the first integrator moves the
    bitstream's mean at DC (rows function and function_tt hold the mean on nominal devices) and lies below the
    signal band's 0.5 Hz edge, but a gradient's share of it is not measured.
    Crossing the sinks over two rows, as integ2 does, would restore the common centroid; not done.
  - The wiring went up 14 % (773 capacitor pairs from 679), which makes a whole-core timepoint a little
    dearer; not measured apart.

## Integrator 2, the bias and the comparator drawn (layout/pulsdm_integ2.tcl, pulsdm_bias.tcl, pulsdm_comp.tcl)

Each is one flat cell painted by its own script with the procedures of layout/devices.tcl; each is signed
off in its own configuration (signoff/integ2.toml, bias.toml, comp.toml: drc in KLayout and Magic, lvs,
pex, one row of the project's own at the five corners). Runs of 2026-12-24 on the working tree, repeated in
CI (README).
- **integ2.** 90.0 x 177.9 um (16,022 um2): a 6 x 6 array of the schematic's 6.9 um MIM unit in a ring of
  28 dummies, P units in columns 0, 2, 4 and N units in the mirrored columns 5, 3, 1; device rows with
  channels in which each twin track is the mirror of its twin's and each wire is drawn on to its twin's
  track. Twins after extraction: SP/SN 139.37/139.15 fF (0.16 %), OUTP/OUTN 181.6/181.9, FP/FN 32.0/32.1,
  RP/RN 0.1 %, DP/DN 0.3 %, LP/LN 1.8 %, XP/XN 2.2 %, VREFP/VREFN 5.3 %. Row ota2_gain (benches/ota2_gain.sp:
  integ2 integrating in feedback with real phases, loaded by the comparator, its input from bench sources
  through 1 kohm): 70.33 / 69.54 / 70.36 / 69.69 / 70.72 dB at tt, ss_cold, ss_hot, ff_cold, ff_hot
  (schematic 70.76 dB at tt). gain_swing_db is 55.5 dB at ss_hot (printed, not a row). The estimated
  bottom-plate capacitors CW_bp_* left the schematic.
  Failures on the way: (1) 1,050 Magic errors capm.11 (MIM to unrelated metal3 under 1.34 um): channels
  sized for metal3 spacing only; fix, a channel of n tracks is 2.3 + 0.8 n um with its first track 1.55 um
  from the capacitor, and stacked vias get a 0.49 um metal3 pad (met3.6). (2) lvs refused ideal elements:
  the estimates were still in the schematic; removed. (3) SN carried 6.3 fF to VBP against SP's 0.47 fF on
  the first cut: twin tracks had different neighbours and lengths; fix, twins nested in every channel. (4)
  met3.2 where spines crossed riser landings, capm.11 by a metal3 jumper near a dummy: spines moved beyond
  the outermost riser, the ring's VSS joined on metal2.
- **Bias.** 127.35 x 140.57 um (17,902 um2): the constant-gm core as MN2 MN2 MN1 MN2 MN2, the divider and
  RB as res_high_po bars each with a dummy bar at both sides, COCM and CCMI side by side with nothing over
  or under them. Row bias_start: 7.997 / 9.542 / 8.462 / 8.561 / 8.277 us (schematic 8.698 / 9.123 / 8.656
  / 8.991 / 8.755). The PMOS mirrors (one W = 6 um, L = 8 um finger each) are on shared sources, placed
  symmetrically, not common-centroid: splitting the fingers would move them into another model bin.
  Failures on the way: (1) met3.6 at four riser feet (via2 and via3 on a 0.38 um metal3 square): 0.6 um
  pads. (2) Magic reads a res_high_po's L as its drawn body plus 0.16 um: bodies drawn 0.16 um short, as in
  integ1. (3) start_us read 10.00 us at tt on a first draft: IB1 crossed +2.03 % at the end of the VDD ramp;
  VPB and VNB, the core's gate lines, lay on adjacent tracks (17.1 fF); reordered beside quiet lines (3.9
  fF), the peak is +1.19 %. The figure sits a few fF from the 2 % band, so it is sensitive to that coupling.
- **Comparator.** 40.2 x 26.3 um (1,059 um2), mirror-symmetric about its centre line, input pair A B | B A,
  the SR latch and buffers as mirror twins at both ends. Row comp_decision (comp_check at 1 mV, worse of
  the two signs): 3.42 / 6.89 / 5.85 / 2.19 / 2.27 ns (schematic 1.20 ns at tt); offset and hysteresis of
  the nominal devices within one 0.04 mV step of zero at every corner. Failures on the way: (1) no decision
  at 1 mV on the first draw (offset +2.5 mV): DP carried 0.85 fF more than DN (about 5.7 mV per fF); DP and
  DN swap tracks at the centre line, 0.01 fF apart now. (2) 0.4 mV of hysteresis: Q ran beside OP (3.5 fF
  against 0.8 to ON); Q and QB kept off OP and ON. (3) OP and ON 0.74 fF apart: a VSS track above ON; 0.06
  fF. (4) INP 0.36 fF more to CLKC than INN: a VSS shield on each side.
- **In the whole-core benches** since the section "Every drawn leaf extracted in the whole-core benches"
  below; before it pulsdm.toml simulated these three from their schematics.

## Model bench: the supply fit (benches/model_bench.py, benches/model/psr.sp; 2026-12-25)

- **What failed.** The model's two supply-coupling parameters were noise. In the CI run of 6fdba81 at tt the
  psr fit read xeq_per_v 4.8e-4 and v1_per_v 1.2e-3 per volt with standard errors of 6.3e-3 and 1.2e-2 (13
  and 10 times the values), and a residual of 1.3 mV rms in x_eq; the datasheet printed them as parameters.
- **Cause.** psr.sp drives y = +1, -1, +1, ... from the bench, and the two DAC levels do not integrate
  exactly opposite charges (switch charge, the drawn DAC's own capacitance): x_eq carries a term c_y y[n]
  of period two that the fit had no column for, 1.3 mV against a 4 kHz ripple term of some 20 uV.
- **Fix.** The fit takes y[n] as a fifth column (printed as xeq_dac_asym_mv); the datasheet's model table
  also prints both standard errors. Scratch runs of psr.sp at tt in copies of the CI's folder (2026-12-25,
  /work/exp/psr, not kept), refitted:

  | run | setting | time | timepoints | xeq_per_v | v1_per_v | fit rms | xeq_1k_per_v (dB) |
  |---|---|---|---|---|---|---|---|
  | A | the deck before (reltol 1e-4, default chgtol) | 125 s | 26,496 | -0.7e-5 +- 2.3e-5 | -0.3e-5 +- 4.3e-5 | 4.6 uV | 0.69e-5 (103.2) |
  | B | chgtol 1e-13, as the whole-core decks | 82 s | 17,047 | -4.3e-5 +- 2.0e-5 | 1.5e-5 +- 3.7e-5 | 4.0 uV | 4.3e-5 (87.2) |
  | C | reltol 1e-5, default chgtol | 207 s | 51,303 | 1.4e-5 +- 1.7e-5 | -2.1e-5 +- 3.3e-5 | 3.5 uV | 1.4e-5 (96.8) |

  Without the y column the same three records read 4.5e-4 to 5.1e-4 and 1.2e-3 to 1.25e-3 with the errors
  above. The 1 kHz term (xeq_1k_per_v) of B lies 2.9e-5 per volt from C, 0.6 uV on a 20 mV ripple where L-6
  allows 3.5 uV; its xeq_per_v lies 2.2 combined standard errors from C's, A's 0.7. B is adopted for its
  cost: the model bench runs at every corner in the spec (five runs) and again at five corners, two at a
  time, for the planted fault ota1_min_input_pair, which is the last stage of CI. `signoff sim
  signoff/pulsdm.toml model --corner tt` with both changes: sndr_db 88.30 dB (unchanged), psr 85 s of a
  138 s bench, xeq_per_v -4.3e-5 +- 2.0e-5, xeq_dac_asym_mv 1.31. The whole-core integ1_psrr at tt,
  nominal, reads 91.63 dB (2.6e-5 per volt; design notes, "Integrator 1's twins"): the same order as the
  fit's B and C, both near its resolution. No row reads these parameters (the model's SNDR runs with no
  ripple).

## The clock generator drawn (layout/pulsdm_clkgen.tcl, signoff/clkgen.toml; 2026-12-25)

- **Drawn.** One NMOS row in a p-tap ring and one PMOS row in an n-well with its n-tap ring, the groups left
  to right in the schematic's order (PD and CLK inverters with the EN latch, the clock gate, phase 1, phase 2,
  the DAC-enable latch, the DAC-select NAND3s and their inverters); series stacks and inverters on a common
  supply strip share diffusion; metal1/metal3 stubs, metal2 channel tracks cut into one segment a group,
  metal3 spines in a bay after each group. The 13 outputs leave on metal3 at the top edge, CLK, EN, PD, Q and
  QB at the bottom. 90 devices, lvs match, drc 0, area 3,741.7 um2 (about 107 x 35 um).
- **What failed.** The first drawing put each phase's N beside its NB on the tracks and in the bay: the
  extraction gave 10.2 fF between N1 and N1B and 11.5 fF between N2 and N2B, two nets that switch against
  each other, and the non-overlap came out 27.3 ns at tt and 17.3 to 50.5 ns over the five corners against
  the schematic's 22.1 and 14.2 to 36.3 ns (the gap P1 to P2 3 ns longer than P2 to P1).
- **Cause and fix.** Miller coupling between opposite-switching neighbours slows both edges. In each phase the
  nets that move with N (N, P, CLKC, PD) now lie apart from those that move against it (NB, PB, S, PDB), on
  the tracks and in the bay; only the order of the track lists changed. N1 to N1B 5.0 fF, N2 to N2B 2.8 fF;
  non-overlap 20.81 ns at tt.
- **Row (clkgen_nonoverlap, at least 10 ns; `signoff run signoff/clkgen.toml -j 2`, 2026-12-25, SIGNOFF
  PASS, the clock generator and the comparator extracted):** non-overlap least/largest tt 20.81/23.33 ns,
  ss_cold 35.57/39.49, ss_hot 34.50/38.27, ff_cold 12.98/14.67, ff_hot 14.70/16.53; delayed-phase lag
  10.64 (ff_cold) to 34.01 ns (ss_cold). The row's bench is benches/clkgen_nonoverlap.sp, the part of
  clkgen_check that the row reads (the 40, 50 and 60 % instances, cycles 5 and 6, the same measures, 28 us
  instead of 77 us, three clock generators instead of six): about 95 s a corner, where clkgen_check at ss_cold
  had not ended after 7.5 minutes,
  and the same figures to two decimals as clkgen_check on the same drawing (the helper's scratch run).
- **Not done here:** the clock generator's layout key in pulsdm.toml (signoff/pending clkgen_in_core): each
  whole-core bench would carry its 660 fF of wiring, and CI's time has no room for it yet.
- **Found in clkgen_check.** The CLK of its XH instance (power-down with CLK stopped high) had a stray
  parenthesis in its PWL, which ended the list at 10.77 us with CLK low, so XH checked power-down with CLK
  stopped low, as XL does; XL's PWL ended on a time with no value. Both lists are mended. The whole-core
  powerdown bench's pd_clk_stopped_high row, which stops the bench's CLK high, was not affected. clkgen_check
  was rerun at tt on the schematic after the mend; its XH and XL figures are in the review of this change.

## Model bench decks as plain files (benches/model/)

- The four decks that benches/model_bench.py wrote as Python text are plain decks now (ota.sp, comp.sp,
  psr.sp, ron.sp, with integ_pair.inc); the script writes only small includes (the header and netlist
  paths, the MIM unit probes) and fits. psr.sp's phases, formerly PWL lists computed in Python, are PULSE
  sources of the same waveform (agree within 1.4e-11 V at every timepoint, a scratch run with no circuit).
- **Check** (`signoff sim signoff/pulsdm.toml model` at tt and ss_hot before and after, 2026-12-24):
  sndr_db 88.2376 (tt) and 88.1178 dB (ss_hot) before and after; 85 of 94 printed lines equal; the ota,
  comp and ron decks' outputs byte-identical. The eight figures of the psr fit moved by 2 to 7 % (xeq_per_v
  -2.748e-4 to -2.691e-4 at tt): that deck is sensitive to its step sequence (adding one unused 1 kohm
  source to the old deck moved xeq_per_v by 4.5 %; v1 parts by up to 3.7 uV after 9 cycles). At reltol 1e-5
  the old and new decks agree within 0.3 % (-2.629e-4 and -2.636e-4). Each change is within 0.15 of the
  fit's own standard error.
- The model also runs at the comparator offset budget's 3 sigma, +45 and -45 mV, beside the nominal
  offset, and prints sndr_db as the worst (design review B-3); with ideal blocks the three read 99.99,
  99.79 and 100.16 dB (noiseless, 2^20 samples).

## Comparator offset under mismatch (benches/comp_offset.sp)

- Row comp_offset (project row, design review B-3): each of signoff's 8 fixed-seed samples at tt and at
  ss_cold within the 45 mV that the model assumes. Scratch run of 2026-12-24 on the schematic: |offset| at
  most 8 mV at tt (sigma 5.2 mV over the 8 samples) and 6 mV at ss_cold (sigma 4.1 mV), on the ramp's 2 mV
  grid; hysteresis 0. About 20 s a sample.
- The comparator was simulated from its schematic in pulsdm.toml then; it is extracted there now (section
  "Every drawn leaf extracted in the whole-core benches").

## `make run` on a clean clone

- **What failed.** `make run XDC=0.3`, the README's first command, stopped on a clean clone: it built the
  netlists and the sequencer but not integ1's GDS, which signoff extracts.
- **Fix.** `make run` builds every drawn leaf (layout/pulsdm_*.tcl) first, says what it simulates and about
  how long, and prints mean_y, track_error and idd_ua with its run folder; tests/test_make_run.py runs
  `make -n run` in a copy of the tracked files with no build/ and fails unless every netlist, every GDS
  that pulsdm.toml names and the sequencer are built before signoff is called.

## Review of this change before the stop (2026-12-24)

- Read again against the review checklist. Every configuration runs at reltol 1e-4, and no script writes a
  schematic (integ2's estimates were taken out by a one-off hand edit of the .sch text).
- Planted faults: the bias start-up fault patches the bias schematic and its script alike. The two integ1
  faults are rebased on the redrawn integ1 script. Integrator 2 and the comparator have no planted fault of
  their own: the specification asks for four in all, and all four exist and were caught in the CI run of
  9fe37ee.
- CI within 75 minutes is not met: 113.1 minutes (signoff/pending ci_budget). `.ci/run` was run once on a
  clean clone of 9fe37ee. The commits after it were not run through CI again; they change docs, tables and a
  layout refactor whose GDS was checked to be identical.
- The duplicates left between layout scripts are each block's own floor-plan arithmetic and the scripts'
  opening lines (output folder, load, erase). The shared dummy-MIM and label procedures moved into
  layout/devices.tcl.

## Review of the lean clock generator's change before the stop (2026-12-24)

- Read: the whole change since commit 5f54ae3, the pending list, the review table against the design review's
  findings (DR-1 to DR-9, R2-1, L-1 to L-8, B-1 to B-5, each with a row), the clock generator's schematic (each
  of its 90 devices has a comment with its reason, checked by a script against the .sch), the planted faults
  (the bias and integ1 patches edit schematic and script alike; the integ1 slip is a layout-only slip by
  nature; no fault is planted in integ2 or the comparator, whose own configurations carry none).
- Mended: the inv_1 edge time in pulsdm_top was stated as if measured (now marked as an estimate); the
  README's cycle-cost figure now names its runs; the power-down current's drop is noted above; DR-7 and R2-1
  rows now quote the CI run of 7c1b888.
- Not met, and listed in signoff/pending: CI within 75 minutes (82.9 minutes for 7c1b888 on this session's
  machine), the cycle at half, the drawn leaves extracted in pulsdm.toml, integ1's twins, the clock
  generator's layout and the macro. Commits after 7c1b888 change documentation and one comment line in
  pulsdm_top; CI was not run again on them.

## Every drawn leaf extracted in the whole-core benches (2026-12-24, architecture "Drawn views")

- signoff/pulsdm.toml gives integ2, the bias and the comparator their layout keys (capacitance only), as
  integ1 had: every bench of the whole core simulates the four drawn leaves extracted. The clock generator
  stays a schematic until it is drawn; the wiring between leaves is still pulsdm_top's estimate (CW*).
- **What had to change first.** benches/wakeup.sp read the bias current as the drain current of the bias's
  IB1 device (a device probe, xbias.xmpo1), which an extracted bias renumbers. It now reads the core's
  current as the voltage of VR, the top of RB (the core's current through a resistor; the output devices of
  IB1 and IB2 mirror it 1:1), a net that layout/pulsdm_bias.tcl labels; it also prints ib1_node_error_mv,
  the settling of the IB1 node that sets the output device's drain. The two readings at tt: 0.0011 % (device
  current, schematic bias; CI run of 7c1b888) and 0.0050 % (VR, extracted bias; `signoff sim
  signoff/pulsdm.toml wakeup --corner tt`, 2026-12-24), both against the specification's 2 %; VR 56.24 mV,
  3 uV from its final value; the IB1 node 0.33 mV from its own. The datasheet's wake-up plot shows the core
  current in percent of its final value.
- **Figures at tt, nominal, before the integ1 redraw** (`signoff sim signoff/pulsdm.toml BENCH --corner tt`,
  2026-12-24, six runs side by side; the CI run of 7c1b888 with the three leaves schematic in brackets):
  integ1_psrr 82.79 dB, |X_eq(1 kHz)| 1.45 uV (82.45 dB, 1.51 uV in a scratch run at tt); model sndr 88.30 dB
  (88.34); ipd 0.98 nA (1.15); wake_us 36.65 (36.65); dc_track at xdc 0.3 tracking error 0.0031 (0.0008),
  limit 0.01.
- **Comparator bench split.** comp_check held three comparators in one 24.5 us transient at a 0.2 ns step
  limit: the decision at the modulator's strobe (X1), a fine ramp (X2) and a coarse one (X3). comp.toml's row
  reads only X1's decision time, so X1 is now benches/comp_decision.sp, the fine ramp benches/comp_threshold.sp
  (a design bench), and the coarse ramp is benches/comp_offset.sp's (row comp_offset). `signoff run
  signoff/comp.toml -j 2` (2026-12-24): spec 86 s against 457 s in the CI run of 7c1b888, the same five
  decision times to four digits (3.425, 6.887, 5.847, 2.187, 2.268 ns); comp_threshold at tt: offset 0.04 mV
  (one step of its grid), hysteresis 0.

## Review of this change before the stop (2026-12-24, after the CI run of 6fdba81)

- CI of commit 6fdba81 on a clean clone: exit 0 after 112.9 minutes; pulsdm.toml SIGNOFF OPEN (23 of 24
  rows met, integ1_psrr pending for six refused records, faults 3 of 3 caught), integ1, integ2, bias and comp
  configurations SIGNOFF PASS; pytest 110 passed, 2 xfailed. The commits after it change documentation,
  pending text and the layout scripts' shared procedures only (both twin-drawn cells' .mag files checked
  unchanged but for the timestamp; every fault patch still applies); CI was not run on them.
- Read again: the pending list (integ1_twins and extracted_leaves_in_core gone, integ1_psrr added with its
  figures, ci_budget from this run), the review rows touched (L-7, B-2, B-3, B-5, DR-8), the README and the
  datasheet tables written by docs/tables.py from the run, whose source column now follows pulsdm.toml.
- Second reading as a design reviewer (diff against 6828b50): the two integrators' ring-and-well block moved
  into layout/devices.tcl (twinrings), and integ1's two metal4 riser loops into one procedure of its script
  (riser); both .mag files rebuilt and unchanged but for the timestamp, every fault patch still applies,
  pytest passes. The datasheet's wake-up figures now name the CI run of 6fdba81. No schematic changed, so no
  device size or its reason changed; the layout scripts' sizes are the schematics', checked by lvs. Each
  drawn leaf keeps its own configuration; the bias and integ1 faults patch schematic and script alike
  (integ1's dummy slip is a layout-only slip by nature); integ2 and the comparator carry no planted fault.
  Every whole-core deck runs at reltol 1e-4 (pulsdm.toml [spice]); no script writes a schematic.
- CI within the issue's 75 minutes is not met: 112.9 minutes on a clean clone of 6fdba81 (signoff/pending
  ci_budget). CI was not run on the commits after it.
- Not done: the cause of the refused records (above, "third look"); the integ1 NMOS sinks' common centroid
  (given up for the mirror twins, "Integrator 1's twins"); the CI budget (112.9 against 75 minutes, and within
  about 7 minutes of CI's cut on this machine).

## Review of this change before the stop (2026-12-25, after the CI run of d7716ae)

- CI of commit d7716ae on a clean clone: exit 0 after 90.0 minutes (112.9 for 6fdba81 on the same machine the
  day before); pulsdm.toml SIGNOFF OPEN (23 of 24 rows met, integ1_psrr pending for six refused records,
  faults 3 of 3 caught in 214 s against 478 s), integ1, integ2, bias, comp and clkgen configurations SIGNOFF
  PASS; pytest 117 passed, 2 xfailed. pulsdm.toml's rows took 5,156 s against 6,282 s: dc_track's 15 runs
  13,014 s of run time against 18,201 s and agreement's five commands 4,266 s against about 6,900 s (less
  over-subscription beside them: the agreement commands no longer run the supply deck), integ1_psrr's 40 runs
  19,813 s against 19,574 s. Machines and days differ by more than the 7 % the folded couplings cut side by
  side, so these totals do not measure it; the side-by-side figure stands.
- The first CI run of this change (commit 51d27de) was stopped after 27 minutes, when integ1.toml's planted
  fault failed to build (design notes, "Cost of a clock cycle, fourth look"); it was mended in d7716ae.
- clkgen_check at tt on the schematic after its PWL mend (`signoff sim signoff/pulsdm.toml clkgen_check
  --corner tt`, 2026-12-25): non-overlap 22.48 to 22.63 ns, lag 20.23 ns, skew 2.31 ns, slowest edge 5.02 ns,
  idd 1.01 uA; with CLK now stopped high, PD leaves the phase lines within 3.3e-6 mV of their rails and
  draws 0.262 nA (stopped low: 0.258 nA).
- Read again: the pending list (clkgen_drawn became clkgen_in_core; integ1_psrr, ci_budget and cycle_cost from
  this run), the review rows touched (DR-1, L-2, B-5), the README and datasheet tables written by
  docs/tables.py from this run. The commits after d7716ae change documentation and pending text only.
- Not done: the cause of the solver's flips (fourth look); the clock generator extracted in the whole-core
  benches (clkgen_in_core); the macro (issue 13); CI within 75 minutes.
- Second reading as a design reviewer (diff against 034c825): every figure added to the README and the
  datasheet now names its run and says extracted, schematic or model (the folded couplings' 7 % names its
  side-by-side scratch runs; the clock generator's area and non-overlap the CI run of d7716ae). No schematic
  changed; the clock generator's layout takes its sizes from its schematic, checked by lvs. Its configuration
  carries no planted fault, as integ2's and the comparator's do not; integ1's layout slip is layout-only by
  nature and now builds with `make gds`. benches/clkgen_nonoverlap.sp repeats the 40/50/60 % part of
  benches/clkgen_check.sp line for line (decks hold no include of a .control block); both are kept, the
  design bench whole and the row's bench lean. Both run at reltol 1e-4 (their own .options and clkgen.toml's
  [spice] options); no script writes a schematic (fold_couplings.py writes a netlist under build/). CI within
  the issue's 75 minutes is not met: 90.0 minutes (signoff/pending ci_budget).

## CI's time-out on a slower machine (2026-12-25, CI run of fc96bf2)

- What failed: `.ci/run` on a clean clone of fc96bf2 (documents only; the circuit of d7716ae) exited 2 after
  264 minutes. signoff's time-out (60 minutes at its default patience of 3) stopped the dc_track run at tt
  xdc=0, so the rows idd_active and function_tt had no value and pulsdm.toml ended SIGNOFF FAIL.
- Cause: the machine. Its integ1_psrr runs took 1,328 to 1,798 s each, against 361 to 602 s on the machine
  that ran d7716ae in 90.0 minutes; every other row was met as in that run, integ1_psrr refused the same six
  records, all planted faults were caught and every leaf configuration ended SIGNOFF PASS.
- Fix: none yet. No time-out was raised and no row was moved to the pending list for it; the lever is the
  cost of a whole-core cycle (signoff/pending cycle_cost and ci_budget).
- Review of this change (diff against e82be22): the README and the datasheet gained the power-down sentence
  and the datasheet's corrected limits bullet that the issue asked for, outside the generated tables. Its
  "several times more" rests on a whole-macro run reported with the issue, not on a project bench; that
  measurement waits on the clock generator extracted in the whole-core benches (signoff/pending
  clkgen_in_core). No device, schematic, layout, bench or review row changed.
- The landing of commit 525f97a (the same circuit) did not finish within CI's own 7,200 s; the landing of
  e82be22 (the same circuit) had passed on CI's machine in 4,600 s. This session's machine on 2026-12-26:
  the 24-cycle dc_track deck of "Cost of a clock cycle, fourth look" (tt, xdc 0.3, ncount 24, a copy of the
  run folder of the CI run of fc96bf2, run with signoff's start-up file, /work/exp/cal, not kept) took
  149.7 s of CPU alone, against 87.9 to 89.9 s folded, with two other runs beside it, on the machine of that
  look: about 1.7 times slower, before any load.
- The CI run of commit d96306b (pending text and these notes only; the circuit of d7716ae) on a clean clone
  of this machine, 2026-12-26: exit 2 after 257.6 minutes, the same failure. Its integ1_psrr runs took 1,042
  to 1,613 s each (the machine's figure), pulsdm.toml's rows 14,982 s and its faults 432 s. signoff's 60-minute
  time-out stopped the dc_track runs at tt xdc=0 and xdc=-0.3, both started while the agreement bench's ten
  transients ran (13 to 15 ngspice processes on 8 vCPUs), so idd_active and function_tt gave no value there.
  The rest matched the run of d7716ae: integ1_psrr refused the same six records (ss_cold samples 1 and 3,
  ss_hot samples 2, 3, 6 and 7) and its other 34 read 62.6 to 86.8 dB (integ1, integ2, bias and comparator
  extracted, clock generator schematic); all three planted faults were caught;
  integ1, integ2, bias, comp and clkgen ended SIGNOFF PASS; pytest 117 passed, 2 xfailed. Nothing was
  changed for it: a longer time-out would not bring such a machine under CI's 120 minutes, which the
  integ1_psrr batches alone exceed there.
- Review before the stop (2026-12-26, diff against d96306b, the design review's findings C-1 to C-9 read):
  docs/review.md gained their rows; signoff/pending gained the parts they ask that are not built
  (latch_flip_count: no whole-core deck prints latch_flips or withholds a figure on a flip, and no maximum
  step below 1 us is set; model_slew; leaf_faults: integ2, the comparator and the clock generator have no
  planted fault) and lost its issue numbers. CI within 100 minutes was not reached on this machine.
- The CI run of commit 8eb4a30 (the review rows, pending text and these notes only; the circuit of d7716ae) on
  a clean clone, 2026-12-26: exit 0 after 244.7 minutes, over the 100 that a stop asks. The machine: integ1_psrr
  runs 1,200 to 2,083 s each; pulsdm.toml's rows 14,189 s, its faults 430 s. signoff's 60-minute time-out was
  not reached this time (the dc_track runs at tt xdc=0 and -0.3 took about 43 and 40 minutes). pulsdm.toml
  ended SIGNOFF OPEN on its pending integ1_psrr row alone: the same six records refused, the other 34 at 62.6
  to 86.8 dB as in the run of d7716ae (integ1, integ2, bias and comparator extracted, clock generator
  schematic); 3 of 3 planted faults caught; integ1, integ2, bias, comp and clkgen SIGNOFF PASS; pytest 117
  passed, 2 xfailed. The speed of the machine, not the change, sets the time; the lever stays the cycle.
- The landing of commit 42eb991 (pending text and these notes only; the circuit of d7716ae) was cut at CI's
  7,200 s on CI's own machine. Its CI run on a clean clone of this machine, 2026-12-26: exit 0 after 238.4
  minutes. integ1_psrr runs 1,028 to 1,685 s each (ss_hot sample 2: 1,028 s in its batch of eight);
  pulsdm.toml's rows 13,792 s, its faults 473 s; the dc_track run at tt xdc=0 took 3,409 s, 191 s inside
  signoff's 60-minute time-out. pulsdm.toml ended SIGNOFF OPEN on its pending integ1_psrr row alone: the same
  six records refused, the other 34 at 62.6 to 86.8 dB (integ1, integ2, bias and comparator extracted, clock
  generator schematic); 3 of 3 planted faults caught; integ1, integ2, bias, comp and clkgen SIGNOFF PASS;
  pytest 117 passed, 2 xfailed. Nothing was changed for it; the lever stays the cycle (cycle_cost).
- The CI run of commit 713f051 (the documents of issue 23, the review rows, pending text and these notes; the
  circuit of d7716ae) on a clean clone, 2026-12-26, on a machine about 1.5 times faster than that of the runs
  above: exit 0 after 124.7 minutes (7,483 s), over the 100 that a stop asks. integ1_psrr runs 439 to 1,048 s
  each (ss_hot sample 2: 690 s in its batch of eight); pulsdm.toml's rows 7,184 s, its faults 253 s; the
  dc_track runs 996 to 1,628 s each. pulsdm.toml ended SIGNOFF OPEN on its pending integ1_psrr row alone: the
  same six records refused, the other 34 at 62.6 to 86.8 dB (integ1, integ2, bias and comparator extracted,
  clock generator schematic); 3 of 3 planted faults caught; integ1, integ2, bias, comp and clkgen SIGNOFF
  PASS; pytest 117 passed, 2 xfailed. Nothing was changed for it; the lever stays the cycle (cycle_cost).
