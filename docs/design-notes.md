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
  no physical path does it. Fix: reltol 1e-4 in that deck. The whole-modulator decks run at the default
  reltol; their figures (tracking, currents) showed no such event, but the risk is recorded here.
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
- **integ1_psrr reads 36.9 dB at tt (the specification asks 55 dB), and function_tt misses at two of its
  five inputs at tt (0.0148 at xdc = 0.3 and 0.0102 at -0.6, against 0.01).** What was seen (scratch runs of
  the same decks, build/work_top/psrr_dbg): integrator 1's equivalent input x_eq is not the smooth ripple
  the DR-1 method expects but steps of about +-9 mV, with VDD held constant too; v1 holds through phase 2
  but in some cycles loses a fixed 1.8 mV (9 fC on Ci1) in phase 1, always where integrator 2's sampling
  pulls OTA1's outputs together by up to 0.3 V and OTA1's folding node swings next to its tail.
  Cause, for the phase-1 loss: the simulator, not the circuit. The summing nodes float in phase 1, and at ngspice's default
  reltol of 1e-3 each Newton solution of a large, fast excursion may be off by about 0.5 mV on them, which
  a floating node keeps as lost charge. The same 100 us run at reltol = 1e-4 shows no phase-1 change of v1
  in any cycle (0.00 mV in all ten, against -13.3, +1.9, -3.0 and -1.8 mV at 1e-3).
  Fix, not yet made: reltol = 1e-4 in the whole-core benches. It doubles their cost (a 512-cycle run
  from about 10 to about 20 minutes), and with 40 integ1_psrr runs and 16 dc_track runs that would take CI
  past its two hours, so it comes with a cheaper core simulation (fewer clock-generator devices, a smaller
  phase-1 kick on OTA1) in the next issue. That the tracking misses (function_tt at tt, function at
  ss_cold: 0.0352 at xdc = 0.5) come from the same loss is likely but not shown: a dc_track run at
  reltol 1e-4 was started and stopped unfinished to leave the cores to CI. The rows stay pending with
  these figures; this is the first recorded attempt.
