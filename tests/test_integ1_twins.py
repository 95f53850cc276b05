"""Integrator 1's halves are mirror twins in their wiring (architecture, "Drawn views"; issue of the twins).

The extracted integ1 that signoff simulates (`signoff extract`, after `make layout`) is read by
layout/integ1_twins.py: every capacitor summed by net pair, each P net against its N twin, and each other net X
compared as C(P, X) against C(N, twin(X)). The test fails when any pair differs by more than 1 % of the larger
or 0.5 fF, whichever is larger, or when a twin pair is missing from the netlist.
"""
import subprocess
import sys

from conftest import ROOT


def test_integ1_twins_match(tmp_path):
    gds = ROOT / "build" / "layout" / "pulsdm_integ1.gds"
    assert gds.is_file(), f"{gds} is missing: run `make layout` first"
    ext = subprocess.run(["signoff", "extract", "signoff/integ1.toml", "pulsdm_integ1", "--out", str(tmp_path / "log"),
                          "--to", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    spice = tmp_path / "pulsdm_integ1.spice"
    assert ext.returncode == 0 and spice.is_file(), f"signoff extract failed:\n{ext.stdout}\n{ext.stderr}"
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "integ1_twins.py"), str(spice)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    print(out.stdout)
    assert "not in the netlist" not in out.stdout, out.stdout
    marked = [line for line in out.stdout.splitlines() if line.startswith("marked: ")]
    assert marked == ["marked: 0"], out.stdout
