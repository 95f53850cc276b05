#!/usr/bin/env python3
"""Twin table of an extracted integ1: every capacitor summed by net pair, each P net against its N twin.

usage: python3 layout/integ1_twins.py EXTRACTED.spice [--all] [--xc X]
  (the extracted netlist that signoff simulates: `signoff extract signoff/integ1.toml pulsdm_integ1` writes
  build/extracted/pulsdm_integ1.spice after `make layout`)
For each twin pair (A, B): the totals of A and B, and for each other net X, C(A, X) against C(B, twin(X))
(twin(X) = X for a net with no twin; a floating
piece NET_x_y, such as a dummy poly line, has as twin the floating piece at the same y nearest to its mirror
image about the axis x = X, 100 um unless given). A pair is marked '*' when it differs by more than
max(1 % of the larger, 0.5 fF). Without --all only marked rows and totals are printed.
"""
import re
import sys
from collections import defaultdict

import numpy as np

TWINS = [("SP", "SN"), ("LP", "LN"), ("RP", "RN"), ("OUTP", "OUTN"), ("FP", "FN"), ("XP", "XN"),
         ("CAP", "CAN"), ("CBP", "CBN"), ("RAP", "RAN"), ("RBP", "RBN"), ("RXP", "RXN"), ("RYP", "RYN"),
         ("INP", "INN"), ("VREFP", "VREFN")]
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def value(s):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", s)
    v = float(m.group(1))
    u = m.group(2).lower()
    if u and u[0] in UNITS:
        v *= UNITS[u[0]]
    return v


def read_caps(path):
    pair = defaultdict(float)
    for line in open(path):
        t = line.split()
        if not t or not t[0][0] in "cC" or len(t) < 4:
            continue
        a, b = t[1].upper(), t[2].upper()
        if a == b:
            continue
        v = value(t[3]) * 1e15
        pair[frozenset((a, b))] += v
    return pair


def main():
    path = sys.argv[1]
    show_all = "--all" in sys.argv
    pair = read_caps(path)
    tw = {}
    for a, b in TWINS:
        tw[a], tw[b] = b, a
    nets = sorted({n for k in pair for n in k})
    xc = float(sys.argv[sys.argv.index("--xc") + 1]) if "--xc" in sys.argv else 100.0
    fl = {}
    for n in nets:
        m = re.match(r"^NET_(\d+)_(\d+)_(\d+)_(\d+)$", n)
        if m:
            fl[n] = (float(m.group(1) + "." + m.group(2)), float(m.group(3) + "." + m.group(4)))
    for n, (x, y) in fl.items():
        cands = [(abs(x2 - (2 * xc - x)), o) for o, (x2, y2) in fl.items()
                 if abs(y2 - y) < 0.01 and (x2 - xc) * (x - xc) < 0]
        if cands:
            d, o = min(cands)
            if d < 2.0:
                tw[n] = o
    tot = {n: sum(v for k, v in pair.items() if n in k) for n in nets}

    def c(a, b):
        return pair.get(frozenset((a, b)), 0.0)

    def off(x, y):
        return abs(x - y) > max(0.01 * max(abs(x), abs(y)), 0.5)

    marked = 0
    for a, b in TWINS:
        if a not in tot and b not in tot:
            print(f"{a}/{b}: not in the netlist")
            continue
        ta, tb = tot.get(a, 0.0), tot.get(b, 0.0)
        m = "*" if off(ta, tb) else " "
        marked += m == "*"
        print(f"{m} {a:>5}/{b:<5} total {ta:8.2f} / {tb:8.2f} fF  ({100*(ta-tb)/max(ta, tb, 1e-9):+.2f} %)")
        rows = []
        for x in nets:
            if x in (a, b):
                continue
            ca, cb = c(a, x), c(b, tw.get(x, x))
            if ca == 0 and cb == 0:
                continue
            mk = off(ca, cb)
            if mk or show_all:
                rows.append((abs(ca - cb), f"  {'*' if mk else ' '} {a}-{x:<8} {ca:8.3f}   {b}-{tw.get(x, x):<8} {cb:8.3f}"))
                marked += mk
        for _, r in sorted(rows, reverse=True):
            print(r)
    print(f"marked: {marked}")
    print(f"total wiring capacitance {sum(pair.values()):.1f} fF over {len(pair)} net pairs")


if __name__ == "__main__":
    main()
