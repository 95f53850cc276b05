# pulsdm datasheet

Second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator, hard macro on SKY130
(sky130A, 1.8 V devices, cap_mim_m3_1 capacitors), for one biopotential (ECG) channel of a wearable patch.

| | |
|---|---|
| Clock | 256 kHz (CLK), 40 % to 60 % duty |
| Oversampling ratio | 256 (signal band 0.5 Hz to 500 Hz) |
| Output | 1-bit stream DOUT, one bit a CLK period; ones density (1 + x)/2 for an input x in full-scale units |
| Full scale | +-1.2 V differential peak, input common mode 0.9 V |
| SNDR target | 78 dB over 0.5 Hz to 500 Hz at a -6 dBFS tone (the specification) |
| Noise transfer | NTF(z) = (1 - z^-1)^2, STF(z) = z^-2 (Boser-Wooley loop, a1 = 0.2, a2 = 0.5, b = 0.4) |
| Supply | 1.62 V to 1.98 V, -10 C to 70 C |
| Wake-up | EN (and RST_N) high to READY in 2 + 8 CLK cycles (39 us at 256 kHz by count); 36.65 us measured at every corner on transistors, integ1, integ2, the bias and the comparator extracted (wakeup, CI run of commit 6fdba81) |

The figures in this datasheet come from simulation only (ngspice 45 with the kit's models; no silicon). Each
figure says where it comes from: the behavioural **model** (parameters from block simulations at the corner),
the **schematic** (xschem leaves, hand-SPICE top with estimated wire loads), or the **extracted layout**
(drawn in Magic, capacitance extracted). All five leaves are drawn; each is judged extracted in its own
configuration (rows ota1_gain, ota2_gain, bias_start, comp_decision and clkgen_nonoverlap below), and the
whole-modulator benches simulate integrators 1 and 2, the bias and the comparator extracted (couplings under
0.1 fF between signal nets folded to VSS) where the results table's run says so (its source column); the
clock generator, made lean for simulation run time (90 transistors), is still its schematic there.

## Block diagram

```
                 VREFP VREFN (1.5 V, 0.3 V)
                      |   |
  INP ---+      +-----v---v-----+        +---------------+        +-------------+
  INN ---+----->| pulsdm_integ1 |--v1--->| pulsdm_integ2 |--v2--->| pulsdm_comp |--Q/QB--+--> DOUT (kit buf)
                | OTA1, Cs1 1 pF|        | OTA2, Cs2 0.5 |        | StrongARM + |        |
                | Ci1 5 pF, DAC |        | Ci2 1, Cd2 0.2|        | NAND SR     |        |
                +---^-------^---+        +---^-------^---+        +------^------+        |
                    |       |  phases, DAC   |       |                   | CLKC          |
                    |       +----------------+-------+---------+---------+               |
                    |  IB1, VOCM, VCMI       | IB2             |                         |
                +---+------------------------+--+      +-------+--------+                |
                |  pulsdm_bias (constant-gm,    |      | pulsdm_clkgen  |<---- Q/QB -----+
                |  start-up, power-down)        |      | CLK gate, non- |
                +---------------^---------------+      | overlap phases |<---- CLK
                                | PD                   +-------^--------+
                +---------------+---------------------------+  | CLK_EN, PD
  RST_N, EN --->| pulsdm_seq (SystemVerilog): async power-down,|--+
  CLK --------->| 2-flop release, N = 8 reset cycles, READY    |---> READY
                +-----------------------------------------------+
```

In phase 1 (CLK high) integrator 1 samples the input on Cs1 and integrator 2 samples v1; the comparator
decides on v2 at the start of phase 1 and its SR latch holds the decision to the next strobe. In phase 2 both
integrators integrate and the 1-bit DAC puts +-Vref on the sampling capacitors by the decision. Sampling is
bottom-plate (delayed left-plate phases).

![Integrator 1 as drawn (docs/integ1_layout.png, `make layout-png`)](integ1_layout.png)

Drawn leaves (each by its own Magic Tcl script; areas from signoff's lvs of each configuration in the CI run of
commit d7716ae): integrator 1
46,664 um2 (its halves mirror twins), integrator 2 16,022 um2, bias 17,902 um2, comparator 1,059 um2, clock
generator 3,742 um2 (non-overlap at least 12.98 ns, ff_cold, and at most 39.49 ns, ss_cold, on the extracted
clock generator in signoff/clkgen.toml, CI run of commit d7716ae).

![Integrator 2 as drawn (docs/integ2_layout.png)](integ2_layout.png)
![Bias as drawn (docs/bias_layout.png)](bias_layout.png)
![Comparator as drawn (docs/comp_layout.png)](comp_layout.png)
![Clock generator as drawn (docs/clkgen_layout.png)](clkgen_layout.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | analog and digital supply of the macro |
| VSS | supply | 0 V | ground, substrate |
| INP, INN | analog input | 0.9 V common mode, +-1.2 V differential peak full scale | differential input; x = (INP - INN) / 1.2 V. Driven through up to 1 kohm a side (the benches' source) |
| VREFP, VREFN | analog input | 1.5 V, 0.3 V | DAC references (Vref = 1.2 V differential); each driven through up to 200 ohm, no off-chip capacitor needed; at most 2 pC drawn a cycle a pin (budget) |
| CLK | digital input | VDD levels | 256 kHz clock, 40 % to 60 % duty; phase 1 while high |
| RST_N | digital input, asynchronous | VDD levels | low: power-down at once; its rise is synchronised |
| EN | digital input, asynchronous | VDD levels | low: power-down at once; its rise is synchronised |
| DOUT | digital output | VDD levels | bitstream: high for y = +1. Valid from 150 ns after CLK rises to the next rise; sample it on CLK falling. Drives 20 fF and a kit inverter (benches' load) |
| READY | digital output | VDD levels | high once the counted reset is done: DOUT is valid |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -10 | 27 | 70 | C |
| CLK frequency | | 256 | | kHz |
| CLK duty | 40 | 50 | 60 | % |
| CLK edges (benches) | | 5 | | ns |
| input common mode | | 0.9 | | V |
| input, differential | -1.2 | | +1.2 | V |
| input source impedance (benches) | | 1 | | kohm a side |
| VREFP, VREFN | | 1.5, 0.3 | | V |
| reference source impedance (benches) | | 200 | | ohm |
| process corners signed off | ss, tt, ff (sky130A) with the supply and temperature of the corner table below | | | |

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high), ss_hot (1.62 V, 70 C, high),
ff_cold (1.98 V, -10 C, low), ff_hot (1.98 V, 70 C, low); mismatch by fixed-seed samples where the
specification asks for it.

## Normal operation

With RST_N and EN high and READY high, the macro converts continuously: one bit a CLK period on DOUT. The
ones density over a record is (1 + x)/2 for a DC input x in full-scale units (x = (INP - INN)/1.2 V); a
decimation filter (not part of this macro; a sinc-cubed decimator is planned) recovers the signal over
0.5 Hz to 500 Hz. The input is sampled on phase 1 (CLK high). Keep |x| at or below 0.6 for the tracking
figures of the table; near full scale integrator 2 clips first and the loop recovers within 256 cycles after
1.5 FS (plan's analysis).

Active supply current and the figures of every row are in the results table below.

## Special cases

**Power-down.** RST_N low or EN low puts the macro into power-down at once, with or without a running clock:
the bias is off and its start-up disarmed, the clock is gated at the CLK input gate, the phases are held, the
integrators are held in reset, and READY falls. Every gate input then sits at a rail. The ipd figures
simulate the clock generator's schematic. With CLK running, the drawn clock generator draws several times more
in power-down, because its CLK input stage still switches at every CLK edge.

**Wake-up.** When both RST_N and EN are high, their release passes a two-flop synchroniser on CLK; the bias and
the clock gate are enabled, and the integrators are held in reset for N = 8 counted CLK cycles (the summing
nodes tied to VCMI, the outputs shorted), then READY rises and DOUT is valid. Any fall of RST_N or EN during
the count restarts it from power-down; no release shortens it. The wake-up time is 2 + 8 cycles of CLK after
the release (39 us at 256 kHz by count, plus up to one cycle for the first edge; the wakeup bench measures 36.65 us from EN to READY at every corner, transistors with integ1, integ2, the bias and the comparator extracted, CI run of commit 6fdba81).

## Results

The table below lists every row of the specification and of the project's own budget with its figure at each
corner. Model rows come from the behavioural model with parameters from block simulations at that corner;
transistor rows from the whole macro or the block in place. Pending rows and their reasons are in
signoff/pending.

<!-- results:begin -->
Figures of the CI run of commit d7716ae on a clean clone (2026-12-25, 90.0 minutes): signoff/pulsdm.toml ended SIGNOFF OPEN; signoff/integ1.toml SIGNOFF PASS, signoff/integ2.toml SIGNOFF PASS, signoff/bias.toml SIGNOFF PASS, signoff/comp.toml SIGNOFF PASS, signoff/clkgen.toml SIGNOFF PASS. Written by docs/tables.py from those runs' spec/values.csv and report.json.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from | state |
|---|---|---|---|---|---|---|---|---|
| sndr: SNDR, 0.5 Hz to 500 Hz, -6 dBFS tone, OSR 256, model with parameters from the extracted blocks | >= 78 dB | 88.3 | 88.67 | 88.17 | 88.56 | 87.84 | model; parameters from block simulations at the corner (integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top)) | met |
| ota1_gain: First OTA DC gain with its integrator load, extracted | >= 60 dB | 76.47 | 75.38 | 76.08 | 76.82 | 77.27 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| integ1_psrr: First integrator supply rejection, input-referred, 20 mV 1 kHz VDD ripple over 256 cycles, extracted, with mismatch | >= 55 dB |  |  |  |  |  | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | error (pending: see signoff/pending) |
| idd_active: Active supply current from VDD, 1.8 V, 256 kHz, typical, transistors | <= 80 uA | 25.56 |  |  |  |  | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ipd: Power-down current from VDD at 70 C, analog blocks, transistors, entered by EN, clock running or stopped | <= 200 nA | 0.9851 | 0.8815 | 0.8815 | 1.675 | 1.675 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| wakeup: Wake-up from enable to ready, counted reset included, transistors with the sequencer | <= 60 us | 36.65 | 36.65 | 36.65 | 36.65 | 36.65 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| wakeup_bias: Bias current at ready against its final value, transistors | <= 2 % | 0.004712 | 0.006887 | 0.00526 | 0.004606 | 0.003419 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| agreement: Ones density over 256 cycles from reset, DC inputs of +-0.25 full scale: model against transistors | <= 0.02 | 0 | 0 | 0.007812 | 0 | 0 | model against transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| function_tt: Bitstream mean against DC input from reset, whole modulator on transistors, in full-scale units | <= 0.01 | 0.002344 (xdc=-0.6), 0.0007813 (xdc=-0.3), 0 (xdc=0), 0.0007813 (xdc=0.3), 0.002344 (xdc=0.6) |  |  |  |  | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| function: Bitstream mean against DC input from reset, whole modulator on transistors, every corner, in full-scale units | <= 0.02 | 0.003906 (xdc=-0.5), 0 (xdc=0.5) | 0.003906 (xdc=-0.5), 0 (xdc=0.5) | 0.003906 (xdc=-0.5), 0.003906 (xdc=0.5) | 0 (xdc=-0.5), 0.003906 (xdc=0.5) | 0.003906 (xdc=-0.5), 0.003906 (xdc=0.5) | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ota1_pm: First OTA differential loop phase margin, worse of its sampling and integrating configurations | >= 60 deg | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ota1_cm_pm: First OTA common-mode feedback loop phase margin, worst of its sampling, integrating and reset configurations | >= 45 deg | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ota2_pm: Second OTA differential loop phase margin, worse of its sampling and integrating configurations | >= 60 deg | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ota2_cm_pm: Second OTA common-mode feedback loop phase margin, worst of its sampling, integrating and reset configurations | >= 45 deg | 68.05 | 69.44 | 69.17 | 69.13 | 68.81 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| bias_start: Bias start-up from a VDD ramp: time to within 2% of final current | <= 50 us | 8.009 | 9.541 | 8.462 | 8.555 | 8.276 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| logic_bench: Self-checking bench of the wake-up sequencer against its reference model: failures | <= 0 | 0 |  |  |  |  | RTL, Icarus | met |
| logic_reset: Reset test in Icarus: outputs unknown after reset | <= 0 | 0 |  |  |  |  | RTL, Icarus | met |
| flow_setup: Sequencer after the stock OpenROAD flow: worst setup slack over slow and fast corners, 5% derate | >= 0 ns | 19.49 |  |  |  |  | routed layout of the sequencer (ORFS, sky130hd), OpenSTA | met |
| flow_hold: Sequencer after the stock OpenROAD flow: worst hold slack over slow and fast corners, 5% derate | >= 0 ns | 0.1507 |  |  |  |  | routed layout of the sequencer (ORFS, sky130hd), OpenSTA | met |
| flow_violations: Sequencer after the stock OpenROAD flow: routing violations | <= 0 | 0 |  |  |  |  | routed layout of the sequencer (ORFS, sky130hd), OpenSTA | met |
| sndr_stretch: Stretch: SNDR at -6 dBFS, model with extracted parameters | >= 84 dB (stretch) | 88.3 | 88.67 | 88.17 | 88.56 | 87.84 | model; parameters from block simulations at the corner (integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top)) | not run |
| ipd_stretch: Stretch: power-down current from VDD at 70 C | <= 50 nA (stretch) | 0.9851 | 0.8815 | 0.8815 | 1.675 | 1.675 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | not run |
| switch_ron: Project budget (design review DR-5): input and DAC transmission-gate on-resistance over 0.3 to 1.5 V, every corner | <= 20 kohm | 4.33 | 12.22 | 8.223 | 2.598 | 2.792 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| ota1_gain_swing: Project budget (design review DR-9): lowest incremental OTA1 gain over +-0.40 V single-ended around its actual output CM | >= 60 dB | 74.22 | 72.07 | 65.76 | 75.85 | 75.44 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| pd_clk_stopped_high: Project row (second review, case 1): power-down current when CLK stops high before EN falls | <= 200 nA | 0.5172 | 0.4012 | 0.4012 | 1.013 | 1.013 | transistors: integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top) | met |
| comp_offset: Project row (design review B-3): comparator offset magnitude of each mismatch sample, within the 3 sigma budget the model assumes (sigma <= 15 mV) | <= 45 mV | 0 to 4 (8 samples) | 0 to 6 (8 samples) |  |  |  | transistors: the comparator's schematic alone, signoff's mismatch samples | met |
| ota1_gain (signoff/integ1.toml): project's own row: OTA1 DC gain on the extracted integ1, loaded as in the modulator | >= 60 dB | 76.47 | 75.38 | 76.08 | 76.82 | 77.27 | integ1, integ2 and the bias extracted (C) in its bench | met |
| ota2_gain (signoff/integ2.toml): project's own row: OTA2 DC gain on the extracted integ2 in place, loaded by the drawn comparator (limit 60 dB as OTA1's) | >= 60 dB | 70.29 | 69.44 | 70.36 | 69.59 | 70.72 | integ2, the comparator and the bias extracted (C) in its bench | met |
| bias_start (signoff/bias.toml): project's own row on the drawn bias: bias start-up from a VDD ramp, time to within 2% of final IB1 (the specification's bias_start limit), extracted bias | <= 50 us | 7.997 | 9.542 | 8.462 | 8.561 | 8.277 | the bias extracted (C) | met |
| comp_decision (signoff/comp.toml): project's own row: decision time through the SR latch at 1 mV differential, worse of +1 and -1 mV, extracted comparator | <= 50 ns | 3.425 | 6.887 | 5.847 | 2.187 | 2.268 | the comparator extracted (C) | met |
| clkgen_nonoverlap (signoff/clkgen.toml): project's own row: non-overlap of P1/P1B and P2/P2B, switch-aware, least over CLK duty 40, 50 and 60 %, extracted clock generator driving a drawn comparator (architecture, Drawn views; budget 10 to 60 ns) | >= 10 ns | 20.81 | 35.57 | 34.5 | 12.98 | 14.7 | the clock generator and the comparator extracted (C) in its bench | met |
<!-- results:end -->

The ipd figures simulate the clock generator's schematic. With CLK running, the drawn clock generator draws
several times more in power-down, because its CLK input stage still switches at every CLK edge.

### Model parameters

The behavioural model (model/pulsdm_model.py) takes these from block simulations at each corner
(benches/model_bench.py); OTA noise and kT/C are estimates (ngspice has no periodic noise analysis).

<!-- model:begin -->
Parameters printed by the model bench in the CI run of commit d7716ae on a clean clone (2026-12-25, 90.0 minutes) (block simulations at each corner; integ1, integ2, bias, comp extracted (C; couplings under 0.1 fF folded to VSS), clkgen schematic; wiring between leaves estimated (pulsdm_top)). Written by docs/tables.py from the bench's logs.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA1 DC gain in its integrator (dB) | 76.47 | 75.39 | 76.08 | 76.82 | 77.27 |
| OTA2 DC gain in its integrator (dB) | 70.14 | 69.33 | 70.16 | 69.58 | 70.6 |
| integrator 1 swing, differential (V) | 0.9647 | 0.8953 | 0.7254 | 1.195 | 1.017 |
| integrator 2 swing, differential (V) | 0.9189 | 0.8406 | 0.6503 | 1.156 | 0.9674 |
| comparator offset, nominal devices (mV; 0 is below the fine ramp's 0.08 mV step) | 0.24 | 0.16 | 0.16 | 0.24 | 0.24 |
| comparator hysteresis (mV; as offset) | 0 | 0 | 0 | 0 | 0 |
| kT/C of Cs1, in band, input-referred (uV, estimate) | 8.047 | 7.105 | 8.113 | 8.02 | 9.159 |
| OTA1 thermal noise in band (uV, estimate from .noise) | 7.724 | 6.857 | 7.9 | 7.468 | 8.651 |
| OTA1 flicker noise in band (uV, estimate from .noise) | 11 | 11.23 | 11.24 | 10.45 | 10.74 |
| supply coupling into integrator 1's input (V per V of ripple) | -3.123e-05 | 2.192e-05 | -7.074e-05 | -3.1e-06 | -7.719e-06 |
| its standard error in the fit (V per V) | 1.906e-05 | 3.472e-05 | 2.128e-05 | 2.256e-05 | 2.14e-05 |
| supply coupling into v1 (V per V of ripple) | 7.993e-06 | -4.424e-05 | 3.747e-05 | 4.288e-05 | 1.82e-05 |
| its standard error in the fit (V per V) | 3.566e-05 | 6.498e-05 | 3.982e-05 | 4.223e-05 | 4.006e-05 |
| x_eq's term in y: half the difference of the +Vref and -Vref cycles (mV) | 1.245 | 1.138 | 1.122 | 1.399 | 1.391 |
| largest switch on-resistance, 0.3 to 1.5 V (kohm) | 4.33 | 12.22 | 8.223 | 2.598 | 2.792 |
| largest switch settling error in a phase | 0 | 0 | 0 | 0 | 0 |
| model SNDR at -6 dBFS with its noise sources off (dB) | 99.88 | 99.72 | 99.98 | 100.1 | 99.57 |
| model SNDR at -6 dBFS (dB; row sndr) | 88.3 | 88.67 | 88.17 | 88.56 | 87.84 |
<!-- model:end -->

## Curves

The plots are drawn by docs/plots.py from the runs of `make plots` (a recorded make target; run on
2026-12-24 on commit 97db9ca: integrators 1 (mirror twins) and 2, the bias and the
comparator extracted, the clock generator schematic), which simulates the model bench at ff_hot, the corner
of the lowest sndr in the CI run of 7c1b888 (87.88 dB), and the wake-up bench at tt, both through signoff. At
ff_hot the model's SNDR against amplitude reads 54.0 dB at -40 dBFS, 74.0 at -20, 82.0 at -12, 87.9 at -6
and peaks at 91.4 dB at -2 dBFS (2^20 points, make plots' log). The wake-up plot's middle panel is the bias
core's current (RB's, read as V(VR)) in percent of its final value.

![Model output spectrum at -6 dBFS (docs/spectrum.png)](spectrum.png)

![SNDR against input amplitude, model (docs/sndr_vs_amplitude.png)](sndr_vs_amplitude.png)

![Wake-up on transistors (docs/wakeup.png)](wakeup.png)

## Limits of this datasheet

- Noise of the clocked circuit is an estimate: ngspice has no periodic noise analysis, and its devices are
  silent in a transient. The model takes each OTA's noise from .noise in its integrator's configuration and
  the sampling capacitors' kT/C, and says so.
- Integrators 1 and 2, the bias and the comparator are extracted in every whole-modulator bench. The clock
  generator is drawn and judged extracted in its own configuration, but the whole-modulator benches simulate
  its schematic. The macro is not drawn, and the wiring between blocks is an estimate.
- Open items are listed in signoff/pending.
