"""Fits of the Verilog-A model's parameters to block bench results."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.errors import MeasureError, checked_record

__all__ = ["bits_of", "Tank", "InputNetwork", "tank", "bank_weights", "added_admittance", "power_law",
           "odd_coefficients", "input_network", "transconductance"]

TWO_PI = 2.0 * np.pi


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(4)]


@dataclass(frozen=True)
class Tank:
    """Coil of inductance l with series loss r_coil, in parallel with g, a conductance for each bank
    bit that is on (its switch's loss) and one capacitance a code."""
    l: float
    r_coil: float
    g: float
    g_bits: tuple
    capacitances: tuple

    def admittance(self, freq, code, capacitance=None):
        omega = TWO_PI * np.asarray(freq, dtype=float)
        capacitance = self.capacitances[code] if capacitance is None else capacitance
        loss = self.g + float(np.dot(self.g_bits, bits_of(code)))
        return loss + 1j * omega * capacitance + 1.0 / (self.r_coil + 1j * omega * self.l)


@dataclass(frozen=True)
class InputNetwork:
    """One half seen at its pin: c_shunt and g_shunt to ground, beside r, l and c in series to ground."""
    c_shunt: float
    g_shunt: float
    r: float
    l: float
    c: float

    def impedance(self, freq):
        omega = TWO_PI * np.asarray(freq, dtype=float)
        series = self.r + 1j * omega * self.l + 1.0 / (1j * omega * self.c)
        return 1.0 / (self.g_shunt + 1j * omega * self.c_shunt + 1.0 / series)

    def gate_share(self, freq):
        """Voltage across c over the pin voltage."""
        omega = TWO_PI * np.asarray(freq, dtype=float)
        return 1.0 / (1.0 + 1j * omega * self.c * (self.r + 1j * omega * self.l))


def _sweep(freq, values, what):
    freq, values = checked_record(freq, values, complex, 5, what)
    if not np.all(np.diff(freq) > 0):
        raise MeasureError(f"{what}: frequency does not rise monotonically")
    return freq, values


def _centre(freq, y):
    """Frequency at which the susceptance crosses zero upwards."""
    crossing = np.nonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))[0]
    if len(crossing) != 1:
        raise MeasureError(f"tank admittance has {len(crossing)} resonances in the sweep, not one")
    k = crossing[0]
    return float(np.interp(0.0, y.imag[k:k + 2], freq[k:k + 2]))


def tank(sweeps, span=0.1):
    """Common coil and losses, and a capacitance for each code, from tank admittances.

    `sweeps` holds (freq, admittance) for each bank code from 0 to 15. Each sweep is fitted
    within `span` (a share of its centre) of its resonance. A first guess
    comes from each sweep alone (susceptance linear in omega and 1/omega,
    conductance at the centre against 1/omega^2), then all sweeps are fitted
    together with one coil, one parallel loss and one loss for each bit.
    """
    if len(sweeps) != 16:
        raise MeasureError(f"a tank fit needs all 16 bank codes, not {len(sweeps)}")
    windows, guesses = [], []
    for index, (freq, y) in enumerate(sweeps):
        freq, y = _sweep(freq, y, f"tank sweep {index}")
        centre = _centre(freq, y)
        inside = np.abs(freq - centre) <= span * centre
        if np.count_nonzero(inside) < 5:
            raise MeasureError(f"tank sweep {index} has fewer than 5 points within {span:g} of its centre")
        # susceptance = omega c - 1 / (omega l), in omega over the centre's
        ratio = freq[inside] / centre
        (slope, inverse), *_ = np.linalg.lstsq(np.column_stack([ratio, -1.0 / ratio]), y[inside].imag, rcond=None)
        if slope <= 0 or inverse <= 0:
            raise MeasureError(f"tank sweep {index} is not a parallel resonance")
        capacitance, inverse_l = slope / (TWO_PI * centre), inverse * TWO_PI * centre
        conductance = float(np.interp(centre, freq, y.real))
        windows.append((freq[inside], y[inside]))
        guesses.append((capacitance, 1.0 / inverse_l, conductance, TWO_PI * centre))

    guesses = np.array(guesses)
    l_guess = float(np.median(guesses[:, 1]))
    (g_guess, r_guess), *_ = np.linalg.lstsq(
        np.column_stack([np.ones(len(guesses)), 1.0 / (guesses[:, 3] * l_guess) ** 2]), guesses[:, 2], rcond=None)

    # fitted in nH, ohm, mS and pF
    def tank_of(p):
        return Tank(p[0] * 1e-9, float(p[1]), float(p[2]) * 1e-3, tuple(float(g) * 1e-3 for g in p[3:7]),
                    tuple(float(c) * 1e-12 for c in p[7:]))

    def residual(p):
        model = tank_of(p)
        parts = []
        for code, (freq, y) in enumerate(windows):
            error = (model.admittance(freq, code) - y) / np.abs(y).mean()
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    start = [l_guess * 1e9, max(r_guess, 0.0), max(g_guess, 0.0) * 1e3, 0.0, 0.0, 0.0, 0.0, *(guesses[:, 0] * 1e12)]
    lower = [0.0, 0.0, 0.0, -np.inf, -np.inf, -np.inf, -np.inf] + [0.0] * 16
    solution = least_squares(residual, start, bounds=(lower, np.inf), x_scale="jac")
    if not solution.success:
        raise MeasureError(f"tank fit did not converge: {solution.message}")
    return tank_of(solution.x)


def bank_weights(codes, capacitances):
    """Fixed capacitance and the four bit weights, least squares over the codes."""
    codes = np.asarray(codes, dtype=int)
    capacitances = np.asarray(capacitances, dtype=float)
    if codes.shape != capacitances.shape or len(codes) < 5:
        raise MeasureError("bank weights need a capacitance for at least 5 codes")
    bits = np.column_stack([np.ones(len(codes)), [bits_of(code) for code in codes]])
    if np.linalg.matrix_rank(bits) < 5:
        raise MeasureError("the codes given do not set every bank bit on and off")
    weights, *_ = np.linalg.lstsq(bits, capacitances, rcond=None)
    return float(weights[0]), tuple(float(w) for w in weights[1:])


def added_admittance(freq, y_with, y_without, centre, span=0.02):
    """Conductance and capacitance that one admittance adds to another, near `centre`.

    The difference is taken within `span` (a share of `centre`) and fitted
    as g + j omega c, so a negative g is a negative conductance.
    """
    freq, y_with = _sweep(freq, y_with, "admittance with the element")
    _, y_without = _sweep(freq, y_without, "admittance without the element")
    inside = np.abs(freq - centre) <= span * centre
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points within {span:g} of {centre:g} Hz")
    difference = y_with[inside] - y_without[inside]
    omega = TWO_PI * freq[inside]
    return float(difference.real.mean()), float(np.mean(difference.imag / omega))


def power_law(codes, values, anchor):
    """value = full (code / 15) ^ exponent, exact at the code `anchor`.

    The exponent is fitted in logarithms over the codes above 0, and the scale
    is then set so the law passes through the anchor's own value.
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape:
        raise MeasureError("power law needs a value for each code")
    use = codes > 0
    if np.count_nonzero(use) < 2 or np.any(values[use] <= 0):
        raise MeasureError("power law needs positive values at two or more codes above 0")
    if anchor not in codes[use]:
        raise MeasureError(f"anchor code {anchor} has no value above 0")
    exponent, _ = np.polyfit(np.log(codes[use] / 15.0), np.log(values[use]), 1)
    if exponent <= 0:
        raise MeasureError(f"values do not rise with the code (exponent {exponent:g})")
    anchored = values[codes == anchor][0]
    return float(anchored / (anchor / 15.0) ** exponent), float(exponent)


def odd_coefficients(v, i, order=5):
    """Linear and cubic coefficients of the odd part of i(v), fitted up to `order`."""
    v, i = checked_record(v, i, float, order + 2, "current against voltage")
    if order < 3 or order % 2 == 0:
        raise MeasureError("the odd fit needs an odd order of 3 or more")
    if not (v.min() < 0 < v.max()):
        raise MeasureError("the sweep must cross zero")
    powers = np.column_stack([v ** n for n in range(order + 1)])
    coefficients, *_ = np.linalg.lstsq(powers, i, rcond=None)
    return float(coefficients[1]), float(coefficients[3])


def input_network(freq, z, starts):
    """Input network of one half fitted to its pin impedance, the best fit from several first guesses."""
    freq, z = _sweep(freq, z, "input impedance")
    scale = np.array([1e-15, 1e-6, 1.0, 1e-9, 1e-15])
    fields = ("c_shunt", "g_shunt", "r", "l", "c")

    def residual(p):
        error = (InputNetwork(*(p * scale)).impedance(freq) - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])

    best = None
    for start in starts:
        guess = np.array([getattr(start, name) for name in fields]) / scale
        solution = least_squares(residual, guess, bounds=([0, 0, 1e-3, 0, 1e-3], np.inf), x_scale="jac")
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise MeasureError("input network fit did not converge from any first guess")
    return InputNetwork(*(float(x) for x in best.x * scale))


def transconductance(freq, current_over_pin_voltage, network):
    """Transconductance behind the gate capacitance, least squares over the sweep's magnitudes."""
    freq, measured = _sweep(freq, current_over_pin_voltage, "transconductance")
    share = np.abs(network.gate_share(freq))
    return float(np.dot(share, np.abs(measured)) / np.dot(share, share))
