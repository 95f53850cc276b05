#!/usr/bin/env python3
"""Writes xschem/pulsdm_clkgen.sch from the device list below, each device with the reason for its size. The
schematic is committed with this generator; tests/test_schematics.py checks that they agree.
Usage: python3 xschem/gen/pulsdm_clkgen.py [OUTDIR]"""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from cellwriter import *  # noqa: F401,F403  (Sch and the gate helpers)
OUTDIR = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parents[1]
LD = 4      # delay-stage L
WC = 1.7    # delay cap W (L=WC), as tuned for the non-overlap times
s = Sch('pulsdm_clkgen: CLK gate (EN latched while CLK low, PD overrides), non-overlap generator with delayed phases, CLKC, DAC selects. Static CMOS, no static current. All logic pfets L=0.25 (L=0.15 pfets leak ~32 nA/um at ff 70 C, against a 100 nA power-down budget for the macro); nfets L=0.15 (23 pA/um).')
for n, k in [('VDD','iopin'),('VSS','iopin'),('CLK','ipin'),('EN','ipin'),('PD','ipin'),('Q','ipin'),('QB','ipin'),
             ('P1','opin'),('P1B','opin'),('P1D','opin'),('P1DB','opin'),('P2','opin'),('P2B','opin'),('P2D','opin'),('P2DB','opin'),
             ('DACP','opin'),('DACPB','opin'),('DACN','opin'),('DACNB','opin'),('CLKC','opin')]:
    s.pin(n, k)
SN, SP = 0.42, 0.84
# input buffer
inv(s, 'MI1', 'CLK', 'CKB', SN, SP, 'CLK input inverter, minimum: small load on the 1 kohm CLK source')
inv(s, 'MI2', 'CKB', 'CKI', SN, SP, 'buffered CLK: latch clock, clock gate, DAC-enable reset')
inv(s, 'MI3', 'PD', 'PDB', SN, SP, 'PD inverter for the enable latch NAND')
# enable latch, transparent while CLK low; PD forces ENL=0 at once and clears the stored bit
tgate(s, 'MT1', 'EN', 'X', 'CKB', 'CKI', SN, SN, 'latch input gate: EN reaches X only while CLK is low')
tgate(s, 'MT2', 'ENL', 'X', 'CKI', 'CKB', SN, SN, 'latch feedback gate: X holds ENL while CLK is high (X is never left floating)')
nand2(s, 'ML1', 'X', 'PDB', 'ENLB', 0.84, SP, 'latch NAND: ENLB = not(X and not PD): PD high forces the latched enable off asynchronously')
inv(s, 'ML2', 'ENLB', 'ENL', SN, SP, 'latched enable ENL = X and not PD; fed back to X through MT2')
# clock gate
nand2(s, 'MG1', 'CKI', 'ENL', 'GB', 0.84, SP, 'clock gate: GB = not(CLK and ENL); ENL is stable while CLK is high, so no runt phase')
inv(s, 'MG2', 'GB', 'G', SN, SP, 'gated clock G')
# non-overlap cross-coupled NORs, feedback from the delayed-phase lines
nor2(s, 'MN1', 'GB', 'P2D', 'N1', SN, 1.68, 'P1 logic: N1 = G and not P2D: P1 rises only after the P2D line has fallen')
nor2(s, 'MN2', 'G', 'P1D', 'N2', SN, 1.68, 'P2 logic: N2 = not G and not P1D: P2 rises only after the P1D line has fallen')
# phase drivers
inv(s, 'MD1', 'N1', 'N1B', 0.84, 1.68, 'pre-driver for P1 and CLKC, set input of the DAC-enable latch')
inv(s, 'MP1', 'N1B', 'P1', 1.0, 2.5, 'P1 line driver: 200 fF line, edges < 5 ns at ss_cold; pfet 2.5x for equal edges')
inv(s, 'MP1B', 'N1', 'P1B', 1.0, 2.5, 'P1B line driver (own driver, from N1: one stage less, small skew)')
inv(s, 'MC1', 'N1B', 'CLKC', 0.84, 1.68, 'CLKC driver: rises and falls with P1; load = comparator clock (~10 fF) plus wire')
inv(s, 'MD2', 'N2', 'N2B', 0.84, 1.68, 'pre-driver for P2')
inv(s, 'MP2', 'N2B', 'P2', 1.0, 2.5, 'P2 line driver: as MP1')
inv(s, 'MP2B', 'N2', 'P2B', 1.0, 2.5, 'P2B line driver: as MP1B')
# delay chains: two slow long-L inverters each loaded by a MOS capacitor, then a sharpening inverter
for ph in ('1', '2'):
    src = 'N' + ph
    inv(s, 'MS%sa' % ph, src, 'S%sa' % ph, SN, SN, 'delay stage: long L sets the phase-to-delayed-phase lag (>= 5 ns) and so the non-overlap gap', Ln=LD, Lp=LD)
    s.fet(N, 'MS%saC' % ph, 'VSS', 'S%sa' % ph, 'VSS', 'VSS', WC, WC, 1, 'delay capacitor (nfet gate), sets the stage delay with the long-L inverter')
    inv(s, 'MS%sb' % ph, 'S%sa' % ph, 'S%sb' % ph, SN, SN, 'second delay stage: one rising and one falling slow edge on either phase edge, so the two lags match', Ln=LD, Lp=LD)
    s.fet(N, 'MS%sbC' % ph, 'VSS', 'S%sb' % ph, 'VSS', 'VSS', WC, WC, 1, 'delay capacitor, as the first stage')
    inv(s, 'MS%sc' % ph, 'S%sb' % ph, 'D%sN' % ph, SN, SP, 'sharpens the slow edge; short L keeps the crowbar current brief')
    inv(s, 'MS%sd' % ph, 'D%sN' % ph, 'D%sP' % ph, SN, SP, 'pre-driver for P%sDB' % ph)
    inv(s, 'MP%sD' % ph, 'D%sN' % ph, 'P%sD' % ph, 1.0, 2.5, 'P%sD line driver: 200 fF' % ph)
    inv(s, 'MP%sDB' % ph, 'D%sP' % ph, 'P%sDB' % ph, 1.0, 2.5, 'P%sDB line driver: 200 fF' % ph)
# DAC enable latch: set during P1 (N1B low), reset at a CLK rise that finds ENL low, or by PD
aoi21(s, 'MR1', 'CKI', 'ENLB', 'PD', 'RBD', 0.84, 1.68, 'DAC-enable reset (active low) = not(CLK and not ENL or PD): DAC selects end where P2 would have ended')
nand2(s, 'MR2', 'N1B', 'DENB', 'DEN', 0.84, SP, 'DAC-enable SR latch, set by P1: DEN rises only while P2D is low, so no runt DAC select')
nand2(s, 'MR3', 'RBD', 'DEN', 'DENB', 0.84, SP, 'DAC-enable SR latch, reset side')
# DAC selects
for nm, q in (('P', 'Q'), ('N', 'QB')):
    nand3(s, 'MA%s' % nm, 'P2D', q, 'DEN', 'A%s' % nm, 1.26, SP, 'DAC%s = P2D and %s and DEN' % (nm, q))
    inv(s, 'MA%si' % nm, 'A%s' % nm, 'A%sI' % nm, SN, SP, 'pre-driver for DAC%sB' % nm)
    inv(s, 'MB%s' % nm, 'A%s' % nm, 'DAC%s' % nm, 0.84, 1.68, 'DAC%s driver: 100 fF select line' % nm)
    inv(s, 'MB%sB' % nm, 'A%sI' % nm, 'DAC%sB' % nm, 0.84, 1.68, 'DAC%sB driver: 100 fF select line' % nm)
s.write(str(OUTDIR / 'pulsdm_clkgen.sch'))
