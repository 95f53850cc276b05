"""The SNDR code's three tests (the specification, "The SNDR code must pass three tests"; design review DR-6).

1. The ideal loop (model/ideal.py) at -10 dBFS lands within 4 dB of the specification's estimate, at OSR 256 and
   OSR 128. The estimate is evaluated exactly as the specification writes it (b = 1) and the reference's exact form
   is printed beside it. The plan's analysis (DR-6) expects this case to miss: the ideal 1-bit loop gives about
   98 dB against 105.3 dB (83 against 90.2 at OSR 128), because the written estimate takes (2^b - 1)^2 as 2^2b.
   The case stays in as a listed miss (xfail, not strict): it runs and is reported on every CI run, it does not fail
   CI, and signoff/pending holds its line with both figures. It is not eased or swapped for a case that passes.
2. A known sine in known white noise returns its SNR within 0.5 dB.
3. A truncated bitstream, and one holding a value other than 0 and 1, fail with a clear error.
"""
import math

import numpy as np
import pytest

from model.ideal import ideal_loop, tone
from model.sndr import (BAND, FS, RECORD, BitstreamError, coherent_f0, sndr_db, sndr_of_record,
                        snr_estimate_db, snr_exact_db)

AMPLITUDE_DBFS = -10.0
F0 = coherent_f0(50.0)           # 50.05 Hz: inside both bands, an odd number of cycles in 2^20 samples


@pytest.fixture(scope="module")
def ideal_bits():
    """2^20 decisions of the ideal loop on a -10 dBFS tone, as the 0/1 stream DOUT would carry."""
    y = ideal_loop(tone(RECORD, AMPLITUDE_DBFS, F0, FS))
    return ((y + 1) // 2).astype(np.int8)


@pytest.mark.xfail(strict=False, reason="listed miss (design review DR-6, L-8; signoff/pending sndr_estimate_test): "
                   "the ideal 1-bit loop is about 7 dB below the estimate as written")
@pytest.mark.parametrize("osr", [256, 128])
def test_ideal_loop_within_4_db_of_the_estimate(ideal_bits, osr, report_line):
    band = (BAND[0], FS / (2 * osr))
    measured = sndr_db(ideal_bits, band=band, f0=F0)
    written = snr_estimate_db(AMPLITUDE_DBFS, 1, osr)
    exact = snr_exact_db(AMPLITUDE_DBFS, 1, osr)
    report_line(f"SNDR estimate test, OSR {osr}: ideal loop {measured:.2f} dB; estimate as written {written:.2f} dB "
                f"(miss {written - measured:.2f} dB, limit 4); reference's exact form {exact:.2f} dB "
                f"(2^20 samples, Hann, {F0:.3f} Hz at {AMPLITUDE_DBFS:g} dBFS)")
    assert abs(measured - written) <= 4.0, \
        f"OSR {osr}: ideal loop {measured:.2f} dB against the estimate {written:.2f} dB (exact form {exact:.2f} dB)"


@pytest.mark.parametrize("sigma", [0.05, 5e-4, 2e-5])
def test_known_sine_in_white_noise_returns_its_snr(sigma, report_line):
    rng = np.random.default_rng(20261224)
    amplitude = 0.5
    f0 = coherent_f0(37.0)
    x = amplitude * np.sin(2 * np.pi * f0 * np.arange(RECORD) / FS) + rng.normal(0.0, sigma, RECORD)
    in_band_noise = sigma ** 2 * 2 * (BAND[1] - BAND[0]) / FS      # white noise: its share of 0 .. fs/2
    expected = 10 * math.log10((amplitude ** 2 / 2) / in_band_noise)
    measured = sndr_of_record(x, FS, BAND, f0=f0)
    report_line(f"SNDR code, known sine in white noise (sigma {sigma:g}): {measured:.2f} dB against {expected:.2f} dB")
    assert abs(measured - expected) <= 0.5


def test_truncated_bitstream_fails_clearly(ideal_bits):
    with pytest.raises(BitstreamError, match="truncated"):
        sndr_db(ideal_bits[: RECORD - 1000])


@pytest.mark.parametrize("bad", [2, 0.5, -1])
def test_non_binary_bitstream_fails_clearly(ideal_bits, bad):
    bits = ideal_bits.astype(float).copy()
    bits[12345] = bad
    with pytest.raises(BitstreamError, match="other than 0 and 1"):
        sndr_db(bits)
