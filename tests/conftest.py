"""Shared helpers for the project's own design-rule tests (checks that signoff does not make)."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["pulsdm_bias", "pulsdm_integ1", "pulsdm_integ2", "pulsdm_comp", "pulsdm_clkgen"]
TOP = ROOT / "spice" / "pulsdm_top.spice"


def spice_lines(path):
    """Logical SPICE lines of a file: continuations joined, comments and blanks dropped."""
    out = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s;.*$", "", line)
        if line.startswith("+"):
            if not out:
                raise ValueError(f"{path}: continuation with no line before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(path):
    """{name: (ports, body lines)} for every .subckt in a file."""
    found, cur = {}, None
    for line in spice_lines(path):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            cur = words[1]
            found[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            found[cur][1].append(line)
    return found


@pytest.fixture(scope="session")
def leaf_netlists():
    nets = {}
    for cell in LEAVES:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run `make netlist` first"
        nets[cell] = path
    return nets


# Figures that tests report (the SNDR code's tests): printed in pytest's summary on every run, passed or not.
_REPORTED = []


@pytest.fixture
def report_line():
    return _REPORTED.append


def pytest_terminal_summary(terminalreporter):
    if _REPORTED:
        terminalreporter.section("figures reported by tests")
        for line in _REPORTED:
            terminalreporter.write_line(line)
