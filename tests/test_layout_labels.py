"""integ1's layout labels every port and every inner net that a bench probes (design review L-7).

Under a layout fault a deck reaches only nets labelled in the top cell, so the built .mag
(build/layout/pulsdm_integ1.mag, from `make layout`) must carry a label on metal for each subcircuit port
and for the summing nodes SP/SN, the left sampling plates LP/LN, the right plates RP/RN and the CMFB node CMC
(which the model bench holds at its operating point). A further test reads every bench for the inner nets of
integ1 that it probes, so that a new probe cannot go unlabelled."""
import re

import pytest

from conftest import ROOT, subckts

MAG = ROOT / "build" / "layout" / "pulsdm_integ1.mag"
NETLIST = ROOT / "build" / "xschem" / "pulsdm_integ1.spice"
PROBED = ["SP", "SN", "LP", "LN", "RP", "RN", "CMC"]
PORTS = ["VDD", "VSS", "INP", "INN", "VREFP", "VREFN", "VCMI", "VOCM", "IB", "PD", "PDB", "RST", "RSTB",
         "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "DACP", "DACPB", "DACN", "DACNB",
         "OUTP", "OUTN"]
METALS = {"locali", "metal1", "metal2", "metal3", "metal4", "metal5"}


def read_labels():
    """{name: [layer, ...]} of the top cell's labels; each test fails (not skips) without the .mag."""
    assert MAG.is_file(), f"{MAG} is missing: run `make layout` first"
    found = {}
    for line in MAG.read_text().splitlines():
        m = re.match(r"^[rf]label\s+(\S+)\s+.*\s(\S+)$", line)
        if m:
            found.setdefault(m.group(2), []).append(m.group(1))
    return found


@pytest.mark.parametrize("name", PORTS + PROBED)
def test_labelled_on_metal(name):
    labels = read_labels()
    assert name in labels, f"{name} has no label in {MAG.name}"
    assert METALS & set(labels[name]), f"{name} is labelled only on {labels[name]}, not on metal"


def test_ports_are_the_subcircuits():
    """The list above is the netlist's port list, so a new port cannot go unlabelled."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run `make netlist` first"
    ports, _ = subckts(NETLIST)["pulsdm_integ1"]
    assert ports == PORTS


def test_ports_are_ports():
    """Each port label is also a port of the cell (Magic 'port' line after its label)."""
    assert MAG.is_file(), f"{MAG} is missing: run `make layout` first"
    text = MAG.read_text().splitlines()
    ported = {re.match(r"^[rf]label\s+.*\s(\S+)$", a).group(1)
              for a, b in zip(text, text[1:]) if re.match(r"^[rf]label", a) and b.startswith("port ")}
    missing = [p for p in PORTS if p not in ported]
    assert not missing, f"labels without a port: {missing}"


def test_every_probe_of_the_benches_is_listed():
    """Inner nets of integ1 reached by a bench (x1.NET in the block benches, where X1 is pulsdm_integ1, or
    xint1.NET inside the core) are all in PROBED."""
    probed = set()
    for path in sorted((ROOT / "benches").glob("*")):
        if path.suffix not in (".sp", ".py", ".spice"):
            continue
        text = path.read_text()
        if path.suffix == ".sp" or path.suffix == ".py":
            if re.search(r"^X1\s.*pulsdm_integ1\s*$", text, re.M | re.I) or "x1.sp" in text.lower():
                probed |= {m.upper() for m in re.findall(r"\bx1\.([a-z0-9_]+)", text, re.I)}
        probed |= {m.upper() for m in re.findall(r"\bxint1\.([a-z0-9_]+)", text, re.I)}
    assert probed, "no bench probes an inner net of integ1: the scan found nothing"
    missing = sorted(probed - set(PROBED))
    assert not missing, f"probed in a bench but not in the label list: {missing}"
