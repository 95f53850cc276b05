"""pulsdm behavioural model: the Boser-Wooley loop of the architecture with the blocks' measured non-idealities.

Values are differential volts (Vref = 1.2 V, full scale +-1.2 V peak); the input record x is in full-scale
units (x = 1 is +1.2 V differential), as model/ideal.py and benches/agreement.py pass it. Both integrators
delay:

    v1[n+1] = clip(p1 v1[n] + g1 a1 u1[n],  v1_swing)      u1 = x_s - y_s + e1 + k_in r[n]
    v2[n+1] = clip(p2 v2[n] + g2 a2 u2[n],  v2_swing)      u2 = v1_s + k_out r[n] + e2 - b y_s2
    y[n]    = +1 if v2[n] >= V_os - y[n-1] V_h / 2 else -1          (V_os offset, V_h hysteresis)

a1 = Cs1/Ci1 = 0.2, a2 = 0.5, a2 b = 0.2 (the architecture's coefficients). Each term, and the block simulation
that gives its parameter (benches/model_bench.py), is below.

Finite OTA gain A, charge conservation at the summing node (summing-node capacitance Cp), stray-insensitive
integrator, sampling in phase 1, integrating in phase 2 (the leaky-integrator form g z^-1/(1 - p z^-1) of
R. Schreier and G. C. Temes, "Understanding Delta-Sigma Data Converters", on finite op-amp gain):

    D = 1 + (Ci + Cs + Cp)/(A Ci),    p = (1 + (Ci + Cp)/(A Ci)) / D,    g = 1 / D

so that to first order p = 1 - Cs/(A Ci) (the leak) and g = 1 - (1 + (Cs + Cp)/Ci)/A (the gain error).

Clipping: the integrator's output is held at +-swing, the differential level at which the OTA's incremental
gain in its integrating configuration has fallen 6 dB from its value at the output common mode (beyond it the
gain falls about 10 dB for every further 0.1 V). Hard clipping at the op-amp's swing as in P. Malcovati et al.,
"Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE Trans. Circuits Syst. I, 2003.

kT/C noise, every sampling capacitor in both phases, kT/C per side per phase, so 2 kT/C differential a phase
and 4 kT/C a cycle: e1 gets 4 kT/Cs1; e2 (integrator 2's input, in volts of v1) gets 4 kT/Cs2 + 4 kT Cd2/Cs2^2
(the DAC capacitor's charge noise over Cs2).

OTA noise (an ESTIMATE: ngspice has no periodic noise analysis): the .noise spectrum of each OTA's summing
node, differential, in its integrator held in phase 2, fitted as S(f) = S_th + K / f^alpha. A slow input
noise acts on the charge like an offset, so it adds 1:1 to the integrator's input. Flicker: a seeded sequence
shaped in frequency to K / f^alpha. Thermal: white samples of variance S_th * NBW, the noise bandwidth of the
closed loop (pi/2 times the -3 dB corner of the spectrum's thermal plateau), taken once a cycle at the end of
phase 2, when the charge is fixed.

Supply coupling: r[n] is the VDD ripple (V) at cycle n. k_in (xeq_per_v) adds to integrator 1's input; k_out
(v1_per_v) moves the v1 that integrator 2 samples without changing integrator 1's charge (an output coupling,
which the equivalent input x_eq of design review DR-1 sees as k_out (r[n+1] - r[n]) / a1).

Sampling switches (DR-5): a plate charged through on-resistance Ron for the phase's time t settles to within
eps = exp(-t / (Ron C)) of its target; x_s = x + eps_in(x) (Y[n-1] - x), y_s = Y + eps_dac (x_s - Y) on Cs1,
and likewise on Cs2 (input and plate-shorting switches) and Cd2 (DAC and shorting switches).

No global state: everything comes from `params` (the names and units the model bench prints) and the seed.
"""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23      # J/K
VREF = 1.2                      # V, differential reference (VREFP - VREFN)
A1, A2, A2B = 0.2, 0.5, 0.2     # loop coefficients (architecture, "Loop")
B = A2B / A2                    # integrator 2's DAC weight, b = 0.4
FS = 256e3                      # Hz, clock
T_PHASE = 1.49e-6               # s, shortest phase: 40 % CLK duty less the non-overlap (design review, corrections)
RON_GRID = [round(0.3 + 0.1 * k, 1) for k in range(13)]     # V, where the on-resistance tables are printed


def volt_key(v):
    """'0p3' for 0.3 V: the suffix of a table entry's name."""
    return f"{v:.1f}".replace(".", "p")


def integrator_coefficients(gain_db, cs, ci, cp):
    """(p, g) of a delaying SC integrator whose OTA has DC gain gain_db (dB); capacitances in any one unit."""
    a = 10.0 ** (gain_db / 20.0)
    d = 1.0 + (ci + cs + cp) / (a * ci)
    return (1.0 + (ci + cp) / (a * ci)) / d, 1.0 / d


def settling_error(ron_kohm, c_pf, t_phase=T_PHASE):
    """eps = exp(-t / (Ron C)): what is left of a plate's step after a phase through Ron."""
    tau = np.asarray(ron_kohm, dtype=float) * 1e3 * c_pf * 1e-12
    return np.exp(-t_phase / np.maximum(tau, 1e-30))


def ron_curve(params, prefix):
    """The on-resistance table `prefix`_<v>_kohm as (volts, kohm) arrays."""
    return np.array(RON_GRID), np.array([params[f"{prefix}_{volt_key(v)}_kohm"] for v in RON_GRID])


def input_settling(params, xv):
    """eps_in per sample for an input record xv (differential volts): each side's gate at 0.9 +- xv/2, the
    mean of the two sides' errors (a differential error)."""
    grid, ron = ron_curve(params, "ron1_in")
    cs1 = params["cs1_pf"]
    ep = settling_error(np.interp(0.9 + 0.5 * xv, grid, ron), cs1)
    en = settling_error(np.interp(0.9 - 0.5 * xv, grid, ron), cs1)
    return 0.5 * (ep + en)


def ota_sigma_thermal(params, ota):
    """Per-sample rms (V) of an OTA's thermal noise sampled once a cycle: sqrt(S_th * NBW)."""
    s_th = (params[f"{ota}_noise_thermal_nv"] * 1e-9) ** 2
    return math.sqrt(s_th * params[f"{ota}_nbw_mhz"] * 1e6)


def flicker_sequence(rng, n, k_v2, alpha, fs=FS):
    """n samples whose one-sided PSD is k_v2 / f^alpha (V^2/Hz) at every FFT bin but DC.

    With X[k] = sqrt(S(f_k) fs n / 2) (g1 + j g2)/sqrt(2) and x = irfft(X), the periodogram 2|X|^2/(fs n)
    has the expected value S(f_k)."""
    if k_v2 <= 0.0 or n < 4:
        return np.zeros(n)
    f = np.fft.rfftfreq(n, 1.0 / fs)
    s = np.zeros_like(f)
    s[1:] = k_v2 / f[1:] ** alpha
    spec = np.sqrt(s * fs * n / 2.0) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / math.sqrt(2.0)
    if n % 2 == 0:
        spec[-1] = spec[-1].real * math.sqrt(2.0)      # the Nyquist bin is real
    return np.fft.irfft(spec, n)


def noise_sources(params, n, rng):
    """(e1, e2): the noise at integrator 1's input and integrator 2's input (V, differential), n cycles."""
    kt = K_BOLTZMANN * (params["temp_c"] + 273.15)
    cs1, cs2, cd2 = params["cs1_pf"] * 1e-12, params["cs2_pf"] * 1e-12, params["cd2_pf"] * 1e-12
    ktc1 = math.sqrt(4.0 * kt / cs1)
    ktc2 = math.sqrt(4.0 * kt / cs2 + 4.0 * kt * cd2 / cs2 ** 2)
    e = []
    for ota, ktc in (("ota1", ktc1), ("ota2", ktc2)):
        k_fl = (params[f"{ota}_flicker_1hz_nv"] * 1e-9) ** 2
        white = math.hypot(ktc, ota_sigma_thermal(params, ota))
        e.append(white * rng.standard_normal(n) + flicker_sequence(rng, n, k_fl, params[f"{ota}_flicker_alpha"]))
    return e[0], e[1]


def simulate(params, x, seed=0, noise=True, ripple=None):
    """Bitstream y (+1/-1, int8) of the modulator for the input record x (full-scale units), from reset
    (v1 = v2 = 0, last decision +1). ripple: VDD ripple in volts, one value a cycle (default none)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    xv = VREF * x
    r = np.zeros(n) if ripple is None else np.asarray(ripple, dtype=float)
    if r.size != n:
        raise ValueError(f"ripple has {r.size} samples for an input of {n}")
    rng = np.random.default_rng(seed)
    e1, e2 = noise_sources(params, n, rng) if noise else (np.zeros(n), np.zeros(n))

    p1, g1 = integrator_coefficients(params["ota1_gain_db"], params["cs1_pf"], params["ci1_pf"], params["cp1_pf"])
    p2, g2 = integrator_coefficients(params["ota2_gain_db"], params["cs2_pf"], params["ci2_pf"], params["cp2_pf"])
    sw1, sw2 = params["v1_swing_v"], params["v2_swing_v"]
    off, half_h = params["comp_offset_mv"] * 1e-3, 0.5 * params["comp_hyst_mv"] * 1e-3

    # Switch settling (see the module's docstring), folded into per-sample arrays and constants:
    #   u1 = (1 - eps_dac) (x_s - Y),  x_s = (1 - eps_in) x + eps_in Vref y[n-1]
    #   u2 = (1 - eps2_in)(1 - eps2_sh) v1 - (1 - eps2_dac) b Vref (y[n] - eps2_dsh y[n-1])
    eps_in = input_settling(params, xv)
    eps_dac = float(np.mean(settling_error([params["ron1_dac_hi_kohm"], params["ron1_dac_lo_kohm"]], params["cs1_pf"])))
    grid, ron2 = ron_curve(params, "ron2_in")
    inside = np.abs(grid - 0.9) <= 0.5 * sw1 + 1e-9
    eps2_in = float(settling_error(ron2[inside].max() if inside.any() else ron2.max(), params["cs2_pf"]))
    eps2_sh = float(settling_error(params["ron2_sh_kohm"], params["cs2_pf"]))
    eps2_dac = float(np.mean(settling_error([params["ron2_dac_hi_kohm"], params["ron2_dac_lo_kohm"]],
                                            params["cd2_pf"])))
    eps2_dsh = float(settling_error(params["ron2_dsh_kohm"], params["cd2_pf"]))

    k1 = g1 * A1
    ax = (k1 * ((1.0 - eps_dac) * (1.0 - eps_in) * xv + e1 + params["xeq_per_v"] * r)).tolist()
    bx = (k1 * (1.0 - eps_dac) * eps_in * VREF).tolist()
    c1 = k1 * (1.0 - eps_dac) * VREF
    k2 = g2 * A2
    gin2 = k2 * (1.0 - eps2_in) * (1.0 - eps2_sh)
    a2n = (k2 * (e2 + (1.0 - eps2_in) * (1.0 - eps2_sh) * params["v1_per_v"] * r)).tolist()
    c2 = k2 * (1.0 - eps2_dac) * B * VREF
    c2p = c2 * eps2_dsh

    y = np.empty(n, dtype=np.int8)
    v1 = v2 = 0.0
    yp = 1
    for i in range(n):
        yn = 1 if v2 >= off - half_h * yp else -1
        y[i] = yn
        nv1 = p1 * v1 + ax[i] + bx[i] * yp - c1 * yn
        nv2 = p2 * v2 + gin2 * v1 + a2n[i] - c2 * yn + c2p * yp
        v1 = sw1 if nv1 > sw1 else (-sw1 if nv1 < -sw1 else nv1)
        v2 = sw2 if nv2 > sw2 else (-sw2 if nv2 < -sw2 else nv2)
        yp = yn
    return y


def tone(n, amplitude_dbfs, f0, fs=FS):
    """n samples of a sine at amplitude_dbfs (0 dBFS = full scale peak) and f0 Hz, in full-scale units."""
    return 10.0 ** (amplitude_dbfs / 20.0) * np.sin(2.0 * np.pi * f0 * np.arange(n) / fs)


def ideal_params():
    """Parameters of an ideal loop (huge gain, no clipping in range, no offset, no noise, ideal switches):
    for checking that the model reduces to the architecture's loop."""
    p = {"ota1_gain_db": 300.0, "ota2_gain_db": 300.0, "cs1_pf": 1.0, "ci1_pf": 5.0, "cp1_pf": 0.0,
         "cs2_pf": 0.5, "ci2_pf": 1.0, "cd2_pf": 0.2, "cp2_pf": 0.0, "v1_swing_v": 100.0, "v2_swing_v": 100.0,
         "comp_offset_mv": 0.0, "comp_hyst_mv": 0.0, "temp_c": 27.0,
         "ota1_noise_thermal_nv": 0.0, "ota1_flicker_1hz_nv": 0.0, "ota1_flicker_alpha": 1.0, "ota1_nbw_mhz": 1.0,
         "ota2_noise_thermal_nv": 0.0, "ota2_flicker_1hz_nv": 0.0, "ota2_flicker_alpha": 1.0, "ota2_nbw_mhz": 1.0,
         "xeq_per_v": 0.0, "v1_per_v": 0.0, "ron1_dac_hi_kohm": 0.0, "ron1_dac_lo_kohm": 0.0,
         "ron2_sh_kohm": 0.0, "ron2_dac_hi_kohm": 0.0, "ron2_dac_lo_kohm": 0.0, "ron2_dsh_kohm": 0.0}
    for v in RON_GRID:
        p[f"ron1_in_{volt_key(v)}_kohm"] = 0.0
        p[f"ron2_in_{volt_key(v)}_kohm"] = 0.0
    return p
