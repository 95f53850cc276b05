"""The behavioural model reduces to the architecture's ideal loop when its blocks are ideal."""
import numpy as np

from model.ideal import ideal_loop, tone
from model.pulsdm_model import ideal_params, simulate


def test_model_with_ideal_blocks_is_the_ideal_loop():
    x = tone(2 ** 16, -6.0, 250.0, 256e3)
    assert np.array_equal(simulate(ideal_params(), x, seed=1, noise=False), ideal_loop(x))


def test_model_noise_is_seeded():
    x = tone(2 ** 14, -6.0, 250.0, 256e3)
    p = ideal_params()
    p["ota1_noise_thermal_nv"] = 1000.0
    a, b = simulate(p, x, seed=7), simulate(p, x, seed=7)
    assert np.array_equal(a, b)
    assert not np.array_equal(a, simulate(p, x, seed=8))
