"""The ideal loop of pulsdm (architecture, "Loop"): Boser-Wooley, both integrators delaying, values in units
of Vref, no gain error, no clipping, no noise, no offset. The SNDR code's tests hold this loop to the estimate.

    v1[n+1] = v1[n] + a1 (x[n] - y[n])          a1 = 0.2
    v2[n+1] = v2[n] + a2 (v1[n] - b y[n])       a2 = 0.5, a2 b = 0.2
    y[n]    = sign(v2[n])                       +1 for v2 >= 0

NTF(z) = (1 - z^-1)^2 with quantiser gain 1/(a1 a2); STF = z^-2.
"""
import numpy as np

A1, A2, A2B = 0.2, 0.5, 0.2


def ideal_loop(x):
    """Bitstream y (+1/-1, int8) of the ideal loop for an input record x in full-scale units."""
    x = np.asarray(x, dtype=float).tolist()
    y = np.empty(len(x), dtype=np.int8)
    v1 = v2 = 0.0
    for n, xn in enumerate(x):
        yn = 1 if v2 >= 0.0 else -1
        y[n] = yn
        v1, v2 = v1 + A1 * (xn - yn), v2 + A2 * v1 - A2B * yn
    return y


def tone(n, amplitude_dbfs, f0, fs):
    """n samples of a sine at amplitude_dbfs (0 dBFS = full scale peak) and f0 Hz."""
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * f0 * np.arange(n) / fs)
