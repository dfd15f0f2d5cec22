"""Two-tone third-order intercept from a transient record."""

import numpy as np

from measure.errors import MeasureError
from measure.tone import fit_tones

__all__ = ["tone_amplitudes", "power_dbm", "iip3_dbm", "two_tone_iip3", "two_tone_levels", "slope",
           "compression_point"]


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Peak amplitudes of several tones, fitted jointly, in the order of `freqs`."""
    amplitudes, _ = fit_tones(t, v, freqs, t_start, t_stop)
    return amplitudes


def power_dbm(amplitude, r_load):
    """Power in dBm of a sine of peak `amplitude` across `r_load`."""
    return 10.0 * np.log10(np.asarray(amplitude) ** 2 / (2.0 * r_load) / 1e-3)


def iip3_dbm(p_in_dbm, p_fund_dbm, p_im3_dbm):
    return p_in_dbm + (p_fund_dbm - p_im3_dbm) / 2.0


def two_tone_levels(t, v, f1, f2, t_start, t_stop, r_load):
    """Power in dBm of the weaker fundamental and of the stronger third-order product."""
    if f1 == f2:
        raise MeasureError("two-tone test needs two different frequencies")
    low, high = sorted((f1, f2))
    freqs = [low, high, 2.0 * low - high, 2.0 * high - low]
    if freqs[2] <= 0.0:
        raise MeasureError(f"product 2 f1 - f2 of {low:g} Hz and {high:g} Hz is not positive")
    amplitudes = tone_amplitudes(t, v, freqs, t_start, t_stop)
    if not np.all(amplitudes > 0.0):
        raise MeasureError("a two-tone fundamental or product has zero amplitude")
    powers = power_dbm(amplitudes, r_load)
    return float(min(powers[0], powers[1])), float(max(powers[2], powers[3]))


def two_tone_iip3(t, v, f1, f2, p_in_dbm, t_start, t_stop, r_load):
    """Worst-case IIP3 in dBm of a two-tone record.

    `p_in_dbm` is the available power of each tone. The fundamentals at f1
    and f2 and the products at 2 f1 - f2 and 2 f2 - f1 are fitted jointly.
    The result uses the weaker fundamental and the stronger product, which
    is the lowest of the four pairings, so it does not depend on which tone
    is called f1.
    """
    fundamental, product = two_tone_levels(t, v, f1, f2, t_start, t_stop, r_load)
    return float(iip3_dbm(p_in_dbm, fundamental, product))


def _sorted_sweep(p_in_dbm, levels, what):
    p_in = np.asarray(p_in_dbm, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if p_in.ndim != 1 or p_in.shape != levels.shape or len(p_in) < 2:
        raise MeasureError(f"{what} needs two equal-length sweeps of at least 2 points")
    if not (np.all(np.isfinite(p_in)) and np.all(np.isfinite(levels))):
        raise MeasureError(f"{what} holds non-finite values")
    order = np.argsort(p_in)
    if np.any(np.diff(p_in[order]) <= 0.0):
        raise MeasureError(f"{what} repeats an input power")
    return p_in[order], levels[order]


def slope(p_in_dbm, levels_dbm):
    """Least-squares slope of an output level against input power, both in dB."""
    p_in, levels = _sorted_sweep(p_in_dbm, levels_dbm, "slope")
    return float(np.polyfit(p_in, levels, 1)[0])


def compression_point(p_in_dbm, gains_db, drop_db=1.0):
    """Input power at which the gain has fallen by `drop_db` from its value at the lowest power.

    The sweep may come in any order. The point is interpolated between the
    last power above the drop and the first one past it.
    """
    if not drop_db > 0.0:
        raise MeasureError(f"compression drop must be positive, not {drop_db}")
    p_in, gains = _sorted_sweep(p_in_dbm, gains_db, "compression point")
    drop = gains[0] - gains
    past = np.nonzero(drop >= drop_db)[0]
    if len(past) == 0:
        raise MeasureError(f"gain fell by only {drop.max():.2f} dB up to {p_in[-1]:g} dBm")
    index = past[0]
    share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(p_in[index - 1] + share * (p_in[index] - p_in[index - 1]))
