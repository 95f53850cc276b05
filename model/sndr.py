"""SNDR of a modulator's output record over a band.

    X[k]   = FFT(w[n] x[n])                      w: scipy window (default Hann), record of N samples
    P[k]   = |X[k]|^2                            one-sided power spectrum (a common scale cancels)
    band   = { k : f_lo <= k fs / N <= f_hi }     0.5 Hz to 500 Hz for pulsdm (OSR 256 at 256 kHz)
    S      = sum of P[k] over the tone's bins    the tone at k0 (largest in-band bin unless f0 is given),
                                                 k0 - span .. k0 + span (the window's main lobe and a margin)
    N+D    = sum of P[k] over the rest of band   noise and every harmonic that falls in the band
    SNDR   = 10 log10(S / (N+D))

Tone and noise are windowed alike, so the window's noise bandwidth cancels in the ratio. The band's lower
edge must lie above the window's DC lobe: a record is refused unless its bin width is at most f_lo / 2
(pulsdm: 2^20 samples at 256 kHz give 0.244 Hz against 0.5 Hz).

The estimate that the specification checks the design against (J. Reiss, "How Sigma Delta Modulators achieve
high performance (and why they aren't even better)", section "SNR for a 2nd Order Sigma Delta Modulator"):

    SNR = 20 log10(A/V) + 6.02 b + 15.05 r - 11.14,         r = log2(OSR)

takes the quantiser step as q = 2V / 2^b. The reference's exact step, q = 2V / (2^b - 1), gives

    SNR_exact = 20 log10(A/V) + 20 log10(2^b - 1) + 15.05 r - 11.14

which is 6.02 dB lower at b = 1 (design review DR-6).
"""
import math

import numpy as np
from scipy.signal import get_window

FS = 256e3                 # pulsdm's clock (Hz)
BAND = (0.5, 500.0)        # the specification's band (Hz)
RECORD = 2 ** 20           # the model's record (architecture, run-time budget)


class BitstreamError(ValueError):
    """A record that is not a whole 1-bit stream: the SNDR code refuses it rather than guess."""


def check_bitstream(bits, length=RECORD):
    """Return the record as +-1 floats; refuse a truncated record or any value but the two levels.

    A 1-bit stream is coded 0/1 (DOUT) or -1/+1 (the loop's y); a mix of codes, or any other value, is refused,
    as is a record of another length than `length` (None accepts any length)."""
    b = np.asarray(bits)
    if b.ndim != 1:
        raise BitstreamError(f"bitstream must be one-dimensional, got shape {b.shape}")
    if length is not None and b.size != length:
        raise BitstreamError(f"bitstream truncated or padded: {b.size} samples where the record holds {length}")
    if not np.all(np.isfinite(b)):
        raise BitstreamError("bitstream holds a value that is not a finite number")
    levels = set(np.unique(b).tolist())
    if levels <= {0, 1}:
        return 2.0 * b.astype(float) - 1.0
    if levels <= {-1, 1}:
        return b.astype(float)
    bad = sorted(levels - ({0, 1} if levels & {0} else {-1, 1}))
    raise BitstreamError(f"bitstream holds values other than 0 and 1 (or -1 and +1): {bad[:5]}")


def spectrum(x, fs=FS, window="hann"):
    """One-sided power spectrum of a windowed record: (frequencies in Hz, P[k])."""
    x = np.asarray(x, dtype=float)
    w = get_window(window, x.size, fftbins=True)
    p = np.abs(np.fft.rfft(w * x)) ** 2
    f = np.arange(p.size) * fs / x.size
    return f, p


def sndr_of_record(x, fs=FS, band=BAND, f0=None, window="hann", span=2):
    """SNDR (dB) of any sampled record x over band, the tone at f0 (or the largest in-band bin)."""
    x = np.asarray(x, dtype=float)
    f_lo, f_hi = band
    if not (0 < f_lo < f_hi <= fs / 2):
        raise ValueError(f"band {band} does not lie inside 0 .. fs/2 = {fs / 2}")
    if fs / x.size > f_lo / 2:
        raise ValueError(f"record of {x.size} samples: bin width {fs / x.size:.4g} Hz is too coarse for a band "
                         f"from {f_lo} Hz (needs at most {f_lo / 2} Hz)")
    f, p = spectrum(x, fs, window)
    inband = (f >= f_lo) & (f <= f_hi)
    k_band = np.flatnonzero(inband)
    if f0 is None:
        k0 = int(k_band[np.argmax(p[k_band])])
    else:
        k0 = int(round(f0 * x.size / fs))
        if not inband[k0]:
            raise ValueError(f"tone at {f0} Hz lies outside the band {band}")
    tone = np.zeros_like(inband)
    tone[max(k0 - span, 0):k0 + span + 1] = True
    s = p[tone & inband].sum()
    nd = p[inband & ~tone].sum()
    if nd <= 0:
        raise ValueError("no noise or distortion in the band: the record is not a modulator's output")
    return 10.0 * math.log10(s / nd)


def sndr_db(bits, fs=FS, band=BAND, f0=None, window="hann", length=RECORD):
    """SNDR (dB) of a whole 1-bit record over band (0.5 to 500 Hz unless given)."""
    return sndr_of_record(check_bitstream(bits, length), fs, band, f0, window)


def snr_estimate_db(amplitude_dbfs, bits, osr):
    """The specification's estimate, as written: 20 log10(A/V) + 6.02 b + 15.05 r - 11.14, r = log2(OSR)."""
    return amplitude_dbfs + 6.02 * bits + 15.05 * math.log2(osr) - 11.14


def snr_exact_db(amplitude_dbfs, bits, osr):
    """The reference's exact form, q = 2V / (2^b - 1): 20 log10(2^b - 1) in place of 6.02 b."""
    return amplitude_dbfs + 20.0 * math.log10(2 ** bits - 1) + 15.05 * math.log2(osr) - 11.14


def coherent_f0(f_wanted, n=RECORD, fs=FS):
    """The tone frequency nearest f_wanted that fits a whole odd number of cycles in n samples, so that a Hann
    window puts it in three bins (coherent sampling, as the field measures a modulator)."""
    k = int(round(f_wanted * n / fs))
    if k % 2 == 0:
        k += 1
    return k * fs / n
