import math

import numpy as np
import pytest

from measure import MeasureError, raw
from measure.tank import Resonance, resonance, window

# element values of tests/cases/rlc_tank.spice
L = 2e-9
C = 2.2e-12
F0 = 1.0 / (2.0 * math.pi * math.sqrt(L * C))


def closed_form_q(r):
    return r * math.sqrt(C / L)


def parallel_rlc(freq, r):
    omega = 2.0 * math.pi * freq
    return 1.0 / (1.0 / r + 1j * omega * C + 1.0 / (1j * omega * L))


@pytest.mark.parametrize("file", ["rlc_tank.raw", "rlc_tank_ascii.raw"])
@pytest.mark.parametrize("node, r", [("tank_q8", 240.0), ("tank_q20", 600.0)])
def test_ngspice_tank(tank_run, file, node, r):
    plot = raw.read_one(tank_run / file)
    result = resonance(plot.scale, plot.get(node))
    assert result.f0 == pytest.approx(F0, rel=0.01)
    assert result.q == pytest.approx(closed_form_q(r), rel=0.01)
    assert result.r_peak == pytest.approx(r, rel=0.01)
    assert result.z_peak == pytest.approx(r, rel=0.01)


def test_coarse_sweep_off_grid_peak():
    freq = np.linspace(2.0e9, 2.9e9, 91) + 3.7e6
    result = resonance(freq, parallel_rlc(freq, 600.0))
    assert result.f0 == pytest.approx(F0, rel=0.002)
    assert result.q == pytest.approx(closed_form_q(600.0), rel=0.01)


def test_overcompensated_tank_has_negative_r_peak():
    freq = np.linspace(2.0e9, 2.9e9, 901)
    result = resonance(freq, parallel_rlc(freq, -600.0))
    assert result.r_peak == pytest.approx(-600.0, rel=0.01)
    assert result.q == pytest.approx(closed_form_q(600.0), rel=0.01)


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (2.40e9, 2.9e9, "sweep edge"),
        (2.0e9, 2.39e9, "sweep edge"),
        (2.37e9, 2.9e9, "-3 dB point"),
        (2.0e9, 2.43e9, "-3 dB point"),
    ],
)
def test_peak_or_edge_outside_sweep(start, stop, message):
    freq = np.linspace(start, stop, 501)
    with pytest.raises(MeasureError, match=message):
        resonance(freq, parallel_rlc(freq, 600.0))


def test_non_finite_data():
    freq = np.linspace(2.0e9, 2.9e9, 901)
    z = parallel_rlc(freq, 600.0)
    z[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        resonance(freq, z)


def test_window_about_a_known_resonance():
    start, stop = window(Resonance(f0=2.4e9, q=8.0, r_peak=240.0, z_peak=240.0))
    assert start == pytest.approx(2.4e9 - 1.2 * 300e6, rel=1e-9)
    assert stop == pytest.approx(2.4e9 + 1.2 * 300e6, rel=1e-9)


def test_window_widths():
    start, stop = window(Resonance(f0=2.4e9, q=24.0, r_peak=600.0, z_peak=600.0), widths=2.0)
    assert (start, stop) == pytest.approx((2.2e9, 2.6e9), rel=1e-9)


def test_narrow_sweep_from_a_coarse_one():
    # a coarse sweep of 20 MHz steps places the window, and the narrow sweep holds both -3 dB points
    r = 600.0
    coarse = np.linspace(1.6e9, 3.6e9, 101)
    start, stop = window(resonance(coarse, parallel_rlc(coarse, r)))
    bandwidth = F0 / closed_form_q(r)
    assert start < F0 - bandwidth / 2 < F0 + bandwidth / 2 < stop
    narrow = np.linspace(start, stop, 401)
    result = resonance(narrow, parallel_rlc(narrow, r))
    assert result.f0 == pytest.approx(F0, rel=1e-4)
    assert result.q == pytest.approx(closed_form_q(r), rel=1e-3)


@pytest.mark.parametrize("f0, q", [(2.4e9, 0.0), (2.4e9, -8.0), (2.4e9, math.nan), (math.inf, 8.0), (0.0, 8.0)])
def test_window_of_a_garbled_resonance(f0, q):
    with pytest.raises(MeasureError, match="no window"):
        window(Resonance(f0=f0, q=q, r_peak=240.0, z_peak=240.0))


def test_window_too_narrow_or_too_wide():
    with pytest.raises(MeasureError, match="misses"):
        window(Resonance(f0=2.4e9, q=8.0, r_peak=240.0, z_peak=240.0), widths=0.5)
    with pytest.raises(MeasureError, match="reaches 0 Hz"):
        window(Resonance(f0=2.4e9, q=1.0, r_peak=240.0, z_peak=240.0))
