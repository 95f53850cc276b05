#!/usr/bin/env python3
"""psrr_post: integrator 1's supply rejection from the record of benches/integ1_psrr.sp (design review DR-1, L-2).

The deck writes psrr_record.txt in its run's folder ($SIGNOFF_DIR): a header of column names, then one row an
instant (see the deck's header for each column). From the first 257 instants this script takes

    x_eq[n] = (v1[n+1] - v1[n]) / a1 + y[n] * Vref,    n = 0 .. 255,   a1 = 0.2, Vref = 1.2 V
    |X_eq(1 kHz)| = 2 |sum x_eq[n] exp(-j 2 pi n / 256)| / 256      (256 samples at 256 kHz: one ripple period)
    psrr_db = 20 log10(20 mV / |X_eq(1 kHz)|)

and prints psrr_db, v1_peak (max |v1[n]| over the 257 instants, V), x_eq_1k_uv and xeq_dc_mv (mean of x_eq), one
'name = number' a line, as signoff reads them. It exits 1 with a message on stderr, printing no figure, when the
record is missing, short, garbled, sampled too near an edge, or misaligned (see XEQ_SPAN).

    python3 benches/psrr_post.py [RECORD]      (default: $SIGNOFF_DIR/psrr_record.txt)
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

RECORD = "psrr_record.txt"
COLUMNS = ("n", "t_rise", "t_sample", "t_clkf", "t_fall", "v1", "y", "dout_frac")

A1 = 0.2            # integrator 1's step per unit input: Cs1 / Ci1 = 1 pF / 5 pF
VREF = 1.2          # DAC reference, VREFP - VREFN = 1.5 V - 0.3 V
RIPPLE = 0.02       # VDD ripple amplitude (V), 1 kHz
NDIFF = 256         # differences of v1 used: 256 cycles at 256 kHz span one ripple period
NSAMPLES = NDIFF + 1
TCLK = 1 / 256e3    # clock period the DFT bin assumes (s)

# Instants against the phases. The deck puts each instant 100 to 110 ns before P1 falls; these are the margins
# it must keep. P1 rises after CLK does, so 150 ns after P1's rise is inside DOUT's valid window (from 150 ns
# after CLK rises) and far more than the 50 ns margin from the phase edge itself.
EDGE_MARGIN = 50e-9     # from the instant to the falling edges of P1 and of CLK that end this phase 1
AFTER_RISE = 150e-9     # from P1's rising edge that began this phase 1 to the instant
PERIOD_TOL = 1e-3       # each instant-to-instant step, and their median, against TCLK (relative)
RAIL = 0.1              # DOUT within 10 % of VDD of a rail at the instant, on the side that y says

# Misalignment bound on x_eq. Offsets are DC and are taken out with the mean. Whatever the supply couples into
# x_eq is at most the ripple itself at 0 dB rejection, +-20 mV; the circuit's own departures from the ideal
# integrator (finite-gain leak: a1/A * v1 / a1, about 1 mV at 60 dB and 0.5 V; a settling or reference error
# of 1 % of Vref on each step, 12 mV) stay of that order. One wrong y, from a flipped sign or a one-cycle slip
# between v1 and y, moves x_eq[n] by 2 Vref = 2.4 V. 0.1 V sits five times above the largest ripple a figure
# can hold and 24 times below one wrong decision, so a record beyond it is rejected, not reported.
XEQ_SPAN = 0.1


class RecordError(Exception):
    """The record cannot give a figure; the message says why."""


def read_record(path):
    """{column: array} from a record file. Raises RecordError when it is missing, unfinished or garbled."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}: the deck did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0].split()
    if tuple(header) != COLUMNS:
        raise RecordError(f"{path}: header {lines[0].strip()[:80]!r} is not the deck's columns {' '.join(COLUMNS)}"
                          " (a run that stopped before writing leaves its placeholder line)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise RecordError(f"{path} line {number}: {len(words)} fields, {len(COLUMNS)} expected: {line.strip()[:80]!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number}: not a number: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path} line {number}: NaN or infinite value: {line.strip()[:80]!r}")
        rows.append(values)
    table = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    return {name: table[:, i] for i, name in enumerate(COLUMNS)}


def check_record(record):
    """(v1, y) of the first NSAMPLES instants, after checking length, indices, y, DOUT and the instants' margins."""
    count = len(record["n"])
    if count < NSAMPLES:
        raise RecordError(f"short record: {count} instants, {NSAMPLES} needed ({NDIFF} differences of v1)")
    rec = {name: values[:NSAMPLES] for name, values in record.items()}
    if not np.array_equal(rec["n"], np.arange(NSAMPLES)):
        bad = int(np.flatnonzero(rec["n"] != np.arange(NSAMPLES))[0])
        raise RecordError(f"garbled record: row {bad} has index {rec['n'][bad]:g}, not {bad}")
    y = rec["y"]
    if not np.all((y == 1) | (y == -1)):
        bad = int(np.flatnonzero((y != 1) & (y != -1))[0])
        raise RecordError(f"garbled record: y[{bad}] = {y[bad]:g}, not +1 or -1")
    dout = rec["dout_frac"]
    off_rail = np.flatnonzero(np.where(y > 0, dout < 1 - RAIL, dout > RAIL))
    if off_rail.size:
        bad = int(off_rail[0])
        raise RecordError(f"DOUT at {dout[bad]:.3f} of VDD at instant {bad} with y = {y[bad]:+g}: not settled at"
                          f" that rail within {RAIL:.0%} ({off_rail.size} such instants)")
    t = rec["t_sample"]
    gaps = {
        "after the rising edge of P1 that began its phase 1": (t - rec["t_rise"], AFTER_RISE),
        "before the falling edge of P1 that ends its phase 1": (rec["t_fall"] - t, EDGE_MARGIN),
        "before the next falling edge of CLK": (rec["t_clkf"] - t, EDGE_MARGIN),
    }
    for what, (gap, least) in gaps.items():
        if np.any(gap < least):
            bad = int(np.argmin(gap))
            raise RecordError(f"instant {bad} is {gap[bad] * 1e9:.1f} ns {what}; at least {least * 1e9:.0f} ns needed")
    steps = np.diff(t)
    if abs(np.median(steps) / TCLK - 1) > PERIOD_TOL or np.any(abs(steps / TCLK - 1) > 0.05):
        bad = int(np.argmax(abs(steps / TCLK - 1)))
        raise RecordError(f"instants are not one a clock period: step {bad} is {steps[bad] * 1e6:.4f} us, median"
                          f" {np.median(steps) * 1e6:.5f} us, against {TCLK * 1e6:.5f} us (a skipped or doubled phase)")
    return rec["v1"], y


def figures(v1, y):
    """{name: value} from NSAMPLES of v1 (V) and y (+-1). Raises RecordError when x_eq shows misalignment."""
    v1, y = np.asarray(v1, dtype=float), np.asarray(y, dtype=float)
    if len(v1) != NSAMPLES or len(y) != NSAMPLES:
        raise RecordError(f"figures need {NSAMPLES} instants of v1 and y, got {len(v1)} and {len(y)}")
    x_eq = np.diff(v1) / A1 + y[:NDIFF] * VREF
    spread = np.abs(x_eq - x_eq.mean())
    if spread.max() > XEQ_SPAN:
        bad = np.flatnonzero(spread > XEQ_SPAN)
        hint = _misalignment_hint(v1, y)
        raise RecordError(f"misaligned record: x_eq departs from its mean {x_eq.mean() * 1e3:.2f} mV by up to"
                          f" {spread.max():.3f} V ({bad.size} of {NDIFF} instants, first at n = {bad[0]}), beyond the"
                          f" {XEQ_SPAN} V that no 20 mV ripple can couple; {hint}")
    n = np.arange(NDIFF)
    bin_1k = 2 * abs(np.sum(x_eq * np.exp(-2j * np.pi * n / NDIFF))) / NDIFF
    if bin_1k == 0:
        raise RecordError("the 1 kHz part of x_eq is exactly 0, which no simulated record gives")
    return {
        "psrr_db": 20 * math.log10(RIPPLE / bin_1k),
        "v1_peak": float(np.max(np.abs(v1))),
        "x_eq_1k_uv": bin_1k * 1e6,
        "xeq_dc_mv": float(x_eq.mean()) * 1e3,
    }


def _misalignment_hint(v1, y):
    """Which of the usual slips the record fits, for the message only."""
    trials = {"y with its sign flipped": -y[:NDIFF], "y one cycle later": y[1:NDIFF + 1],
              "y one cycle earlier": np.concatenate([[y[0]], y[:NDIFF - 1]])}
    for what, other in trials.items():
        x_eq = np.diff(v1) / A1 + other * VREF
        # The earlier-y trial has no y before n = 0, so it is judged from n = 1.
        part = x_eq[1:] if what.endswith("earlier") else x_eq
        if np.max(np.abs(part - part.mean())) <= XEQ_SPAN:
            return f"it fits with {what}: check the deck's instants and DOUT's sense"
    return "no flip or one-cycle slip of y explains it: look at v1 and DOUT around that instant"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / RECORD
    else:
        print("psrr_post: give the record's path, or set SIGNOFF_DIR to the run's folder", file=sys.stderr)
        return 2
    try:
        found = figures(*check_record(read_record(path)))
    except RecordError as error:
        print(f"psrr_post: no figure from {path}: {error}", file=sys.stderr)
        return 1
    print(f"psrr_db = {found['psrr_db']:.3f}")
    print(f"v1_peak = {found['v1_peak']:.6f}")
    print(f"x_eq_1k_uv = {found['x_eq_1k_uv']:.4f}")
    print(f"xeq_dc_mv = {found['xeq_dc_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
