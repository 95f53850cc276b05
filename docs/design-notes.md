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

## Sequencer and benches

- **The d_cosim sequencer counted one CLK edge too many and released a cycle early.** Cause: an
  adc_bridge with in_low = 0.6 V and in_high = 1.2 V passes an unknown state between them, so every CLK
  rise reached Icarus as 0 -> x -> 1, two rising edges. Fix: one threshold (in_low = in_high = 0.8 V) in
  the bench harness; the synchroniser then takes two edges and READY rises 2 + N edges after EN (Icarus
  VCD of the cosimulation, build/work_top).
- **d_cosim vectors came out reversed.** Cause: d_cosim maps the first node of a list to the most
  significant bit of the Verilog vector. Fix: the co-simulation wrapper orders its vectors MSB first, and
  says so.
