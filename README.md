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

Leaves (xschem, one block a file, under xschem/): pulsdm_bias, pulsdm_integ1, pulsdm_integ2,
pulsdm_comp, pulsdm_clkgen. The analog core above them is hand SPICE (spice/pulsdm_top.spice), with
estimated wire loads between blocks; the sequencer is rtl/pulsdm_seq.sv. Benches are plain ngspice decks
under benches/. The plan, ports and budgets are in the project's architecture document; the
specification is the product's specification.

## Results

RESULTS_TABLE

## Set up and run

On a machine of this project's kind (ngspice 45, xschem, Icarus Verilog, the sky130A kit under
$PDK_ROOT, and the `signoff` command installed):

    make run XDC=0.3      # the whole modulator at tt on a DC input of 0.3 full scale; prints the bitstream's mean
    make test             # builds everything from source, runs pytest, then `signoff run signoff/pulsdm.toml`

`bash .ci/run` installs what the tests use (pytest, numpy, scipy and matplotlib from PyPI; make and
patch from Debian) and calls `make test`.

## Sign-off

The project needs the `signoff` command (installed on this kind of machine; `signoff help`). It is the
project's sign-off: it runs every bench of signoff/pulsdm.toml at the corners and mismatch samples of the
locked limits, and judges each figure against the specification. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints; a row once met that is missed later fails CI.
