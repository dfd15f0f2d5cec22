import math

import numpy as np
import pytest

from measure import MeasureError, raw
from measure.onset import (crossing, envelope, fitted_growth_rate, flag_time, growth_rate, k3_from_limit_cycle, limit_cycle,
                           noise_rms, onset_code, ratio, stationary_rms)

L = 3.6667e-9
C = 1.2e-12
F0 = 1.0 / (2.0 * math.pi * math.sqrt(L * C))
LOSS = 2.5e-3


def tank_admittance(freq, g):
    omega = 2.0 * math.pi * freq
    return g + 1j * omega * C + 1.0 / (1j * omega * L)


@pytest.mark.parametrize("g", [LOSS, -0.02 * LOSS])
def test_crossing_either_sign(g):
    freq = np.linspace(0.8 * F0, 1.2 * F0, 201)
    found = crossing(freq, tank_admittance(freq, g))
    assert found.f0 == pytest.approx(F0, rel=1e-4)
    assert found.g == pytest.approx(g, rel=1e-6)
    assert found.c == pytest.approx(C, rel=2e-3)


def test_crossing_from_ngspice_tank(tank_run):
    # tests/cases/rlc_tank.spice: 2 nH, 2.2 pF and 240 ohm under a 1 A test current
    plot = raw.read_one(tank_run / "rlc_tank.raw")
    found = crossing(plot.scale, 1.0 / plot.get("tank_q8"))
    assert found.g == pytest.approx(1 / 240.0, rel=1e-3)
    assert found.c == pytest.approx(2.2e-12, rel=0.01)


def test_crossing_needs_one_rise():
    freq = np.linspace(1.1 * F0, 1.3 * F0, 51)
    with pytest.raises(MeasureError, match="0 times"):
        crossing(freq, tank_admittance(freq, LOSS))
    with pytest.raises(MeasureError, match="non-finite"):
        crossing(freq, np.full(51, np.nan + 0j))


def test_ratio_and_sign():
    assert ratio(0.4 * LOSS, LOSS) == pytest.approx(0.6)
    assert ratio(-0.1 * LOSS, LOSS) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        ratio(LOSS, -LOSS)


@pytest.mark.parametrize("first", [0, 7, 15])
def test_onset_code_lowest(first):
    values = {code: 0.9 + 0.2 * (code >= first) + 0.001 * code for code in range(16)}
    values[first] = 1.0
    assert onset_code(values) == first


def test_onset_code_takes_lowest_not_largest():
    # unequal values in both orders: the first code at or over 1 wins, not the largest r
    assert onset_code({0: 0.5, 1: 1.3, 2: 1.01, 3: 1.2}) == 1
    assert onset_code({0: 0.5, 1: 1.01, 2: 1.3, 3: 1.2}) == 1


def test_onset_code_none_and_gaps():
    assert onset_code({code: 0.99 for code in range(16)}) is None
    with pytest.raises(MeasureError, match="every code"):
        onset_code({0: 0.5, 2: 1.2})
    with pytest.raises(MeasureError, match="not finite"):
        onset_code({0: 0.5, 1: math.nan})


def test_growth_rate_law():
    # a tank just past onset: the envelope grows as exp(t w (r - 1) / (2 Q)) with Q = w C / G
    r, q = 1.05, 7.0
    omega = 2 * math.pi * F0
    loss = omega * C / q
    rate = growth_rate(loss * (1 - r), C)
    assert rate == pytest.approx(omega * (r - 1) / (2 * q), rel=1e-9)
    assert growth_rate(loss * 0.1, C) < 0
    with pytest.raises(MeasureError):
        growth_rate(loss, 0.0)


def ngspice_like_time(stop, seed=5):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 8e-12, int(stop / 4e-12)))])
    return np.append(t[t < stop], stop)


def growing(t, rate, start=50e-6, cycle=0.3):
    # exponential growth that settles at a limit cycle, as the replica past onset does
    grown = start * np.exp(rate * t)
    return grown / np.sqrt(1 + (grown / cycle) ** 2)


@pytest.mark.parametrize("rate", [2e7, 8e7])
def test_fitted_growth_rate(rate):
    t = ngspice_like_time(420e-9 if rate < 5e7 else 150e-9)
    rng = np.random.default_rng(11)
    v = growing(t, rate) * np.sin(2 * math.pi * F0 * t + 0.3) + 1.8 + rng.normal(0, 5e-6, len(t))
    fitted = fitted_growth_rate(t, v, 1e-3, 20e-3, F0)
    assert fitted == pytest.approx(rate, rel=0.03)


def test_envelope_reads_peak_and_limit_cycle():
    t = ngspice_like_time(420e-9)
    grid, magnitude = envelope(t, growing(t, 4e7) * np.sin(2 * math.pi * F0 * t) + 1.8, F0)
    for point in (50e-9, 150e-9, 250e-9):
        expected = growing(np.array([point]), 4e7)[0]
        assert magnitude[np.abs(grid - point) < 1e-9].mean() == pytest.approx(expected, rel=0.01)
    assert magnitude[(grid > 380e-9) & (grid < 400e-9)].mean() == pytest.approx(0.3, rel=0.01)


def test_fitted_growth_rate_refuses_decay():
    t = ngspice_like_time(100e-9)
    v = 50e-3 * np.exp(-3e7 * t) * np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError, match="starts above"):
        fitted_growth_rate(t, v, 1e-3, 20e-3, F0)
    with pytest.raises(MeasureError, match="never reaches"):
        fitted_growth_rate(t, 1e-4 * np.sin(2 * math.pi * F0 * t), 1e-3, 20e-3, F0)
    with pytest.raises(MeasureError, match="rising"):
        fitted_growth_rate(t, v, 20e-3, 1e-3, F0)


def test_noise_rms_of_a_resistor_tank():
    # a resistor's 4kT/R into its own RC gives kT/C however large R is
    kt = 1.380649e-23 * 300.0
    for g in (1e-3, 4e-3):
        density = math.sqrt(4 * kt * g) / g
        assert noise_rms(density, g, C) == pytest.approx(math.sqrt(kt / C), rel=1e-9)
    with pytest.raises(MeasureError):
        noise_rms(1e-8, -1e-3, C)


def test_flag_time():
    assert flag_time(1e7, 1e-4, 1e-4 * math.e**2) == pytest.approx(200e-9)
    assert flag_time(-1e7, 1e-4, 25e-3) == math.inf
    with pytest.raises(MeasureError):
        flag_time(1e7, 30e-3, 25e-3)


def test_limit_cycle_round_trip():
    amplitude = limit_cycle(1.03, 0.3)
    assert amplitude == pytest.approx(math.sqrt(4 * 0.03 / (3 * 1.03 * 0.3)))
    assert k3_from_limit_cycle(amplitude, 1.03) == pytest.approx(0.3)
    assert limit_cycle(0.98, 0.3) == 0.0
    assert limit_cycle(1.06, 0.3) > limit_cycle(1.03, 0.3)
    with pytest.raises(MeasureError):
        limit_cycle(1.03, -0.3)


def test_stationary_rms():
    t = ngspice_like_time(100e-9)
    v = 1.8 + 2e-3 * math.sqrt(2) * np.sin(2 * math.pi * F0 * t)
    assert stationary_rms(t, v, 50e-9) == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(MeasureError, match="before the window"):
        stationary_rms(t, v, 200e-9)
    with pytest.raises(MeasureError):
        stationary_rms(t[:5], v[:5], 0.0)
