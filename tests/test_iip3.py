import math

import numpy as np
import pytest

from measure import MeasureError
from measure.iip3 import compression_point, iip3_dbm, power_dbm, slope, tone_amplitudes, two_tone_iip3, two_tone_levels

F1 = 2.40e9
F2 = 2.41e9
R = 100.0
START, STOP = 20e-9, 220e-9


def uneven_time(seed=11):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-12, 12e-12, 40000))])
    return t[t <= 240e-9]


def cosine(t, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2.0 * math.pi * freq * t + phase)


def test_cubic_against_closed_form():
    a1, a3 = 10.0, -1.0
    amplitude = 0.02
    t = uneven_time()
    x = cosine(t, amplitude, F1) + cosine(t, amplitude, F2, 0.3)
    y = 0.1 + a1 * x + a3 * x**3
    expected = power_dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)), R)
    p_in = power_dbm(amplitude, R)
    assert two_tone_iip3(t, y, F1, F2, p_in, START, STOP, R) == pytest.approx(expected, abs=0.02)
    assert two_tone_iip3(t, y, F2, F1, p_in, START, STOP, R) == pytest.approx(expected, abs=0.02)


def test_tone_amplitudes_order():
    t = uneven_time()
    v = cosine(t, 0.5, F1) + cosine(t, 0.2, F2, 1.0) + cosine(t, 1e-3, 2 * F1 - F2, 2.0)
    amplitudes = tone_amplitudes(t, v, [F2, 2 * F1 - F2, F1], START, STOP)
    np.testing.assert_allclose(amplitudes, [0.2, 1e-3, 0.5], rtol=1e-6)


@pytest.mark.parametrize("lower, upper", [(1e-3, 2e-3), (2e-3, 1e-3)])
@pytest.mark.parametrize("f_first, f_second", [(F1, F2), (F2, F1)])
def test_worst_product_is_taken(lower, upper, f_first, f_second):
    t = uneven_time()
    v = (
        cosine(t, 1.0, F1)
        + cosine(t, 1.0, F2, 0.5)
        + cosine(t, lower, 2 * F1 - F2, 1.0)
        + cosine(t, upper, 2 * F2 - F1, 2.0)
    )
    expected = iip3_dbm(-30.0, power_dbm(1.0, R), power_dbm(2e-3, R))
    assert two_tone_iip3(t, v, f_first, f_second, -30.0, START, STOP, R) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_weaker_fundamental_is_taken(first, second):
    t = uneven_time()
    v = (
        cosine(t, first, F1)
        + cosine(t, second, F2)
        + cosine(t, 1e-3, 2 * F1 - F2)
        + cosine(t, 1e-3, 2 * F2 - F1)
    )
    expected = iip3_dbm(-30.0, power_dbm(0.5, R), power_dbm(1e-3, R))
    for pair in ((F1, F2), (F2, F1)):
        assert two_tone_iip3(t, v, *pair, -30.0, START, STOP, R) == pytest.approx(expected, abs=1e-6)


def test_iip3_formula():
    assert iip3_dbm(-30.0, -20.0, -80.0) == pytest.approx(0.0)
    assert power_dbm(math.sqrt(2.0 * 50.0 * 1e-3), 50.0) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_point_of_a_known_curve(order):
    # gain flat to -30 dBm, then falling 0.5 dB per dB: the 1 dB point is -28 dBm
    powers = np.arange(-40.0, -10.0, 2.0)
    gains = 20.0 - 0.5 * np.clip(powers + 30.0, 0.0, None)
    assert compression_point(powers[::order], gains[::order]) == pytest.approx(-28.0, abs=1e-9)
    assert compression_point(powers, gains, drop_db=2.0) == pytest.approx(-26.0, abs=1e-9)


def test_compression_point_needs_a_drop():
    powers = np.arange(-40.0, -20.0, 2.0)
    with pytest.raises(MeasureError, match="only"):
        compression_point(powers, np.full_like(powers, 20.0))
    with pytest.raises(MeasureError, match="positive"):
        compression_point(powers, 20.0 - 2.0 * (powers + 40.0), drop_db=0.0)
    with pytest.raises(MeasureError, match="repeats"):
        compression_point([-40.0, -40.0, -30.0], [20.0, 20.0, 10.0])


@pytest.mark.parametrize("order", [1, -1])
def test_slope_sign_and_size(order):
    powers = np.array([-50.0, -45.0, -40.0])
    assert slope(powers[::order], (3.0 * powers - 7.0)[::order]) == pytest.approx(3.0)
    assert slope(powers[::order], (-powers)[::order]) == pytest.approx(-1.0)


@pytest.mark.parametrize("f_first, f_second", [(F1, F2), (F2, F1)])
def test_levels_of_the_cubic(f_first, f_second):
    a1, a3 = 10.0, -1.0
    amplitude = 0.02
    t = uneven_time()
    x = cosine(t, amplitude, F1) + cosine(t, amplitude, F2, 0.3)
    fundamental, product = two_tone_levels(t, a1 * x + a3 * x**3, f_first, f_second, START, STOP, R)
    # a1 A + (9/4) a3 A^3 at each fundamental, (3/4) a3 A^3 at each product
    assert fundamental == pytest.approx(power_dbm(a1 * amplitude + 2.25 * a3 * amplitude**3, R), abs=1e-3)
    assert product == pytest.approx(power_dbm(0.75 * abs(a3) * amplitude**3, R), abs=1e-3)
