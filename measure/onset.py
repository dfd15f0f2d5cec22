"""Replica tank: negative-conductance ratio, onset code, growth law, flag time and limit cycle."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.ndimage import uniform_filter1d

from measure.decay import _uniform
from measure.errors import MeasureError, checked_record

__all__ = ["Crossing", "crossing", "ratio", "onset_code", "growth_rate", "envelope", "fitted_growth_rate",
           "noise_rms", "flag_time", "limit_cycle", "k3_from_limit_cycle", "stationary_rms"]


@dataclass(frozen=True)
class Crossing:
    f0: float
    g: float
    c: float


def crossing(freq, y) -> Crossing:
    """Tank admittance where its susceptance rises through zero.

    g is the conductance there and c half the slope of the susceptance
    against angular frequency, the tank's capacitance for a parallel LC.
    Unlike the peak of |z|, the crossing holds for a net conductance of
    either sign, so it serves at codes past the onset too.
    """
    freq, y = checked_record(freq, y, complex, 3, "tank admittance sweep")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("tank admittance sweep frequency does not rise monotonically")
    b = y.imag
    rising = np.nonzero((b[:-1] < 0.0) & (b[1:] >= 0.0))[0]
    if len(rising) != 1:
        raise MeasureError(f"the susceptance rises through zero {len(rising)} times between "
                           f"{freq[0]:g} and {freq[-1]:g} Hz, not once")
    index = int(rising[0])
    share = -b[index] / (b[index + 1] - b[index])
    f0 = freq[index] + share * (freq[index + 1] - freq[index])
    g = y.real[index] + share * (y.real[index + 1] - y.real[index])
    slope = (b[index + 1] - b[index]) / (2.0 * math.pi * (freq[index + 1] - freq[index]))
    return Crossing(f0=float(f0), g=float(g), c=float(slope / 2.0))


def ratio(g_on, g_off):
    """r, the negative conductance over the tank's own loss: 1 - g_on / g_off."""
    if not g_off > 0.0:
        raise MeasureError(f"tank loss {g_off:g} S is not positive")
    return 1.0 - g_on / g_off


def onset_code(ratios):
    """Lowest code whose r reaches 1, or None where no code does.

    `ratios` maps every code from 0 up to its highest to r.
    """
    codes = sorted(ratios)
    if not codes or codes != list(range(len(codes))):
        raise MeasureError(f"onset needs r at every code from 0, got codes {codes}")
    for code in codes:
        if not math.isfinite(ratios[code]):
            raise MeasureError(f"r at code {code} is not finite ({ratios[code]})")
    return next((code for code in codes if ratios[code] >= 1.0), None)


def growth_rate(g, c):
    """Growth rate of the envelope in 1/s, -g / (2 c): positive where the tank grows."""
    if not c > 0.0:
        raise MeasureError(f"tank capacitance {c:g} F is not positive")
    return -g / (2.0 * c)


def envelope(t, v, carrier, periods=2):
    """Peak envelope of a record about a known carrier, on a uniform grid.

    The record is mixed down by the carrier and averaged over `periods`
    carrier periods, so each value depends on its neighbourhood alone. A
    Hilbert envelope would leak the large end of a growing record into its
    quiet start.
    """
    if not carrier > 0.0:
        raise MeasureError(f"carrier {carrier:g} Hz is not positive")
    grid, uniform = _uniform(t, v)
    samples = max(1, int(round(periods / (carrier * (grid[1] - grid[0])))))
    if samples < 8:
        raise MeasureError("record is too coarse to follow a carrier period")
    baseline = uniform_filter1d(uniform, 3 * samples // periods, mode="nearest")
    mixed = (uniform - baseline) * np.exp(-2j * math.pi * carrier * grid)
    smooth = uniform_filter1d(mixed.real, samples, mode="nearest") + 1j * uniform_filter1d(mixed.imag, samples, mode="nearest")
    return grid, 2.0 * np.abs(smooth)


def fitted_growth_rate(t, v, low, high, carrier):
    """Growth rate of a record's envelope between two levels, in 1/s.

    The fit takes the envelope from its last rise through `low` before it
    first reaches `high` to that point, so noise before the growth sets in
    is left out, and fits log(envelope) to a line by least squares.
    """
    if not 0.0 < low < high:
        raise MeasureError(f"growth levels {low:g} and {high:g} are not rising and positive")
    grid, magnitude = envelope(t, v, carrier)
    reached = np.nonzero(magnitude >= high)[0]
    if len(reached) == 0:
        raise MeasureError(f"envelope never reaches {high:g} (largest {np.max(magnitude):g})")
    end = int(reached[0])
    under = np.nonzero(magnitude[:end] < low)[0]
    if len(under) == 0:
        raise MeasureError(f"envelope starts above {low:g}, so its growth cannot be fitted")
    start = int(under[-1]) + 1
    if end - start < 16:
        raise MeasureError("too few samples between the growth levels to fit a rate")
    slope, _ = np.polyfit(grid[start:end + 1], np.log(magnitude[start:end + 1]), 1)
    return float(slope)


def noise_rms(density_at_f0, g, c):
    """RMS voltage of a single-pole tank from its output noise density at the centre.

    density_at_f0 is the one-sided output noise in V/sqrt(Hz) at f0, g the
    net conductance and c the capacitance there. The tank turns a white
    current density S into S / |g|^2 at f0 and S / (4 |g| c) in all.
    """
    if not g > 0.0:
        raise MeasureError(f"a tank with net conductance {g:g} S has no stationary noise")
    if not c > 0.0:
        raise MeasureError(f"tank capacitance {c:g} F is not positive")
    return float(abs(density_at_f0) * math.sqrt(g / (4.0 * c)))


def flag_time(rate, start, threshold):
    """Time for an envelope growing at `rate` to go from `start` to `threshold`."""
    if not 0.0 < start < threshold:
        raise MeasureError(f"start {start:g} must be positive and under the threshold {threshold:g}")
    if not rate > 0.0:
        return math.inf
    return math.log(threshold / start) / rate


def limit_cycle(r, k3):
    """Peak limit cycle of a tank whose negative conductance compresses as g (v - k3 v^3).

    A^2 = (4/3)(r - 1) / (r k3), and no limit cycle below r = 1.
    """
    if not k3 > 0.0:
        raise MeasureError(f"cubic term {k3:g} 1/V^2 is not positive")
    if r <= 1.0:
        return 0.0
    return math.sqrt(4.0 * (r - 1.0) / (3.0 * r * k3))


def k3_from_limit_cycle(amplitude, r):
    """The cubic term that a limit cycle of peak `amplitude` at ratio r implies."""
    if not r > 1.0:
        raise MeasureError(f"no limit cycle at r = {r:g}")
    if not amplitude > 0.0:
        raise MeasureError(f"limit cycle amplitude {amplitude:g} is not positive")
    return 4.0 * (r - 1.0) / (3.0 * r * amplitude**2)


def stationary_rms(t, v, start):
    """RMS of a record from `start` to its end, its mean removed, on a uniform grid."""
    t, v = checked_record(t, v, float, 16, "transient record")
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    if not start < t[-1] - 1e-12:
        raise MeasureError(f"record ends at {t[-1]:g} s, before the window start {start:g} s")
    grid = np.linspace(start, t[-1], max(64, int(np.count_nonzero(t >= start)) * 2))
    values = np.interp(grid, t, v)
    return float(np.sqrt(np.mean((values - values.mean())**2)))
