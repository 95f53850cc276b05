# pulsdm

pulsdm is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator hard macro on
SKY130 (sky130A, 1.8 V devices, cap_mim_m3_1 capacitors) for one biopotential channel of a wearable ECG
patch: 256 kHz clock, OSR 256, a 0.5 Hz to 500 Hz band, 78 dB SNDR as its target. Its noise shaping is
NTF(z) = (1 - z^-1)^2, built from two cascaded delaying integrators (Boser-Wooley form, a1 = 0.2,
a2 = 0.5, b = 0.4) and a 1-bit quantiser. The whole analog core is built at transistor level and runs in
ngspice with its wake-up sequencer (SystemVerilog) co-simulated through d_cosim.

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

Leaves (xschem, one block a file, under xschem/, each drawn by hand): pulsdm_bias, pulsdm_integ1,
pulsdm_integ2, pulsdm_comp, pulsdm_clkgen. All five are also drawn as layout, each by one Magic Tcl script
(layout/pulsdm_<cell>.tcl, with the kit-device procedures of layout/devices.tcl; `make layout`; pictures
docs/<block>_layout.png by `make layout-png`): integrator 1 (common-centroid Cs1/Ci1 array in a ring of
dummies, interdigitated input pair, the halves mirror twins about one axis, guard rings), integrator 2 (Cs2, Ci2 and Cd2 of each side
from one unit, the sides interleaved by column, halves mirror twins), the bias (constant-gm core MN2 MN2 MN1
MN2 MN2, res_high_po bars with dummy ends, decoupling MIMs with nothing over them) and the comparator (input
pair A B | B A, the cell mirror-symmetric) and the clock generator (one NMOS and one PMOS row in compact
groups, nets that switch against each other kept off neighbouring tracks). Each drawn leaf is signed off in its own configuration
(signoff/integ1.toml, integ2.toml, bias.toml, comp.toml, clkgen.toml: drc, lvs, extraction, one row of its own). Every
bench of signoff/pulsdm.toml simulates the four drawn leaves extracted (capacitance only; the couplings under
0.1 fF between two signal nets folded into each net's capacitance to VSS by layout/fold_couplings.py, which
`make layout` runs on signoff's extraction: 7 % off a whole-core cycle in a 24-cycle dc_track at tt, two
full and two folded side by side, 2026-12-25; within L-1's bounds of a reltol 1e-5 run at tt nominal; 5 of 40
psrr records refused in scratch runs with it, 6 in the CI runs of 6fdba81 (full) and d7716ae (folded); design
notes, "Cost of a clock cycle, fourth look"); the clock
generator is still its schematic there (signoff/pending, clkgen_in_core: CI's time). Integrator 1's halves are drawn as mirror twins: each net and its
twin match within 1 % or 0.5 fF on the extracted block (layout/integ1_twins.py, tests/test_integ1_twins.py),
where 81 pairs did not before; integ1_psrr at tt on nominal devices went from 82.79 dB to 91.63 dB
(|X_eq(1 kHz)| 1.45 to 0.52 uV; `signoff sim signoff/pulsdm.toml integ1_psrr --corner tt --samples 0`, the
old and new layouts side by side, 2026-12-24, extracted leaves). Over the mismatch samples it read 71.2 to
96.8 dB in the CI run of commit 7c1b888 (integ2, the bias and the comparator then schematic, all 40 records
accepted), 61.3 to 95.8 dB over the 34 records accepted in the CI run of commit 6fdba81 and 62.6 to 86.8 dB
over the 34 accepted in that of d7716ae (folded couplings); each run refused six records for the solver's
latch flips (all at ss_cold and ss_hot), so the row is listed in signoff/pending (design
notes, "Latch flips in the solver", third and fourth looks: each refused record holds a change of the
comparator's latch and the DAC selects in phase 2, in one short step after a refused long one, reproduced
bit for bit outside signoff with its start-up file; no setting within CI's time removes it yet). The clock generator was made lean for run time (90 transistors, one
slow stage a delay chain; design notes, "Cost of a clock cycle, third look"): a whole-core cycle costs about
0.77 of what it cost before in CPU time with integ1 alone extracted, and about 0.85 with the four leaves
extracted (scratch 24-cycle dc_track runs at tt, eight side by side, 2026-12-24). The analog core above the leaves is hand SPICE (spice/pulsdm_top.spice), with estimated
wire loads between blocks; the sequencer is rtl/pulsdm_seq.sv. Benches are plain ngspice decks under
benches/. The behavioural model (model/pulsdm_model.py: finite gain and clipping of both integrators,
comparator offset and hysteresis, kT/C, OTA thermal and flicker noise from .noise, supply coupling, switch
settling) takes its parameters from block simulations at each corner (benches/model_bench.py running the plain decks
of benches/model/) and is compared
with the whole macro on transistors (benches/agreement.py); model/sndr.py is the SNDR code. The sequencer has
a self-checking bench and a reset test (rtl/tb/, Icarus) and goes through the kit's stock OpenROAD flow
(flow/). The datasheet is docs/datasheet.md. The plan, ports and budgets are in the project's architecture document; the specification is the
product's specification. docs/design-notes.md keeps each design failure and its fix, docs/review.md the
answer to each review finding, docs/corners.md the crossing corners.

## Results

Every figure of the table comes from CI's whole sign-off on a clean clone (`bash .ci/run`); the table is
written by docs/tables.py from that run's spec/values.csv and report.json, and the datasheet
(docs/datasheet.md) carries the same table; each row's source column says what it simulated. Where the
table's run says so, integrators 1 and 2, the bias and the comparator are the **extracted layout**
(capacitance only, couplings under 0.1 fF between signal nets folded to VSS) in every transistor bench of
signoff/pulsdm.toml; the clock generator and the top are the
**schematic** there (xschem leaf, hand-SPICE top with estimated wire loads), kit models, ngspice 45, reltol 1e-4 for every deck. The model rows (sndr,
sndr_stretch, agreement) come from the **behavioural model** (model/pulsdm_model.py) with parameters from
block simulations at the corner (benches/model_bench.py). The rows of the leaf configurations (last rows of
the table) simulate the drawn leaves extracted, as each row's source says. Signoff itself writes "met on the schematic" for
every row of signoff/pulsdm.toml, because not every leaf is drawn. Rows pending and why are in
signoff/pending, which CI prints.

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

The phase-margin figures are estimates taken from the ports (design review DR-2); the method cannot resolve a
margin above about 76 deg, so 76.35 is its floor, not a measurement. OTA noise in the model is an estimate
from .noise (ngspice has no periodic noise analysis). The convergence of the decks at reltol 1e-4 against
1e-5, and the cost of a clock cycle, are in the design notes ("Converged tolerance", "Cost of a clock
cycle", "Device bypass").

CI's run time: that run took 90.0 minutes on a clean clone (this session's machine, 2026-12-25; its integ1_psrr
runs took 361 to 602 s each; pulsdm.toml's rows 5,156 s and its faults 214 s), against 112.9 minutes for commit
6fdba81 on the same machine the day before (integ1_psrr runs 443 to 554 s, rows 6,282 s, faults 478 s): the
drawn leaves' couplings under 0.1 fF folded to VSS, the model bench's supply deck at chgtol 1e-13 and out of
the agreement bench. Commit 034c825, before those changes, took 117.3 minutes on CI's own machine. It is still over the 75 minutes that the architecture budgets (signoff/pending cycle_cost and
ci_budget). pulsdm.toml ended SIGNOFF OPEN: 23 of 24 rows met; the row integ1_psrr is listed in
signoff/pending, six of its 40 records having been refused for solver latch flips (the other 34 read 62.6 to
86.8 dB against 55 dB). Only SIGNOFF PASS is signed off.
Planted faults in that run: all caught (bias start-up gate by bias_start, OTA1 minimum input pair by sndr at
73.8 to 74.4 dB, early count by logic_bench in pulsdm.toml; integ1's layout slip by lvs in integ1.toml; the
bias start-up gate on the drawn bias in bias.toml). pytest: 117 passed, 2 xfailed.

Outside the table: the SNDR code's estimate test (tests/test_sndr.py) is a listed miss, printed by pytest on
every run: the ideal loop at -10 dBFS gives 97.92 dB (OSR 256) and 83.13 dB (OSR 128) against the
specification's estimate as written, 105.28 and 90.23 dB (design review DR-6; signoff/pending).

## Set up and run

On a machine of this project's kind (ngspice 45, xschem, Icarus Verilog, the sky130A kit under
$PDK_ROOT, and the `signoff` command installed):

    make run XDC=0.3      # the whole modulator at tt on a DC input of 0.3 full scale (builds what it needs first;
                          # 10 to 35 minutes on one core); prints the bitstream's mean, tracking error, current and run folder
    make test             # builds everything from source, runs pytest, then `signoff run` on every configuration in signoff/
    make plots            # the datasheet's curves (model at the worst SNDR corner, wake-up on transistors)
    make logic; make flow # the sequencer's bench and reset test; its stock OpenROAD flow

`bash .ci/run` installs what the tests use (pytest, numpy, scipy and matplotlib from PyPI; make and
patch from Debian), checks that the machine's EDA tools are there (ngspice, xschem, Icarus, Magic, netgen,
KLayout, OpenROAD, Yosys, ORFS at $FLOW_HOME, signoff), and calls `make test`. `make crossings` runs the crossing corners (not in CI).

## Sign-off

The project needs the `signoff` command (installed on this kind of machine; `signoff help`). It is the
project's sign-off: it runs every bench of signoff/pulsdm.toml at the corners and mismatch samples of the
locked limits, and judges each figure against the specification; signoff/integ1.toml, integ2.toml,
bias.toml and comp.toml each judge one drawn leaf (DRC in KLayout and Magic, LVS with netgen, extraction,
and one row of the project's own on that block: OTA1's gain in place, OTA2's gain in place, the bias's
start-up, the comparator's decision time at 1 mV). Planted faults, each a patch applied to a copy: a bias
start-up gate on the wrong net, in the bias's schematic and layout script alike (caught by bias_start, in
pulsdm.toml and in bias.toml), a layout slip in integ1 (lvs), OTA1's input pair at the kit's
minimum size in schematic and layout alike (sndr, through the model), and a sequencer count that ends a
cycle early (logic_bench). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints; a row once met that is missed later fails CI.
