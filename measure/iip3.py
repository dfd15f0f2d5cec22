"""Two-tone third-order intercept from a transient record."""

import numpy as np

from measure.errors import MeasureError
from measure.tone import fit_tones

__all__ = ["tone_amplitudes", "power_dbm", "iip3_dbm", "two_tone_iip3"]


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Peak amplitudes of several tones, fitted jointly, in the order of `freqs`."""
    amplitudes, _ = fit_tones(t, v, freqs, t_start, t_stop)
    return amplitudes


def power_dbm(amplitude, r_load):
    """Power in dBm of a sine of peak `amplitude` across `r_load`."""
    return 10.0 * np.log10(np.asarray(amplitude) ** 2 / (2.0 * r_load) / 1e-3)


def iip3_dbm(p_in_dbm, p_fund_dbm, p_im3_dbm):
    return p_in_dbm + (p_fund_dbm - p_im3_dbm) / 2.0


def two_tone_iip3(t, v, f1, f2, p_in_dbm, t_start, t_stop, r_load):
    """Worst-case IIP3 in dBm of a two-tone record.

    `p_in_dbm` is the available power of each tone. The fundamentals at f1
    and f2 and the products at 2 f1 - f2 and 2 f2 - f1 are fitted jointly.
    The result uses the weaker fundamental and the stronger product, which
    is the lowest of the four pairings, so it does not depend on which tone
    is called f1.
    """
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
    return float(iip3_dbm(p_in_dbm, min(powers[0], powers[1]), max(powers[2], powers[3])))
