"""model: the behavioural model's parameters from block simulations at this corner, then the SNDR at -6 dBFS.

Command bench, one run a corner (rows sndr and sndr_stretch). No whole-core transient (design review L-4): four
short plain ngspice decks under benches/model/, about two minutes of one core in all. Each runs as it stands in its
own folder under $SIGNOFF_DIR (ngspice -b benches/model/NAME.sp, one thread, start-up file benches/model/
spiceinit), where this script first writes the small includes that the deck names:
  header.inc            .include of $SIGNOFF_HEADER (models, corner, temperature, .param vdd)
  netlist.inc           .include of $SIGNOFF_NETLIST (the drawn leaves extracted)
  ota_probes.inc        (ota) one cap_mim_m3_1 unit of each size that the integrators use in $SIGNOFF_NETLIST,
                        each with a 1 V AC source, and their count nprb
  switch_ron_circuit.inc  (ron) benches/switch_ron.sp up to its command block: that deck's circuit, unchanged
What each deck simulates, and what it prints, is written in the deck. From the results:

  ota   gain: A = |vod / vsd| at 1 Hz at vt = 0 and along vt = +-0.5 .. +-1.5 V differential; the swing is where
        A has fallen 6 dB (the servo holds vod = vt within 1/A there). At tt this gives 76.47 dB for OTA1
        against ota1_gain's transient 76.49 dB.
        noise: the spectrum of each integrator's differential summing node (the OTA's input noise: the loop
        holds every other source off it in band) fitted as S_th + K/f^alpha over 0.3 Hz .. 300 kHz;
        NBW = pi/2 x the -3 dB corner of the thermal plateau. An ESTIMATE: ngspice has no periodic noise
        analysis.
        Cp: phase 1 held, an AC current into the summing nodes at 1 MHz: Cp = Re[ 1/(j w vsd) - Ci (1 - vod/vsd) ]
        per side. The MIM probes give each unit's capacitance at 1 MHz at this corner; the capacitors Cs1, Ci1,
        Cs2, Ci2, Cd2 are those units as $SIGNOFF_NETLIST connects them.
  comp  offset = mean of the up and down thresholds of an input ramp, hysteresis = their difference (the fine
        +-1.2 mV ramp unless its thresholds lie outside it, then the coarse +-45 mV one).
  psr   v1 is taken 100 ns before each P1 falls and
            x_eq[n] = (v1[n+1] - v1[n]) / a1 + y[n] Vref
                    = c0 + c1 n + c_y y[n] + k_in r(mid n) + k_out (r[n+1] - r[n]) / a1
        is fitted by least squares (r the VDD ripple): k_in (xeq_per_v) is input-referred; k_out (v1_per_v) is
        a coupling into v1 itself, which x_eq sees differentiated; c_y (xeq_dac_asym_mv) is half the
        difference between what the +Vref and the -Vref cycles integrate (switch charge, the drawn DAC's own
        capacitance), which the alternating y makes a period-2 term that the 4 kHz ripple does not share.
        Without c_y (the fit before 2026-12-25) that term was left in the residual, 1.3 mV rms at tt, and k_in
        and k_out read 4.8e-4 and 1.2e-3 with standard errors of 6.3e-3 and 1.2e-2: noise. With it the residual is
        4 to 5 uV rms and the standard errors about 2e-5 and 4e-5 (scratch runs at tt, 2026-12-25, design
        notes "Model bench: the supply fit"). Why two ripple terms and a 4 kHz ripple (scratch runs at tt,
        before integ1 was drawn): a single "x_eq per volt" read 3.1e-3 at 16 kHz and 0.68e-3 at 4 kHz, so the
        coupling is not flat in frequency and the 1 kHz of the specification's record cannot be read off a
        faster ripple as one number; 4 kHz (one period in 64 cycles) separates them. xeq_1k_per_v is what
        the fit predicts for x_eq at 1 kHz, per volt. The record's layout (PSR_* below) is that of psr.sp's
        sources.
  ron   tables of Ron against the gate's voltage (DR-5), input and DAC gates of both integrators.

Then the model (model/pulsdm_model.py) runs 2^20 cycles of a -6 dBFS tone at 50.05 Hz with this corner's
parameters and the SNDR code of model/sndr.py gives sndr_db over 0.5 .. 500 Hz.

Prints every parameter as "name = number"; exits non-zero, saying why, when an ngspice run fails, a result is
missing or a number is not finite. benches/agreement.py imports block_parameters(workdir, env).
"""
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.pulsdm_model import (A1, FS, K_BOLTZMANN, RON_GRID, VREF, ota_sigma_thermal, settling_error,  # noqa: E402
                                simulate, tone, volt_key)

TCLK = 1.0 / FS
NOISE_SEED = 20261224          # the model's noise draw (fixed: the SNDR figure is repeatable)
TONE_DBFS = -6.0
TONE_BIN = 205                 # 205 fs / 2^20 = 50.05 Hz: an odd number of cycles in the record
RECORD = 2 ** 20
COMP_OFFSET_3SIGMA_MV = 45.0   # the comparator's offset budget, sigma <= 15 mV (architecture, Budgets), at 3 sigma
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|Transient solution failed|doAnalyses:|[Tt]imestep too small"
                    r"|no such vector", re.M)
DECKS = ROOT / "benches" / "model"            # the plain decks, their shared include and start-up file
SWITCH_RON = ROOT / "benches" / "switch_ron.sp"
SWITCH_RON_END = ".control"                  # switch_ron.sp's circuit ends where its command block begins

# The record of psr.sp (its sources): 72 cycles, reset in cycles 0 and 1, y alternating from cycle 2, v1 read
# 100 ns before each P1 falls (P1 20 .. 1908 ns in a cycle).
PSR_CYCLES = 72
PSR_RESET = 2
PSR_SKIP = 4              # cycles of the record dropped while the CMFB and the bias settle after reset
PSR_SAMPLE = 1908e-9 - 100e-9


def psr_y(k):
    """The bench's decision in cycle k (from the first cycle after reset): +1, -1, +1, ..."""
    return 1 if (k - PSR_RESET) % 2 == 0 else -1


class BenchError(RuntimeError):
    """A block simulation failed or gave no usable result."""


# ---------------------------------------------------------------------------------------------------------
# Running ngspice

def run_deck(folder, name, env, includes, files=()):
    """Run benches/model/<name>.sp in folder/name/ (one ngspice thread) after writing the includes it names
    there ({file name: text}); return (log text, folder, seconds)."""
    d = pathlib.Path(folder) / name
    d.mkdir(parents=True, exist_ok=True)
    for f in files:
        (d / f).unlink(missing_ok=True)          # no result of an earlier run may pass for this one's
    (d / ".spiceinit").write_text((DECKS / "spiceinit").read_text())
    for f, text in includes.items():
        (d / f).write_text(text)
    t0 = time.time()
    with open(d / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", str(DECKS / f"{name}.sp")], cwd=d, stdout=log,
                            stderr=subprocess.STDOUT, env=env).returncode
    seconds = time.time() - t0
    out = (d / "run.log").read_text(errors="replace")
    m = FAILED.search(out)
    if rc != 0 or m:
        why = m.group(0).strip() if m else f"exit {rc}"
        raise BenchError(f"ngspice failed on deck {name} ({why}); see {d}/run.log")
    for f in files:
        if not (d / f).is_file() or (d / f).stat().st_size == 0:
            raise BenchError(f"deck {name} wrote no {f}; see {d}/run.log")
    return out, d, seconds


def echoed(log, key, deck, count=None):
    """Rows of numbers echoed as 'key n1 n2 ...' (all finite), or raise."""
    rows = []
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == key:
            try:
                vals = [float(v) for v in w[1:]]
            except ValueError:
                raise BenchError(f"deck {deck}: unreadable line '{line.strip()}'")
            if not all(math.isfinite(v) for v in vals):
                raise BenchError(f"deck {deck}: a number is not finite in '{line.strip()}'")
            rows.append(vals)
    if not rows or (count is not None and len(rows) != count):
        raise BenchError(f"deck {deck}: expected {count or 'some'} '{key}' lines, found {len(rows)}")
    return rows


def table(path, ncols):
    """wrdata output: rows of (x, y) pairs; returns the x column and every y column."""
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] < 2 * ncols or d.shape[0] < 2 or not np.all(np.isfinite(d)):
        raise BenchError(f"{path}: {d.shape} is not {ncols} finite columns")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


# ---------------------------------------------------------------------------------------------------------
# Capacitors, as $SIGNOFF_NETLIST connects them

def netlist_capacitors(netlist):
    """{(cell, a, b): [(w, l, mult), ...]} for every cap_mim_m3_1 of pulsdm_integ1 and pulsdm_integ2."""
    lines, cur, caps = [], None, {}
    for raw in pathlib.Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
        elif w[0].lower() == ".ends":
            cur = None
        elif cur in ("pulsdm_integ1", "pulsdm_integ2") and len(w) > 3 and w[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            kv = {k.lower(): v for k, v in (t.split("=", 1) for t in w[4:] if "=" in t)}
            mult = float(kv.get("m", 1)) * float(kv.get("mf", 1))
            key = (cur,) + tuple(sorted((w[1].lower(), w[2].lower())))
            caps.setdefault(key, []).append((float(kv["w"]), float(kv["l"]), mult))
    return caps


CAP_GROUPS = {   # capacitor: the P-side and N-side node pairs that hold it
    "cs1": [("pulsdm_integ1", "lp", "rp"), ("pulsdm_integ1", "ln", "rn")],
    "ci1": [("pulsdm_integ1", "outp", "sp"), ("pulsdm_integ1", "outn", "sn")],
    "cs2": [("pulsdm_integ2", "lp", "rp"), ("pulsdm_integ2", "ln", "rn")],
    "cd2": [("pulsdm_integ2", "dp", "rp"), ("pulsdm_integ2", "dn", "rn")],
    "ci2": [("pulsdm_integ2", "outp", "sp"), ("pulsdm_integ2", "outn", "sn")],
}


def capacitor_units(caps):
    """The distinct (w, l) units of the groups, and each group's units per side."""
    units, groups = [], {}
    for name, keys in CAP_GROUPS.items():
        sides = []
        for key in keys:
            if key not in caps:
                raise BenchError(f"no cap_mim_m3_1 between {key[1]} and {key[2]} in {key[0]} of $SIGNOFF_NETLIST")
            sides.append(caps[key])
            for w, l, _ in caps[key]:
                if (w, l) not in units:
                    units.append((w, l))
        groups[name] = sides
    return units, groups


# ---------------------------------------------------------------------------------------------------------
# The includes that the decks name, written beside each run

def signoff_includes(header, netlist):
    """header.inc and netlist.inc: signoff's header and netlist of this corner, by their paths."""
    return {"header.inc": f".include {header}\n", "netlist.inc": f".include {netlist}\n"}


def probe_include(units):
    """ota_probes.inc: nprb, and one MIM unit of each (w, l) with its 1 V AC source VPRBk."""
    lines = ["* one cap_mim_m3_1 unit of each size in the integrators of $SIGNOFF_NETLIST (written by model_bench.py)",
             f".csparam nprb = {len(units)}"]
    for k, (w, l) in enumerate(units):
        lines += [f"XPRB{k} prb{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1", f"VPRB{k} prb{k} 0 DC 0 AC 1"]
    return "\n".join(lines) + "\n"


def switch_ron_circuit():
    """switch_ron_circuit.inc: benches/switch_ron.sp up to its command block, unchanged."""
    text = SWITCH_RON.read_text()
    i = text.find(SWITCH_RON_END)
    if i < 0:
        raise BenchError(f"{SWITCH_RON}: no command block to end its circuit at")
    return text[:i]


# ---------------------------------------------------------------------------------------------------------
# From the decks' results to the model's parameters

def fit_noise(f, s, ota):
    """S(f) = S_th + K / f^alpha over 0.3 Hz .. 300 kHz (log-spaced points, equal weight in log S);
    NBW = pi/2 times the frequency above 100 kHz where S - K/f^alpha first falls below S_th / 2."""
    s2 = s ** 2
    m = (f >= 0.3) & (f <= 3e5)
    if m.sum() < 10 or np.any(s2[m] <= 0):
        raise BenchError(f"{ota}: noise spectrum unusable over 0.3 Hz .. 300 kHz")
    lf, ls = np.log(f[m]), np.log(s2[m])

    def resid(q):
        return np.log(np.exp(q[0]) + np.exp(q[1] - q[2] * lf)) - ls

    q0 = [math.log(s2[m][-1]), math.log(s2[m][0] * f[m][0]), 1.0]
    sol = least_squares(resid, q0, bounds=([-120, -120, 0.5], [0, 0, 2.0]))
    s_th, k, alpha = math.exp(sol.x[0]), math.exp(sol.x[1]), float(sol.x[2])
    rest = s2 - k / f ** alpha
    hi = np.flatnonzero((f > 1e5) & (rest < 0.5 * s_th))
    if hi.size == 0:
        raise BenchError(f"{ota}: the thermal plateau of the noise spectrum never falls 3 dB below 1 GHz")
    i = hi[0]             # the -3 dB corner, interpolated in log f between the grid's points
    f3 = f[i] if (f[i - 1] <= 1e5 or rest[i - 1] <= 0.5 * s_th) else math.exp(
        math.log(f[i - 1]) + math.log(f[i] / f[i - 1]) * (rest[i - 1] - 0.5 * s_th) / (rest[i - 1] - rest[i]))
    fit_err_db = 10 * float(np.sqrt(np.mean(sol.fun ** 2))) / math.log(10)
    corner = (k / s_th) ** (1.0 / alpha) if s_th > 0 else float("inf")
    flicker_inband = k * ((500.0 ** (1 - alpha) - 0.5 ** (1 - alpha)) / (1 - alpha) if abs(alpha - 1) > 1e-9
                          else math.log(1000.0))
    return {f"{ota}_noise_thermal_nv": math.sqrt(s_th) * 1e9, f"{ota}_flicker_1hz_nv": math.sqrt(k) * 1e9,
            f"{ota}_flicker_alpha": alpha, f"{ota}_flicker_corner_hz": corner,
            f"{ota}_nbw_mhz": 0.5 * math.pi * f3 / 1e6,
            f"{ota}_noise_fit_rms_db": fit_err_db, f"{ota}_flicker_inband_uv": math.sqrt(flicker_inband) * 1e6}


def swing(points, a0, col):
    """Differential level where the gain first falls 6 dB below a0, walking out from 0, on each side
    (linear interpolation in dB between levels); the smaller side."""
    out = []
    for sgn in (1, -1):
        pts = sorted((abs(p[0]), p[col]) for p in points if p[0] * sgn > 0)
        prev = (0.0, a0)
        found = None
        for lv, g in pts:
            if g < a0 - 6.0:
                found = prev[0] + (lv - prev[0]) * (prev[1] - (a0 - 6.0)) / (prev[1] - g)
                break
            prev = (lv, g)
        if found is None:
            raise BenchError(f"the gain never fell 6 dB below {a0:.2f} dB up to {pts[-1][0] if pts else 0} V")
        out.append(found)
    return min(out)


def comp_thresholds(t, q, vdd, span):
    """(offset, hysteresis) in mV from a ramp -span .. +span .. -span (mV), or None if a threshold lies outside."""
    k = np.arange(62)
    ts = 50e-9 + k * 100e-9
    d = np.interp(ts + 45e-9, t, q) > vdd / 2

    def ramp(x):
        return np.interp(x, [0, 0.2e-6, 3.2e-6, 6.2e-6], [-span, -span, span, -span])
    up = [i for i in range(1, 62) if 0.2e-6 < ts[i] <= 3.2e-6]
    dn = [i for i in range(1, 62) if 3.2e-6 < ts[i] <= 6.2e-6]
    if d[up[0] - 1]:
        return None
    iu = next((i for i in up if d[i]), None)
    if iu is None or not d[dn[0] - 1]:
        return None
    idn = next((i for i in dn if not d[i]), None)
    if idn is None:
        return None
    vu = 0.5 * (ramp(ts[iu]) + ramp(ts[iu - 1]))
    vd = 0.5 * (ramp(ts[idn]) + ramp(ts[idn - 1]))
    return 0.5 * (vu + vd), vu - vd


def block_parameters(workdir, env, supply=True):
    """Run the block simulations of this corner (env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
    SIGNOFF_TEMP, ...) in workdir and return the model's parameters, by the names and units printed.
    supply=False leaves out the psr deck and sets the two supply couplings to 0: for a caller whose model runs
    have no ripple, where those two parameters multiply zero (benches/agreement.py)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        raise BenchError(f"signoff's environment is incomplete: {e}")
    env = dict(env)
    p = {"temp_c": temp}
    secs = {}

    # ---- ota ----
    units, groups = capacitor_units(netlist_capacitors(netlist))
    inc = signoff_includes(header, netlist)
    log, d, secs["ota"] = run_deck(workdir, "ota", env, dict(inc, **{"ota_probes.inc": probe_include(units)}),
                                   files=("noise1.txt", "noise2.txt"))
    vcmi, vocm, ib1, ib2 = echoed(log, "op", "ota", 1)[0]
    od1, od2, cm1, cm2, sc1, sc2 = echoed(log, "op2", "ota", 1)[0]
    p.update(vcmi_v=vcmi, vocm_v=vocm, out_cm1_v=cm1, out_cm2_v=cm2)
    # a held SC circuit can converge to a false operating point: refuse one that is not the running circuit's
    sane = (0.1 < vcmi < vdd - 0.3 and abs(vocm - vdd / 2) < 0.3 and 0.1 < min(ib1, ib2) and max(ib1, ib2) < vdd
            and abs(cm1 - vocm) < 0.05 and abs(cm2 - vocm) < 0.05 and abs(od1) < 0.01 and abs(od2) < 0.01
            and abs(sc1 - vcmi) < 0.01 and abs(sc2 - vcmi) < 0.01)
    if not sane:
        raise BenchError(f"ota: false operating point (VCMI {vcmi:.4f}, VOCM {vocm:.4f}, IB {ib1:.4f} {ib2:.4f}, "
                         f"output CM {cm1:.4f} {cm2:.4f}, vod {od1:.4g} {od2:.4g}); see {d}/run.log")
    a10, a20 = echoed(log, "gain0", "ota", 1)[0]
    pts = echoed(log, "gainpt", "ota")
    p["ota1_gain_db"], p["ota2_gain_db"] = a10, a20
    p["v1_swing_v"], p["v2_swing_v"] = swing(pts, a10, 1), swing(pts, a20, 2)
    w = 2 * math.pi * 1e6
    probes = echoed(log, "probe", "ota", len(units))
    if [int(round(k)) for k, _ in probes] != list(range(len(units))):
        raise BenchError(f"ota: the MIM probes were not echoed as 0 .. {len(units) - 1}; see {d}/run.log")
    unit_pf = [-v / w * 1e12 for _, v in probes]     # I = j w C V, V = 1
    if min(unit_pf) <= 0:
        raise BenchError(f"ota: a MIM probe read {min(unit_pf)} pF")
    for name, sides in groups.items():
        vals = [sum(unit_pf[units.index((wd, ln))] * m for wd, ln, m in side) for side in sides]
        p[f"{name}_pf"] = 0.5 * (vals[0] + vals[1])
    for k, key in ((1, "inj1"), (2, "inj2")):
        vsr, vsi, vor, voi = echoed(log, key, "ota", 1)[0]
        vs, vo = complex(vsr, vsi), complex(vor, voi)
        ctot = (1.0 / vs) / (1j * w)
        p[f"cp{k}_pf"] = (ctot - p[f"ci{k}_pf"] * 1e-12 * (1 - vo / vs)).real * 1e12
    for k in (1, 2):
        f, (s,) = table(d / f"noise{k}.txt", 1)
        p.update(fit_noise(f, s, f"ota{k}"))

    # ---- comp ----
    log, d, secs["comp"] = run_deck(workdir, "comp", env, inc, files=("comp.txt",))
    dat = np.loadtxt(d / "comp.txt", ndmin=2)
    if dat.shape[1] < 4 or dat[-1, 0] < 6.2e-6 or not np.all(np.isfinite(dat)):
        raise BenchError(f"comp: comp.txt does not cover the ramps; see {d}/run.log")
    fine = comp_thresholds(dat[:, 0], dat[:, 1], vdd, 1.2)
    coarse = comp_thresholds(dat[:, 2], dat[:, 3], vdd, 45.0)
    if coarse is None:
        raise BenchError("comp: a threshold lies outside the coarse ramp (+-45 mV)")
    off, hyst = fine if fine is not None else coarse
    p.update(comp_offset_mv=off, comp_hyst_mv=hyst, comp_offset_coarse_mv=coarse[0], comp_hyst_coarse_mv=coarse[1],
             comp_fine_ramp=1.0 if fine is not None else 0.0)

    # ---- psr ----
    if not supply:
        p.update(xeq_per_v=0.0, v1_per_v=0.0)
    else:
        log, d, secs["psr"] = run_deck(workdir, "psr", env, inc, files=("psr.txt",))
        dat = np.loadtxt(d / "psr.txt", ndmin=2)
        t, v1, vd = dat[:, 0], dat[:, 1], dat[:, 3]
        if t[-1] < PSR_CYCLES * TCLK * 0.999 or not np.all(np.isfinite(dat)):
            raise BenchError(f"psr: psr.txt does not cover {PSR_CYCLES} cycles; see {d}/run.log")
        ks = np.arange(PSR_RESET, PSR_CYCLES)
        ts = ks * TCLK + PSR_SAMPLE
        v1s = np.interp(ts, t, v1)
        r = np.interp(ts, t, vd) - vdd
        rmid = np.interp(ts + TCLK / 2, t, vd) - vdd
        y = np.array([psr_y(k) for k in ks])
        xeq = (v1s[1:] - v1s[:-1]) / A1 + y[:-1] * VREF
        m = np.column_stack([np.ones(xeq.size), np.arange(xeq.size), rmid[:-1], (r[1:] - r[:-1]) / A1,
                             y[:-1]])[PSR_SKIP:]
        c, *_ = np.linalg.lstsq(m, xeq[PSR_SKIP:], rcond=None)
        res = xeq[PSR_SKIP:] - m @ c
        cov = np.linalg.inv(m.T @ m) * float(res @ res) / (m.shape[0] - m.shape[1])     # least-squares covariance
        p.update(xeq_per_v=c[2], v1_per_v=c[3], xeq_offset_mv=c[0] * 1e3, xeq_dac_asym_mv=c[4] * 1e3,
                 xeq_fit_rms_uv=float(res.std()) * 1e6,
                 xeq_per_v_stderr=math.sqrt(cov[2, 2]), v1_per_v_stderr=math.sqrt(cov[3, 3]))
        # what design review DR-1's record (x_eq's 1 kHz part) would read per volt of VDD ripple
        ph = 2 * math.pi * 1e3 * TCLK
        x1k = abs(c[2] + c[3] * (np.exp(1j * ph) - 1) / A1)
        p.update(xeq_1k_per_v=x1k, psrr_1k_db=-20 * math.log10(x1k))

    # ---- ron ----
    log, d, secs["ron"] = run_deck(workdir, "ron", env, dict(inc, **{"switch_ron_circuit.inc": switch_ron_circuit()}),
                                   files=("ron1.txt", "ron2.txt"))
    vx, (r1a, r1b, r1c, r1d, r2a, r2b, r2c) = table(d / "ron1.txt", 7)
    vx2, (q1a, q1b, q1c, q1d, q2a, q2b, q2c, q2d, q2e, q2f) = table(d / "ron2.txt", 10)
    if vx.size != vx2.size or abs(vx[0] - 0.3) > 1e-6 or abs(vx[-1] - 1.5) > 1e-6:
        raise BenchError("ron: the sweeps do not cover 0.3 .. 1.5 V")

    def at(curve, v):
        return float(np.interp(v, vx, curve)) / 1e3

    for v in RON_GRID:
        p[f"ron1_in_{volt_key(v)}_kohm"] = max(at(c_, v) for c_ in (r1a, r1c, q1a, q1c))
        p[f"ron2_in_{volt_key(v)}_kohm"] = max(at(c_, v) for c_ in (q2d, q2f))
    p["ron1_dac_hi_kohm"] = max(at(r1b, 1.5), at(q1d, 1.5))
    p["ron1_dac_lo_kohm"] = max(at(r1d, 0.3), at(q1b, 0.3))
    p["ron2_dac_hi_kohm"] = max(at(r2a, 1.5), at(q2c, 1.5))
    p["ron2_dac_lo_kohm"] = max(at(r2c, 0.3), at(q2a, 0.3))
    p["ron2_sh_kohm"] = at(q2e, 0.9)
    p["ron2_dsh_kohm"] = max(at(r2b, 0.9), at(q2b, 0.9))
    p["ron_max_kohm"] = max(float(np.max(c_)) for c_ in (r1a, r1b, r1c, r1d, r2a, r2b, r2c, q1a, q1b, q1c, q1d,
                                                         q2a, q2b, q2c, q2d, q2e, q2f)) / 1e3
    p["settle_eps_max"] = float(np.max(settling_error(p["ron_max_kohm"], p["cs1_pf"])))

    # ---- derived in-band figures (differential, 0.5 .. 500 Hz), each at its own integrator's input (integrator
    # 2's at v1, where integrator 1's gain shapes it away in band): the noise budget's lines ----
    kt = K_BOLTZMANN * (temp + 273.15)
    osr = FS / 2 / (500.0 - 0.5)
    p["ktc_cs1_uv"] = math.sqrt(4 * kt / (p["cs1_pf"] * 1e-12) / osr) * 1e6
    p["ktc2_at_v1_uv"] = math.sqrt((4 * kt / (p["cs2_pf"] * 1e-12) + 4 * kt * p["cd2_pf"] * 1e-12
                                    / (p["cs2_pf"] * 1e-12) ** 2) / osr) * 1e6
    for ota in ("ota1", "ota2"):
        p[f"{ota}_thermal_inband_uv"] = ota_sigma_thermal(p, ota) / math.sqrt(osr) * 1e6
    for k, v in secs.items():
        p[f"sim_{k}_s"] = v
    bad = [k for k, v in p.items() if not math.isfinite(v)]
    if bad:
        raise BenchError(f"parameters not finite: {', '.join(bad)}")
    return p


def main():
    t0 = time.time()
    from model.sndr import sndr_db
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        params = block_parameters(workdir, dict(os.environ))
    except (BenchError, OSError, ValueError) as e:
        print(f"model: {type(e).__name__}: {e}", flush=True)
        sys.exit(1)
    for k, v in params.items():
        print(f"{k} = {v:.6g}")
    t1 = time.time()
    f0 = TONE_BIN * FS / RECORD
    x = tone(RECORD, TONE_DBFS, f0)
    # The comparator's offset: this run simulates the nominal draw only (a deck is one sample and benches share
    # no results), so the model is also run with the budget's 3 sigma offset of either sign, and sndr_db is
    # the worst of the three (design review B-3); the comp_offset row shows the samples within that budget.
    offsets = [("nominal", params["comp_offset_mv"]), ("p3sigma", COMP_OFFSET_3SIGMA_MV),
               ("m3sigma", -COMP_OFFSET_3SIGMA_MV)]
    try:
        runs = {}
        for name, off in offsets:
            q = dict(params, comp_offset_mv=off)
            runs[name] = sndr_db(simulate(q, x, seed=NOISE_SEED, noise=True), fs=FS, band=(0.5, 500.0), f0=f0)
        s0 = sndr_db(simulate(params, x, seed=NOISE_SEED, noise=False), fs=FS, band=(0.5, 500.0), f0=f0)
    except ValueError as e:
        print(f"model: the SNDR code refused the model's bitstream: {e}", flush=True)
        sys.exit(1)
    s = min(runs.values())
    if not (all(math.isfinite(v) for v in runs.values()) and math.isfinite(s0)):
        print("model: sndr_db is not finite", flush=True)
        sys.exit(1)
    print(f"tone_hz = {f0:.6g}")
    print(f"sndr_noiseless_db = {s0:.4f}")
    print(f"comp_offset_3sigma_mv = {COMP_OFFSET_3SIGMA_MV:.6g}")
    for name, _ in offsets:
        print(f"sndr_offset_{name}_db = {runs[name]:.4f}")
    print(f"model_s = {time.time() - t1:.3g}")
    print(f"bench_s = {time.time() - t0:.3g}")
    print(f"sndr_db = {s:.4f}", flush=True)


if __name__ == "__main__":
    main()
