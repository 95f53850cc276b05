#!/usr/bin/env python3
"""Writes xschem/pulsdm_comp.sch from the device list below, each device with the reason for its size. The
schematic is committed with this generator; tests/test_schematics.py checks that they agree.
Usage: python3 xschem/gen/pulsdm_comp.py [OUTDIR]"""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from cellwriter import Sch
OUTDIR = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parents[1]
s = Sch('pulsdm_comp: StrongARM latch (NMOS input, precharge while CLKC low) + two inverters a side, NAND SR latch. No static current in either state. Q=1 when INP>INN at the CLKC rising edge.')
for n, k in [('VDD','iopin'),('VSS','iopin'),('INP','ipin'),('INN','ipin'),('CLKC','ipin'),('Q','opin'),('QB','opin')]:
    s.pin(n, k)
N, P = 'nfet_01v8', 'pfet_01v8'
WI, LI = 4, 0.5
s.fet(N, 'M0', 'TL', 'CLKC', 'VSS', 'VSS', 2, 0.15, 1, 'tail switch: on only while CLKC high; 2 um gives the pair a fast start at ss, no current in precharge')
s.fet(N, 'M1', 'DP', 'INP', 'TL', 'VSS', WI, LI, 2, 'input pair: W*L = 2 um2 a side for offset sigma well under 15 mV; L=0.5 cuts Vt mismatch, gm enough for <50 ns at ss_hot')
s.fet(N, 'M2', 'DN', 'INN', 'TL', 'VSS', WI, LI, 2, 'input pair, same as M1, a separate instance for its own mismatch draw')
s.fet(N, 'M3', 'OP', 'ON', 'DP', 'VSS', 1, 0.3, 1, 'NMOS cross-coupled half of the latch; L=0.3 for matching, 1 um for regeneration gm')
s.fet(N, 'M4', 'ON', 'OP', 'DN', 'VSS', 1, 0.3, 1, 'as M3')
s.fet(P, 'M5', 'OP', 'ON', 'VDD', 'VDD', 1, 0.3, 1, 'PMOS cross-coupled half; pulls the losing output back to VDD, no static path after the decision')
s.fet(P, 'M6', 'ON', 'OP', 'VDD', 'VDD', 1, 0.3, 1, 'as M5')
s.fet(P, 'M7', 'OP', 'CLKC', 'VDD', 'VDD', 0.5, 0.25, 1, 'output precharge to VDD while CLKC low; pfets at L=0.25: L=0.15 pfets leak ~32 nA/um at ff 70 C (power-down budget); 0.5 um precharges 10 fF in well under 1 us, small load on CLKC')
s.fet(P, 'M8', 'ON', 'CLKC', 'VDD', 'VDD', 0.5, 0.25, 1, 'as M7')
s.fet(P, 'M9', 'DP', 'CLKC', 'VDD', 'VDD', 0.5, 0.25, 1, 'precharges the pair drain to VDD: clears the last decision (no hysteresis, no memory)')
s.fet(P, 'M10', 'DN', 'CLKC', 'VDD', 'VDD', 0.5, 0.25, 1, 'as M9')
s.fet(P, 'M11', 'Q', 'SB', 'VDD', 'VDD', 1, 0.25, 1, 'SR NAND (Q side), set input SB (= OP buffered, active low); 1 um pull-up drives Q load (~20 fF + clkgen gates) in < 1 ns')
s.fet(P, 'M12', 'Q', 'QB', 'VDD', 'VDD', 1, 0.25, 1, 'SR NAND (Q side), feedback input')
s.fet(N, 'M13', 'Q', 'QB', 'NQ1', 'VSS', 1, 0.15, 1, 'SR NAND (Q side) series pull-down, feedback input on top; 1 um as two in series')
s.fet(N, 'M14', 'NQ1', 'SB', 'VSS', 'VSS', 1, 0.15, 1, 'SR NAND (Q side) pull-down, SB input at the bottom (conducts whenever SB is high, whatever Q is)')
s.fet(P, 'M15', 'QB', 'RB', 'VDD', 'VDD', 1, 0.25, 1, 'SR NAND (QB side), reset input RB (= ON buffered); mirror of M11')
s.fet(P, 'M16', 'QB', 'Q', 'VDD', 'VDD', 1, 0.25, 1, 'SR NAND (QB side), feedback input')
s.fet(N, 'M17', 'QB', 'Q', 'NQ2', 'VSS', 1, 0.15, 1, 'mirror of M13')
s.fet(N, 'M18', 'NQ2', 'RB', 'VSS', 'VSS', 1, 0.15, 1, 'mirror of M14')
s.fet(P, 'M19', 'OPI', 'OP', 'VDD', 'VDD', 0.84, 0.25, 1, 'buffer: OP and ON see only these equal inverters, whose input load does not depend on the held Q (a NAND input directly on OP gave 1.8 mV hysteresis)')
s.fet(N, 'M20', 'OPI', 'OP', 'VSS', 'VSS', 0.42, 0.15, 1, 'buffer nfet, minimum width: small load on OP')
s.fet(P, 'M21', 'SB', 'OPI', 'VDD', 'VDD', 0.84, 0.25, 1, 'second buffer inverter: SB = OP, drives the SR NAND input')
s.fet(N, 'M22', 'SB', 'OPI', 'VSS', 'VSS', 0.42, 0.15, 1, 'second buffer nfet')
s.fet(P, 'M23', 'ONI', 'ON', 'VDD', 'VDD', 0.84, 0.25, 1, 'mirror of M19')
s.fet(N, 'M24', 'ONI', 'ON', 'VSS', 'VSS', 0.42, 0.15, 1, 'mirror of M20')
s.fet(P, 'M25', 'RB', 'ONI', 'VDD', 'VDD', 0.84, 0.25, 1, 'mirror of M21: RB = ON')
s.fet(N, 'M26', 'RB', 'ONI', 'VSS', 'VSS', 0.42, 0.15, 1, 'mirror of M22')
s.write(str(OUTDIR / 'pulsdm_comp.sch'))
