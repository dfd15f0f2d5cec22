import math

import numpy as np
import pytest

from measure import MeasureError
from measure.tone import fit_tone, tone_gain_db

FREQ = 2.4e9


def uneven_time(stop=20e-9, seed=5):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5e-12, 15e-12, 10000))])
    return t[t <= stop]


def signal(t):
    omega = 2.0 * math.pi * FREQ
    return 0.4 + 0.25 * np.cos(omega * t + 0.7) + 0.05 * np.cos(2.0 * omega * t - 1.1)


def test_fit_with_harmonic():
    t = uneven_time()
    amplitude, phase = fit_tone(t, signal(t), FREQ, 2.13e-9, 17.77e-9, harmonics=2)
    assert amplitude == pytest.approx(0.25, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)


def test_fit_fundamental_only():
    t = uneven_time()
    amplitude, phase = fit_tone(t, signal(t), FREQ, 2.5e-9, 17.5e-9)
    assert amplitude == pytest.approx(0.25, rel=0.01)
    assert phase == pytest.approx(0.7, abs=0.01)


def test_negative_phase():
    t = uneven_time()
    v = 1e-3 * np.sin(2.0 * math.pi * FREQ * t)
    amplitude, phase = fit_tone(t, v, FREQ, 1e-9, 19e-9)
    assert amplitude == pytest.approx(1e-3, rel=1e-6)
    assert phase == pytest.approx(-math.pi / 2.0, abs=1e-6)


def test_window_outside_record():
    t = uneven_time()
    with pytest.raises(MeasureError, match="not inside the record"):
        fit_tone(t, signal(t), FREQ, 5e-9, 25e-9)


def test_tone_gain():
    assert tone_gain_db(0.5, 0.5) == pytest.approx(6.0206, abs=1e-4)
    assert tone_gain_db(0.25, 2.0) == pytest.approx(-12.0412, abs=1e-4)
