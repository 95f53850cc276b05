"""The model bench's decks are plain ngspice decks under benches/model/; benches/model_bench.py holds none."""
import importlib.util
import math
import re

import pytest

from conftest import ROOT, spice_lines

DECKS = ROOT / "benches" / "model"
NAMES = ["ota", "comp", "psr", "ron"]
SCRIPT = ROOT / "benches" / "model_bench.py"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def value(word):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", word)
    assert m, f"not a number: {word}"
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def includes(path):
    return [line.split()[1] for line in spice_lines(path) if line.lower().startswith(".include")]


def script_includes(bench):
    """The include files that the script writes beside a run."""
    return set(bench.signoff_includes("H", "N")) | {"ota_probes.inc", "switch_ron_circuit.inc"}


@pytest.mark.parametrize("name", NAMES)
def test_deck_is_plain(name, bench):
    path = DECKS / f"{name}.sp"
    assert path.is_file()
    text = path.read_text()
    title = text.splitlines()[0]
    assert title.startswith("* model bench, ") and len(title) > 20, f"{path}: no title line"
    low = [line.lower() for line in spice_lines(path)]
    assert low.count(".control") == 1 and low.count(".endc") == 1 and low[-1] == ".end"
    inc = includes(path)
    assert inc[:2] == ["header.inc", "netlist.inc"], f"{path}: includes the header and netlist first"
    written = script_includes(bench)
    for f in inc:
        # ngspice looks beside the deck before the run folder: a written include must not exist here
        assert (f in written) != (DECKS / f).is_file(), f"{path}: include {f} is neither shipped nor written"


def test_script_writes_what_the_decks_name(bench):
    assert set(bench.signoff_includes("/a/h.spice", "/a/n.spice").values()) == {
        ".include /a/h.spice\n", ".include /a/n.spice\n"}
    assert "ota_probes.inc" in includes(DECKS / "ota.sp")
    assert "switch_ron_circuit.inc" in includes(DECKS / "ron.sp")
    probes = bench.probe_include([(22.2, 22.2), (6.9, 6.9)])
    assert ".csparam nprb = 2" in probes and "VPRB1 prb1 0 DC 0 AC 1" in probes
    assert "imag(i(vprb$&k))" in (DECKS / "ota.sp").read_text()
    circuit = bench.switch_ron_circuit()
    assert ".control" not in circuit.lower() and "pulsdm_integ1" in circuit and "pulsdm_integ2" in circuit


def test_script_holds_no_deck_text():
    text = SCRIPT.read_text()
    for s in (".tran", "tran ", ".endc", "alter ", "echo ", ".subckt bench", "PULSE(", "pwl("):
        assert s not in text, f"{SCRIPT} holds deck text ({s!r})"
    # one '.control': the marker where switch_ron.sp's circuit ends, cut for ron.sp's include
    assert text.count(".control") == 1 and 'SWITCH_RON_END = ".control"' in text


def test_psr_record_matches_the_fit(bench):
    """psr.sp's sources and run length are the record that the script's fit assumes (PSR_*)."""
    lines = {line.split()[0].lower(): line for line in spice_lines(DECKS / "psr.sp")}
    tclk = bench.TCLK

    def pulse(src):
        m = re.search(r"PULSE\(([^)]*)\)", lines[src], re.I)
        return [value(w) for w in m.group(1).split()]

    tran = next(line for line in (DECKS / "psr.sp").read_text().splitlines() if line.startswith("tran "))
    assert math.isclose(value(tran.split()[2]), bench.PSR_CYCLES * tclk, rel_tol=1e-12)
    v1, v2, td, tr, tf, pw, per = pulse("vp1")
    assert (v1, v2) == (1, 0) and math.isclose(per, tclk) and math.isclose(td - 100e-9, bench.PSR_SAMPLE)
    # P1 rises again 20 ns into every cycle (benches/ota1_gain.sp's phases)
    assert math.isclose(td + tr + pw, tclk + 20e-9, rel_tol=1e-12)
    for src, first in (("vdacp", bench.PSR_RESET), ("vdacn", bench.PSR_RESET + 1)):
        v1, v2, td, tr, tf, pw, per = pulse(src)
        assert (v1, v2) == (0, 1) and math.isclose(per, 2 * tclk)
        assert math.isclose(td, first * tclk + 1983e-9, rel_tol=1e-12)
        assert bench.psr_y(first) == (1 if src == "vdacp" else -1)
    rst = re.search(r"PWL\(([^)]*)\)", lines["vrst"], re.I).group(1).split()
    assert math.isclose(value(rst[2]), bench.PSR_RESET * tclk, rel_tol=1e-12)
