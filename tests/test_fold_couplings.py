"""layout/fold_couplings.py: small signal-to-signal couplings go to ground, nothing else changes.

The netlist that pulsdm.toml's benches simulate for each drawn leaf is signoff's extraction passed through this
script (Makefile, build/extracted/<cell>.folded.spice). The case is tests/cases/fold_couplings_leaf.spice.
"""
import re
import subprocess
import sys

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "fold_couplings_leaf.spice"
SCRIPT = ROOT / "layout" / "fold_couplings.py"
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def caps(text):
    out = {}
    for line in text.splitlines():
        m = CAP.match(line)
        if m:
            key = tuple(sorted((m.group(1), m.group(2))))
            out[key] = out.get(key, 0.0) + float(m.group(3))
    return out


def totals(c):
    t = {}
    for (a, b), v in c.items():
        for n in (a, b):
            t[n] = t.get(n, 0.0) + v
    return t


def folded(tmp_path, *args):
    dst = tmp_path / "out.spice"
    res = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(dst), *args], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    return dst.read_text(), res.stdout


def test_small_couplings_fold_to_vss(tmp_path):
    text, log = folded(tmp_path)
    before, after = caps(CASE.read_text()), caps(text)
    assert ("A", "B") not in after and ("A", "net_1") not in after          # 0.05 and 0.02 fF: folded
    assert after[("B", "net_1")] == before[("B", "net_1")]                  # 0.4 fF: kept
    assert after[("A", "VDD")] == before[("A", "VDD")]                      # to a supply: kept, however small
    assert after[("VDD", "VSS")] == before[("VDD", "VSS")]
    assert abs(after[("A", "VSS")] - (2e-15 + 5e-17 + 2e-17)) < 1e-21      # added to A's capacitor to VSS
    assert abs(after[("B", "VSS")] - (1e-15 + 5e-17)) < 1e-21
    assert abs(after[("VSS", "net_1")] - 2e-17) < 1e-21                     # net_1 had none: a new one
    assert "7 capacitors in, 6 out" in log


def test_each_net_keeps_its_total(tmp_path):
    text, _ = folded(tmp_path)
    t0, t1 = totals(caps(CASE.read_text())), totals(caps(text))
    for net in t0:
        if net != "VSS":
            assert abs(t0[net] - t1[net]) < 1e-21, net


def test_everything_else_unchanged(tmp_path):
    text, _ = folded(tmp_path)
    keep = [l for l in CASE.read_text().splitlines() if not CAP.match(l)]
    got = [l for l in text.splitlines() if not CAP.match(l)]
    assert got == keep


def test_threshold_argument(tmp_path):
    text, _ = folded(tmp_path, "1e-15")
    after = caps(text)
    assert ("B", "net_1") not in after and ("A", "VDD") in after
