"""Every drawn leaf labels its ports, and every inner net that a bench probes, on metal in its top cell.

Under a layout fault a deck reaches only nets labelled in the top cell (design review L-7), and signoff's lvs
needs each port labelled. tests/test_layout_labels.py holds integrator 1's fixed list; this test covers every
leaf drawn by a script layout/<cell>.tcl (integ2, the bias, the comparator and any later one): the built .mag
(`make layout`) must carry a label on metal for each port of the cell's subcircuit, marked as a port, in the
subcircuit's order, and for each inner net that a bench reaches. Probes are found by reading every bench
file under benches/ for the instance names of the cell (a line `Xname ... <cell>`, or the core's instance
in spice/pulsdm_top.spice) and the nets written as name.NET. A device probe (@m.<path>...[...]) names a
device, not a net: an extracted netlist renumbers devices, so such a probe fails here once its cell has a
layout key in signoff/pulsdm.toml (today wakeup reads the bias's IB1 device, and the bias is simulated from
its schematic there; signoff/pending)."""
import re
import tomllib

import pytest

from conftest import ROOT, subckts

METALS = {"locali", "metal1", "metal2", "metal3", "metal4", "metal5"}
DRAWN = sorted(p.stem for p in (ROOT / "layout").glob("pulsdm_*.tcl"))
BENCH_SUFFIXES = {".sp", ".py", ".spice", ".inc"}


def mag_labels(cell):
    """[(name, layer, is_port)] of the top cell's labels in build/layout/<cell>.mag; fails without it."""
    mag = ROOT / "build" / "layout" / f"{cell}.mag"
    assert mag.is_file(), f"{mag} is missing: run `make layout` first"
    lines = mag.read_text().splitlines()
    out = []
    for a, b in zip(lines, lines[1:] + [""]):
        m = re.match(r"^[rf]label\s+(\S+)\s+.*\s(\S+)$", a)
        if m:
            out.append((m.group(2), m.group(1), b.startswith("port ")))
    return out


def top_instances(cell):
    """Instance names of `cell` inside pulsdm_top (e.g. XINT2), lower case."""
    _, body = subckts(ROOT / "spice" / "pulsdm_top.spice")["pulsdm_top"]
    return {line.split()[0].lower() for line in body if line.split()[-1] == cell}


def probes(cell):
    """(inner nets probed in benches, device probes) for `cell`, upper case."""
    nets, devices = set(), set()
    core = top_instances(cell)
    for path in sorted((ROOT / "benches").rglob("*")):
        if path.suffix not in BENCH_SUFFIXES or not path.is_file():
            continue
        text = path.read_text()
        for inc in re.findall(r"^\s*\.include\s+\S*?([\w.]+)\s*$", text, re.M | re.I):
            if (path.parent / inc).is_file():          # an include beside the deck (benches/model/)
                text += "\n" + (path.parent / inc).read_text()
        text = text.replace("\n+", " ")               # SPICE continuation lines
        names = {m.lower() for m in re.findall(r"^\s*(X\w+)\s[^\n]*\b" + cell + r"\s*$", text, re.M | re.I)}
        names |= core
        for name in names:
            for m in re.finditer(r"(@?)[\w.]*?\b" + re.escape(name) + r"\.([a-z0-9_]+)", text, re.I):
                (devices if m.group(1) else nets).add(m.group(2).upper())
    return nets - devices, devices


@pytest.mark.parametrize("cell", [c for c in DRAWN if c != "pulsdm_integ1"] or ["(none drawn)"])
def test_ports_labelled_as_ports_in_order(cell):
    assert cell in DRAWN, "no drawn leaf besides integ1: the test found nothing to check"
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run `make netlist` first"
    ports, _ = subckts(netlist)[cell]
    labels = mag_labels(cell)
    ported = [name for name, layer, is_port in labels if is_port and layer in METALS]
    missing = [p for p in ports if p not in ported]
    assert not missing, f"{cell}: ports without a port label on metal: {missing}"
    # Magic's port order: the N-th `port make` is the N-th port; read the indices back
    mag = (ROOT / "build" / "layout" / f"{cell}.mag").read_text()
    order = {}
    lines = mag.splitlines()
    for a, b in zip(lines, lines[1:]):
        m = re.match(r"^[rf]label\s+.*\s(\S+)$", a)
        p = re.match(r"^port\s+(\d+)", b)
        if m and p:
            order[m.group(1)] = int(p.group(1))
    assert [order[p] for p in ports] == sorted(order[p] for p in ports), f"{cell}: port labels out of the subcircuit's order"


@pytest.mark.parametrize("cell", DRAWN)
def test_probed_inner_nets_labelled(cell):
    nets, _ = probes(cell)
    labelled = {name.upper() for name, layer, _ in mag_labels(cell) if layer in METALS}
    missing = sorted(nets - labelled)
    assert not missing, f"{cell}: nets probed by a bench but not labelled on metal: {missing}"


def test_integ2_probes_are_found():
    """The scan itself works: integ2's summing nodes are probed by ota2_gain and the model bench."""
    nets, _ = probes("pulsdm_integ2")
    assert {"SP", "SN"} <= nets, f"the scan found {sorted(nets)}"


def test_no_device_probe_into_an_extracted_leaf():
    cfg = tomllib.loads((ROOT / "signoff" / "pulsdm.toml").read_text())
    extracted = [c["name"] for c in cfg.get("cell", []) if c.get("layout")]
    assert extracted, "pulsdm.toml names no drawn leaf: the test found nothing to check"
    bad = {c: sorted(probes(c)[1]) for c in extracted if probes(c)[1]}
    assert not bad, f"device probes into leaves simulated extracted (devices are renumbered there): {bad}"
