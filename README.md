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
pulsdm_integ2, pulsdm_comp, pulsdm_clkgen. Integrator 1 is also drawn as layout by one Magic Tcl script
(layout/pulsdm_integ1.tcl, `make layout`; picture in docs/integ1_layout.png): common-centroid Cs1/Ci1 array
in a ring of dummies, interdigitated input pair and mirrors, guard rings; every bench simulates it extracted
(capacitance only). The analog core above the leaves is hand SPICE (spice/pulsdm_top.spice), with estimated
wire loads between blocks; the sequencer is rtl/pulsdm_seq.sv. Benches are plain ngspice decks under
benches/. The plan, ports and budgets are in the project's architecture document; the specification is the
product's specification. docs/design-notes.md keeps each design failure and its fix, docs/review.md the
answer to each review finding, docs/corners.md the crossing corners.

## Results

Every figure below comes from CI's whole sign-off on a clean clone (`bash .ci/run`), run of commit 4d682e9
on 2026-12-23 (82.5 minutes, both configurations SIGNOFF OPEN, exit 0). Integrator 1 is the **extracted
layout** (capacitance only) in every bench; the other leaves and the top are the **schematic** (xschem
leaves, hand-SPICE top with estimated wire loads), kit models, ngspice 45, reltol 1e-4 for every deck. The
whole-core benches run at the corner's own supply and temperature, `ipd` at 70 C as its row asks. "met"
is against the specification's limit (or the project's own budget where the row says so); "pending" rows
are listed, with their reasons, in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state | run |
|---|---|---|---|---|---|---|---|---|
| function_tt: track_error at xdc -0.6, -0.3, 0, 0.3, 0.6 | <= 0.01 | 0.0023, 0.0031, 0, 0.0008, 0.0023 | | | | | met | dc_track |
| function: track_error at xdc -0.5, 0.5 | <= 0.02 | 0.0078, 0 | 0.0039, 0 | 0.0039, 0.0039 | 0, 0.0039 | 0, 0.0039 | met | dc_track |
| idd_active (uA, xdc = 0) | <= 80 | 25.45 | | | | | met | dc_track |
| ipd (nA, 70 C; worst of CLK running, stopped high, stopped low) | <= 200 | 5.51 | 4.80 | 4.80 | 6.67 | 6.67 | met | powerdown |
| ipd_stretch (nA, 70 C) | <= 50 (stretch) | 5.51 | 4.80 | 4.80 | 6.67 | 6.67 | met | powerdown |
| pd_clk_stopped_high (nA, 70 C; project row, second review case 1) | <= 200 | 0.55 | 0.43 | 0.43 | 1.18 | 1.18 | met | powerdown |
| wakeup (us) | <= 60 | 36.65 | 36.65 | 36.65 | 36.65 | 36.65 | met | wakeup |
| wakeup_bias (%) | <= 2 | 0.0012 | 0.0012 | 0.0009 | 0.0015 | 0.0014 | met | wakeup |
| wakeup cm_error_mv (DR-8 budget) | <= 20 | 7.6 | 7.8 | 6.6 | 9.5 | 7.9 | met | wakeup |
| wakeup sum_cm_error_mv (DR-4: summing-node CM against VCMI after the first phase 1) | | 0.78 | 1.56 | 0.55 | 0.47 | 0.74 | printed | wakeup |
| bias_start (us) | <= 50 | 8.70 | 9.12 | 8.66 | 8.99 | 8.75 | met | bias_start |
| ota1_gain (dB, extracted integ1) | >= 60 | 76.5 | 75.4 | 76.1 | 76.8 | 77.3 | met in pulsdm.toml; in integ1.toml signoff holds it open until integ2 and the bias, which the bench loads, are drawn (pending) | ota1_gain |
| ota1_gain_swing (dB, project row, DR-9) | >= 60 | 73.9 | 71.7 | 64.2 | 75.7 | 75.2 | met | ota1_gain |
| ota1_pm (deg, estimate from port steps) | >= 60 | >= 76.3 | >= 76.3 | >= 76.3 | >= 76.3 | >= 76.3 | met | ota1_loop |
| ota1_cm_pm (deg, estimate) | >= 45 | 72.6 | 71.0 | 71.4 | 72.8 | >= 76.3 | met | ota1_loop |
| ota2_pm (deg, estimate) | >= 60 | >= 76.3 | >= 76.3 | >= 76.3 | >= 76.3 | >= 76.3 | met | ota2_loop |
| ota2_cm_pm (deg, estimate) | >= 45 | 73.4 | 72.1 | >= 76.3 | 71.3 | 71.7 | met | ota2_loop |
| switch_ron (kohm, project row, DR-5) | <= 20 | 4.5 | 12.4 | 8.4 | 2.8 | 3.0 | met | switch_ron |
| integ1_psrr (dB, 8 mismatch samples a corner, extracted integ1: lowest to highest) | >= 55 | 70.1 to 73.4 | 70.8 to 75.6 | 70.6 to 73.9 | 69.8 to 74.5 | 66.9 to 71.7 | met at all 40 samples | integ1_psrr |
| integ1 drawn: drc, lvs, pex, layout fault (signoff/integ1.toml) | zero errors, match | | | | | | passed; area 45,413 um2 | integ1.toml |
| sndr, sndr_stretch | >= 78, >= 84 | | | | | | not built; pending | model |
| agreement | <= 0.02 | | | | | | not built; pending | agreement |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | 0, 0, >= 0, >= 0, 0 | | | | | | not built; pending | logic_bench, logic_reset, flow |

The phase-margin figures are estimates taken from the ports (design review DR-2); the method cannot resolve a
margin above about 76 deg, so ">= 76.3" is its floor, not a measurement. The convergence of the decks at
reltol 1e-4 against 1e-5, and the cost of a clock cycle, are in the design notes ("Converged tolerance",
"Cost of a clock cycle").

## Set up and run

On a machine of this project's kind (ngspice 45, xschem, Icarus Verilog, the sky130A kit under
$PDK_ROOT, and the `signoff` command installed):

    make run XDC=0.3      # the whole modulator at tt on a DC input of 0.3 full scale; prints the bitstream's mean
    make test             # builds everything from source, runs pytest, then `signoff run` on signoff/integ1.toml and signoff/pulsdm.toml

`bash .ci/run` installs what the tests use (pytest, numpy, scipy and matplotlib from PyPI; make and
patch from Debian), checks that the machine's EDA tools are there (ngspice, xschem, Icarus, Magic, netgen,
KLayout, signoff), and calls `make test`. `make crossings` runs the crossing corners (not in CI).

## Sign-off

The project needs the `signoff` command (installed on this kind of machine; `signoff help`). It is the
project's sign-off: it runs every bench of signoff/pulsdm.toml at the corners and mismatch samples of the
locked limits, and judges each figure against the specification; signoff/integ1.toml judges the drawn
integrator 1 (DRC in KLayout and Magic, LVS with netgen, extraction, its planted layout slip, and the
project's own row on OTA1's gain in place). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints; a row once met that is missed later fails CI.
