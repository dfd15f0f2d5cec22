import math

import numpy as np
import pytest

from measure import MeasureError, raw
from measure.tank import resonance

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
