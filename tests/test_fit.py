import numpy as np
import pytest

from measure import MeasureError, fit

FREQ = np.linspace(1.6e9, 3.6e9, 2001)
TANK = fit.Tank(l=2.0e-9, r_coil=2.1, g=2.2e-3, g_bits=(24e-6, 53e-6, 110e-6, 213e-6), capacitances=())
C_FIXED = 1.68e-12
BITS = (67e-15, 135e-15, 271e-15, 543e-15)


def bank_capacitance(code, bits=BITS):
    return C_FIXED + sum(weight for bit, weight in enumerate(bits) if code >> bit & 1)


def tank_sweeps(bits=BITS):
    return [(FREQ, TANK.admittance(FREQ, code, bank_capacitance(code, bits))) for code in range(16)]


def test_tank_recovers_coil_loss_and_capacitances():
    result = fit.tank(tank_sweeps())
    assert result.l == pytest.approx(TANK.l, rel=1e-3)
    assert result.r_coil == pytest.approx(TANK.r_coil, rel=1e-2)
    assert result.g == pytest.approx(TANK.g, rel=1e-2)
    assert result.g_bits == pytest.approx(TANK.g_bits, rel=2e-2)
    for code, capacitance in enumerate(result.capacitances):
        assert capacitance == pytest.approx(bank_capacitance(code), rel=1e-3)


def test_tank_refuses_a_sweep_without_resonance():
    sweeps = tank_sweeps()
    sweeps[3] = (FREQ, 1e-3 + 1j * 2 * np.pi * FREQ * 1e-12)
    with pytest.raises(MeasureError, match="resonances"):
        fit.tank(sweeps)


def test_tank_needs_every_code():
    with pytest.raises(MeasureError, match="all 16"):
        fit.tank(tank_sweeps()[:15])


def test_tank_refuses_garbled_values():
    sweeps = tank_sweeps()
    admittance = sweeps[5][1].copy()
    admittance[100] = np.nan
    sweeps[5] = (FREQ, admittance)
    with pytest.raises(MeasureError, match="non-finite"):
        fit.tank(sweeps)


@pytest.mark.parametrize("bits", [BITS, (67e-15, 135e-15, 543e-15, 271e-15)])
def test_bank_weights_in_either_order(bits):
    codes = list(range(16))
    c_fixed, weights = fit.bank_weights(codes, [bank_capacitance(code, bits) for code in codes])
    assert c_fixed == pytest.approx(C_FIXED, rel=1e-9)
    assert weights == pytest.approx(bits, rel=1e-9)


def test_bank_weights_need_every_bit():
    with pytest.raises(MeasureError, match="every bank bit"):
        fit.bank_weights([0, 1, 2, 3, 4, 5, 6, 7], [bank_capacitance(code) for code in range(8)])


def test_added_admittance_keeps_its_sign():
    without = TANK.admittance(FREQ, 0, 2e-12)
    with_pair = without - 1.5e-3 + 1j * 2 * np.pi * FREQ * 20e-15
    g, c = fit.added_admittance(FREQ, with_pair, without, 2.4e9)
    assert g == pytest.approx(-1.5e-3, rel=1e-9)
    assert c == pytest.approx(20e-15, rel=1e-6)


def test_power_law_passes_through_its_anchor():
    codes = np.arange(1, 16)
    values = 3e-3 * (codes / 15) ** 0.6 * (1 + 0.01 * np.sin(codes))
    full, exponent = fit.power_law(codes, values, 11)
    assert exponent == pytest.approx(0.6, abs=0.02)
    assert full * (11 / 15) ** exponent == pytest.approx(values[10], rel=1e-12)


def test_power_law_refuses_falling_values():
    codes = np.arange(1, 16)
    with pytest.raises(MeasureError, match="do not rise"):
        fit.power_law(codes, 3e-3 * (codes / 15) ** -0.5, 8)


@pytest.mark.parametrize("linear, cubic", [(-4e-3, 1.3e-3), (4e-3, -1.3e-3)])
def test_odd_coefficients(linear, cubic):
    v = np.linspace(-0.6, 0.6, 121)
    i = 1e-4 + linear * v + 2e-3 * v**2 + cubic * v**3 - 3e-4 * v**5
    assert fit.odd_coefficients(v, i) == pytest.approx((linear, cubic), rel=1e-9)


def test_odd_coefficients_need_a_sweep_through_zero():
    v = np.linspace(0.1, 0.6, 51)
    with pytest.raises(MeasureError, match="cross zero"):
        fit.odd_coefficients(v, v)


def test_input_network_and_transconductance():
    truth = fit.InputNetwork(c_shunt=120e-15, g_shunt=45e-6, r=42.0, l=1.3e-9, c=380e-15)
    freq = np.linspace(2.2e9, 2.6e9, 81)
    starts = [fit.InputNetwork(110e-15, 40e-6, 50.0, 1.1e-9, 400e-15), fit.InputNetwork(300e-15, 40e-6, 220.0, 2.5e-9, 200e-15)]
    network = fit.input_network(freq, truth.impedance(freq), starts)
    assert np.abs(network.impedance(freq) / truth.impedance(freq) - 1).max() < 1e-4
    gm = fit.transconductance(freq, 31e-3 * truth.gate_share(freq), network)
    assert gm == pytest.approx(31e-3, rel=1e-3)


def test_input_network_takes_the_best_start():
    truth = fit.InputNetwork(c_shunt=311e-15, g_shunt=40e-6, r=220.0, l=2.7e-9, c=193e-15)
    freq = np.linspace(2.2e9, 2.6e9, 81)
    near = fit.InputNetwork(300e-15, 40e-6, 200.0, 2.5e-9, 200e-15)
    far = fit.InputNetwork(600e-15, 40e-6, 1000.0, 1.1e-9, 400e-15)
    alone = fit.input_network(freq, truth.impedance(freq), [far])
    assert np.abs(alone.impedance(freq) / truth.impedance(freq) - 1).max() > 1e-2
    for starts in ([near, far], [far, near]):
        network = fit.input_network(freq, truth.impedance(freq), starts)
        assert np.abs(network.impedance(freq) / truth.impedance(freq) - 1).max() < 1e-4
