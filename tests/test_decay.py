import math

import numpy as np
import pytest

from measure import MeasureError, raw
from measure.decay import decay_ratio, envelope

CARRIER = 2.4e9
T_KICK = 5e-9


def ngspice_like_time(stop=50e-9, seed=3):
    # uneven steps between 0.5 ps and 12 ps, as a transient run takes them
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5e-12, 12e-12, 20000))])
    return np.append(t[t < stop], stop)


def ringing(t, tau, amplitude=0.3, offset=0.9, drift=2e6):
    x = t - T_KICK
    tone = amplitude * np.exp(-x / tau) * np.sin(2.0 * math.pi * CARRIER * x + 0.4)
    return np.where(x >= 0.0, tone, 0.0) + offset + drift * t


@pytest.mark.parametrize("tau", [20e-9, 8e-9])
def test_decaying(tau):
    t = ngspice_like_time()
    ratio = decay_ratio(t, ringing(t, tau), T_KICK)
    assert ratio == pytest.approx(math.exp(-35e-9 / tau), rel=0.02)


def test_growing():
    t = ngspice_like_time()
    ratio = decay_ratio(t, ringing(t, -50e-9), T_KICK)
    assert ratio > 1.0
    assert ratio == pytest.approx(math.exp(35e-9 / 50e-9), rel=0.02)


def test_envelope_follows_amplitude():
    t = ngspice_like_time()
    grid, magnitude = envelope(t, ringing(t, 20e-9))
    assert np.allclose(np.diff(grid), grid[1] - grid[0])
    at = np.argmin(np.abs(grid - (T_KICK + 20e-9)))
    assert magnitude[at] == pytest.approx(0.3 * math.exp(-1.0), rel=0.02)


def test_ngspice_ringdown(tank_run):
    # the kick in tests/cases/rlc_tank.spice lands at 0.2 ns, tau = 2 R C
    plot = raw.read_one(tank_run / "rlc_tank_tran.raw")
    ratio = decay_ratio(plot.scale, plot.get("tank_q20"), 0.2e-9, early=1e-9, late=6e-9, margin=1e-9)
    assert ratio == pytest.approx(math.exp(-5e-9 / (2.0 * 600.0 * 2.2e-12)), rel=0.02)


def test_short_record():
    t = ngspice_like_time(stop=46e-9)
    with pytest.raises(MeasureError, match="record ends"):
        decay_ratio(t, ringing(t, 20e-9), T_KICK)


def test_no_ringing():
    t = ngspice_like_time()
    v = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no ringing"):
        decay_ratio(t, v, T_KICK)
    with pytest.raises(MeasureError, match="envelope is zero"):
        decay_ratio(t, v, T_KICK, carrier=CARRIER)
