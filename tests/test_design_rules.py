"""The project's own design rules for the analog netlists, which signoff does not check:
no ideal source, switch, delay or amplifier in the leaves or the top; every MOSFET with junction areas;
every plain capacitor a marked wire-load or bottom-plate estimate (name CW...); resistors only the kit's."""
import re

import pytest

from conftest import LEAVES, TOP, spice_lines, subckts

# Element letters that are ideal sources, controlled sources, switches, lines, behavioural or XSPICE
# devices: none may stand in or between the IP's analog blocks.
IDEAL = {"v": "voltage source", "i": "current source", "e": "VCVS", "f": "CCCS", "g": "VCCS",
         "h": "CCVS", "b": "behavioural source", "s": "switch", "w": "current switch",
         "t": "transmission line", "o": "lossy line", "a": "XSPICE device", "l": "inductor",
         "k": "coupling", "d": "plain diode", "q": "plain BJT", "j": "JFET", "m": "plain MOSFET"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def elements(path):
    for line in spice_lines(path):
        if line.startswith("."):
            continue
        yield line


def check_netlist(path):
    problems = []
    for line in elements(path):
        name = line.split()[0]
        letter = name[0].lower()
        if letter in IDEAL:
            problems.append(f"{name}: {IDEAL[letter]} ({line[:60]})")
        elif letter == "r":
            problems.append(f"{name}: plain resistor; use the kit's res_high_po")
        elif letter == "c":
            if not name.upper().startswith("CW"):
                problems.append(f"{name}: plain capacitor not marked as an estimate (CW...)")
        elif letter == "x" and MOS.search(line):
            params = {kv.split("=", 1)[0].lower() for kv in line.split() if "=" in kv}
            missing = {"ad", "as", "pd", "ps"} - params
            if missing:
                problems.append(f"{name}: MOSFET without {sorted(missing)}")
    return problems


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_has_no_ideal_element(cell, leaf_netlists):
    assert check_netlist(leaf_netlists[cell]) == []


def test_top_has_no_ideal_element():
    assert check_netlist(TOP) == []


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_defines_its_cell(cell, leaf_netlists):
    assert cell in subckts(leaf_netlists[cell])


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_has_transistors(cell, leaf_netlists):
    body = subckts(leaf_netlists[cell])[cell][1]
    assert any(MOS.search(line) for line in body), f"{cell} holds no MOSFET"


def test_planted_nets_are_caught(tmp_path):
    """The rule checker itself: a deck with each forbidden element is refused."""
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join([
        ".subckt bad a b VSS",
        "V1 a b 1",
        "E1 a b a b 10",
        "S1 a b a b sw",
        "C1 a b 1p",
        "R1 a b 1k",
        "X1 a b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1",
        "CW_ok a VSS 1f",
        ".ends"]) + "\n")
    found = check_netlist(bad)
    assert [p.split(":")[0] for p in found] == ["V1", "E1", "S1", "C1", "R1", "X1"]
