import math

import numpy as np
import pytest
from scipy.constants import k

from measure import MeasureError
from measure.rf import db20, gain_db, interpolate, nf_db, noise_temperature, port_impedance, s11_db


@pytest.mark.parametrize("z", [50.0, 100.0 + 50.0j, 200.0, 30.0 - 80.0j])
def test_s11_closed_form(z):
    expected = 20.0 * math.log10(abs((z - 100.0) / (z + 100.0)))
    assert s11_db(z) == pytest.approx(expected, abs=1e-9)


def test_s11_values_and_array():
    np.testing.assert_allclose(s11_db([50.0, 200.0]), [-9.542425, -9.542425], atol=1e-6)
    assert s11_db(100.0 + 50.0j) == pytest.approx(-12.304489, abs=1e-6)
    assert s11_db(50.0, z0=50.0) == -np.inf


def test_port_impedance_divider():
    # 1 V EMF behind 100 ohm into 50 ohm gives 1/3 V at the port
    assert port_impedance(1.0 / 3.0, 1.0, 100.0) == pytest.approx(50.0)
    z = 80.0 - 30.0j
    v_port = 0.2 * z / (z + 100.0)
    assert port_impedance(v_port, 0.2, 100.0) == pytest.approx(z)


def test_nf_of_bare_source():
    density = math.sqrt(4.0 * k * 290.0 * 100.0)
    assert nf_db(density) == pytest.approx(0.0, abs=1e-9)
    assert nf_db(density * math.sqrt(2.0)) == pytest.approx(3.0103, abs=1e-4)
    assert nf_db(math.sqrt(4.0 * k * 290.0 * 50.0), r_source=50.0) == pytest.approx(0.0, abs=1e-9)


def test_noise_temperature_through_a_gain():
    # a 100 ohm resistor at 290 K seen at an output 3 times its input, where the whole output is 2 uV/rtHz
    own = math.sqrt(4.0 * k * 290.0 * 100.0)
    assert noise_temperature(3.0 * own, 2e-6 / 3.0, 2e-6, 100.0) == pytest.approx(290.0, rel=1e-9)
    # 317 K is told from 290 K, and the gain is not taken the wrong way up
    hot = math.sqrt(4.0 * k * 317.0 * 100.0)
    assert noise_temperature(3.0 * hot, 2e-6 / 3.0, 2e-6, 100.0) == pytest.approx(317.0, rel=1e-9)
    assert noise_temperature(3.0 * own, 2e-6 * 3.0, 2e-6, 100.0) == pytest.approx(290.0 * 81.0, rel=1e-9)
    # the same density on 50 ohm is twice as hot
    assert noise_temperature(own, 1.0, 1.0, 50.0) == pytest.approx(580.0, rel=1e-9)


def test_gain_against_available_voltage():
    assert gain_db(1.0, 2.0) == pytest.approx(0.0)
    assert gain_db(2.0, 1.0) == pytest.approx(12.0412, abs=1e-4)
    assert gain_db(-0.5j, 1.0 + 0j) == pytest.approx(0.0)
    assert db20(10.0) == pytest.approx(20.0)


def test_interpolate_complex():
    freq = np.array([1.0e9, 2.0e9, 3.0e9])
    values = np.array([0.0, 2.0 + 4.0j, 4.0 - 4.0j])
    assert interpolate(freq, values, 2.5e9) == pytest.approx(3.0 + 0.0j)
    assert interpolate(freq, values, 1.25e9) == pytest.approx(0.5 + 1.0j)
    with pytest.raises(MeasureError, match="outside"):
        interpolate(freq, values, 3.5e9)
