"""The Pucel fit recovers known K_g, K_r from synthetic devices."""
import numpy as np
import pytest

from orla import pucel

F = 5.25e9


def synth(k_g, k_r, n=40, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    gm = rng.uniform(5e-3, 80e-3, n)
    cgs = rng.uniform(20e-15, 200e-15, n)
    r = rng.uniform(0.5, 5.0, n)
    ropt = pucel.ropt(k_g, k_r, r, gm, cgs, F) * (1 + noise * rng.standard_normal(n))
    return r, gm, cgs, ropt


@pytest.mark.parametrize("k_g,k_r", [(1.1, 0.0), (0.8, 0.05), (2.0, 0.2)])
def test_exact_recovery(k_g, k_r):
    x, y = pucel.xy(*synth(k_g, k_r), F)
    f = pucel.fit(x, y)
    assert f.k_g == pytest.approx(k_g, rel=1e-9)
    assert f.k_r == pytest.approx(k_r, rel=1e-6, abs=1e-12)
    assert f.r2 == pytest.approx(1.0, abs=1e-12)


def test_noisy_recovery_and_prediction():
    r, gm, cgs, ropt = synth(0.9, 0.1, n=200, noise=0.01)
    f = pucel.fit(*pucel.xy(r, gm, cgs, ropt, F))
    assert f.k_g == pytest.approx(0.9, rel=0.05)
    assert f.k_r == pytest.approx(0.1, rel=0.15)
    pred = pucel.ropt(f.k_g, f.k_r, r, gm, cgs, F)
    truth = pucel.ropt(0.9, 0.1, r, gm, cgs, F)
    assert np.max(abs(pred / truth - 1)) < 0.03


def test_wrong_constants_are_detected():
    x, y = pucel.xy(*synth(1.1, 0.05), F)
    f = pucel.fit(x, y)
    assert abs(f.k_g - 1.5) > 0.3          # a fit is not a constant


def test_negative_slope_is_refused():
    with pytest.raises(ValueError, match="slope"):
        pucel.fit([0.0, 1.0, 2.0], [3.0, 2.0, 1.0])
