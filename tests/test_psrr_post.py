"""Tests of benches/psrr_post.py, the arithmetic of the integ1_psrr bench (design review DR-1, L-2).

Records are made here, in the deck's format, from an ideal second-order loop with the macro's coefficients
(integrator 1: a1 = 0.2; integrator 2: 0.5 of v1 and 0.2 of the DAC; y = sign of v2, decided before the phase 2
that integrates it). Its input holds an offset and a known supply-coupled 1 kHz ripple, so integrator 1's
equivalent input is known and so is the rejection the script must report.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "psrr_post.py"
sys.path.insert(0, str(SCRIPT.parent))
import psrr_post  # noqa: E402

TCLK = 1 / 256e3
VREF = 1.2
# signoff's reading of a figure line (spice.py, _VALUE), so what is tested is what signoff would take.
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


def ideal_loop(psrr_db, seed, count=257, noise=0.5e-6):
    """v1, y and the input x of an ideal second-order loop; x = offset + 20 mV * 10^(-psrr/20) ripple + noise."""
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    ripple = 0.02 * 10 ** (-psrr_db / 20)
    x = rng.uniform(-3e-3, 3e-3) + ripple * np.sin(2 * np.pi * n / 256 + rng.uniform(0, 2 * np.pi))
    x = x + noise * rng.standard_normal(count)
    v1, y = np.zeros(count), np.zeros(count)
    v1[0], v2 = rng.uniform(-0.2, 0.2), rng.uniform(-0.2, 0.2)
    for k in range(count):
        y[k] = 1.0 if v2 >= 0 else -1.0
        if k + 1 < count:
            v1[k + 1] = v1[k] + 0.2 * (x[k] - y[k] * VREF)
        v2 = v2 + 0.5 * v1[k] - 0.2 * y[k] * VREF
    return v1, y, x


def instants(count=257, t_ready=48.84e-6):
    """Edge times as the deck finds them: P1 falls 4 ns after CLK, rises 25 ns after CLK rises."""
    t_fall = t_ready + (np.arange(count) + 8.5) * TCLK + 4e-9
    return {"t_rise": t_fall - TCLK / 2 + 25e-9, "t_sample": 10e-9 * np.floor((t_fall - 100e-9) / 10e-9),
            "t_clkf": t_fall - 4e-9, "t_fall": t_fall}


def write_record(folder, v1, y, times=None, dout=None, rows=None):
    """Write psrr_record.txt as the deck's wrdata does (names, then rows of %.8e); rows may replace lines."""
    times = times or instants(len(v1))
    dout = (np.asarray(y) > 0) * 1.01 if dout is None else dout
    lines = [" " + " ".join(f"{name:<15}" for name in psrr_post.COLUMNS)]
    for k in range(len(v1)):
        values = [k, times["t_rise"][k], times["t_sample"][k], times["t_clkf"][k], times["t_fall"][k], v1[k], y[k], dout[k]]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values))
    for index, text in (rows or {}).items():
        lines[index] = text
    path = Path(folder) / psrr_post.RECORD
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    """The script as signoff runs it: from the project's root, with SIGNOFF_DIR set to the run's folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures_of(path):
    return psrr_post.figures(*psrr_post.check_record(psrr_post.read_record(path)))


@pytest.mark.parametrize("psrr_db, seed", [(40.0, 1), (55.0, 2), (62.0, 3), (75.0, 4)])
def test_known_ripple_gives_its_rejection(tmp_path, psrr_db, seed):
    v1, y, x = ideal_loop(psrr_db, seed)
    assert np.max(np.abs(v1)) < 1.0, "the synthetic loop must stay bounded to stand for the macro"
    found = figures_of(write_record(tmp_path, v1, y))
    assert found["psrr_db"] == pytest.approx(psrr_db, abs=0.1)
    assert found["x_eq_1k_uv"] == pytest.approx(20e3 * 10 ** (-psrr_db / 20), rel=0.012)
    assert found["xeq_dc_mv"] == pytest.approx(1e3 * x[:256].mean(), abs=1e-3)
    assert found["v1_peak"] == pytest.approx(np.max(np.abs(v1)), abs=1e-7)


def test_through_signoffs_entry_point(tmp_path):
    v1, y, _ = ideal_loop(62.0, 11)
    write_record(tmp_path, v1, y)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = {m[1]: float(m[2]) for m in map(FIGURE.match, done.stdout.splitlines()) if m}
    assert set(values) == {"psrr_db", "v1_peak", "x_eq_1k_uv", "xeq_dc_mv"}
    assert all(map(math.isfinite, values.values()))
    assert values["psrr_db"] == pytest.approx(62.0, abs=0.1)


def test_longer_record_uses_its_first_257(tmp_path):
    v1, y, _ = ideal_loop(62.0, 12, count=300)
    assert figures_of(write_record(tmp_path, v1, y))["psrr_db"] == pytest.approx(62.0, abs=0.1)


def expect_rejected(folder, words):
    """The record gives no figure: RecordError from the functions, exit 1 and no figure through the script."""
    with pytest.raises(psrr_post.RecordError, match=words):
        figures_of(Path(folder) / psrr_post.RECORD)
    done = run_post(folder)
    assert done.returncode == 1
    assert re.search(words, done.stderr), done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


def test_flipped_y_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 21)
    write_record(tmp_path, v1, -y, dout=(y < 0) * 1.0)
    expect_rejected(tmp_path, "misaligned.*sign flipped")


@pytest.mark.parametrize("shift", [1, -1])
def test_one_cycle_slip_of_y_is_rejected(tmp_path, shift):
    v1, y, _ = ideal_loop(62.0, 22)
    slipped = np.roll(y, shift)
    write_record(tmp_path, v1, slipped, dout=(slipped > 0) * 1.0)
    expect_rejected(tmp_path, "misaligned")


def test_a_single_wrong_y_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 23)
    y[100] = -y[100]
    write_record(tmp_path, v1, y)
    expect_rejected(tmp_path, r"misaligned.*1 of 256 instants, first at n = 100")


def test_short_record_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 31, count=256)
    write_record(tmp_path, v1, y)
    expect_rejected(tmp_path, "short record: 256 instants, 257 needed")


@pytest.mark.parametrize("row, words", [
    (" 5.0e+00 x 1 2 3 4 5 6", "not a number"),
    (" 5.00000000e+00 1e-5 1e-5 1e-5 1e-5 nan 1 1", "NaN"),
    (" 5.00000000e+00 1e-5 1e-5 1e-5 1e-5 0.1 1", "7 fields, 8 expected"),
])
def test_garbled_line_is_rejected(tmp_path, row, words):
    v1, y, _ = ideal_loop(62.0, 41)
    write_record(tmp_path, v1, y, rows={6: row})
    expect_rejected(tmp_path, words)


def test_y_not_plus_minus_one_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 42)
    y[7] = 0.5
    write_record(tmp_path, v1, y)
    expect_rejected(tmp_path, r"y\[7\] = 0.5, not \+1 or -1")


def test_unfinished_run_is_rejected(tmp_path):
    (tmp_path / psrr_post.RECORD).write_text("psrr_record.txt: not written, the run did not reach its end\n")
    expect_rejected(tmp_path, "header")


def test_missing_record_is_rejected(tmp_path):
    expect_rejected(tmp_path, "no record")


def test_instant_near_an_edge_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 51)
    times = instants()
    times["t_sample"] = times["t_fall"] - 20e-9  # the old deck's kind of instant, 20 ns before P1 fell
    write_record(tmp_path, v1, y, times=times)
    expect_rejected(tmp_path, "before the falling edge of P1")


def test_skipped_phase_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 52)
    times = {name: np.where(np.arange(257) >= 128, t + TCLK, t) for name, t in instants().items()}
    write_record(tmp_path, v1, y, times=times)
    expect_rejected(tmp_path, "not one a clock period")


def test_dout_between_rails_is_rejected(tmp_path):
    v1, y, _ = ideal_loop(62.0, 53)
    dout = (y > 0) * 1.0
    dout[9] = 0.5
    write_record(tmp_path, v1, y, dout=dout)
    expect_rejected(tmp_path, "DOUT at 0.500 of VDD at instant 9")
