"""Tone amplitude and phase by least squares on ngspice time points."""

import numpy as np

from measure.errors import MeasureError
from measure.rf import gain_db

__all__ = ["fit_tones", "fit_tone", "tone_gain_db"]


def _window(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if not t_stop > t_start:
        raise MeasureError(f"fit window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"fit window {t_start:g} to {t_stop:g} s is not inside the record "
            f"{t[0]:g} to {t[-1]:g} s"
        )
    inside = (t >= t_start) & (t <= t_stop)
    t, v = t[inside], v[inside]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("fit window holds non-finite values")
    return t, v


def _weights(t):
    # trapezoid weights, so that dense ngspice steps around an edge do not dominate the fit
    gaps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += gaps / 2.0
    weights[1:] += gaps / 2.0
    return weights


def fit_tones(t, v, freqs, t_start, t_stop):
    """Joint least-squares fit of DC plus one cosine and sine per frequency.

    Returns (amplitudes, phases) as arrays in the order of `freqs`, with
    v = dc + sum(amplitude * cos(2 pi f t + phase)). Samples are weighted by
    their share of the window, since ngspice steps are not uniform. The
    window must cover at least one period of the closest tone spacing.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    t, v = _window(t, v, t_start, t_stop)
    if np.any(freqs <= 0.0):
        raise MeasureError("tone frequencies must be positive")
    spacing = np.min(np.diff(np.sort(np.append(freqs, 0.0))))
    if spacing <= 0.0:
        raise MeasureError("tone frequencies must differ")
    if (t_stop - t_start) * spacing < 1.0:
        raise MeasureError(
            f"fit window of {t_stop - t_start:g} s is shorter than one period of "
            f"the closest tone spacing ({spacing:g} Hz)"
        )
    if len(t) < 2 * len(freqs) + 4:
        raise MeasureError(f"fit window holds only {len(t)} time points")

    phase = 2.0 * np.pi * np.outer(t, freqs)
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    root = np.sqrt(_weights(t))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tone fit is singular, the window is too coarse for these frequencies")

    count = len(freqs)
    cosine = solution[1:1 + count]
    sine = solution[1 + count:]
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def fit_tone(t, v, freq, t_start, t_stop, harmonics=1):
    """Amplitude and phase of one tone, v = dc + amplitude * cos(2 pi f t + phase).

    `harmonics` is the highest harmonic order fitted alongside the
    fundamental (1 fits the fundamental alone). Fitting the harmonics that
    are present keeps them out of the fundamental when the window does not
    hold a whole number of periods.
    """
    if harmonics < 1:
        raise MeasureError(f"harmonics must be 1 or more, not {harmonics}")
    orders = np.arange(1, int(harmonics) + 1)
    amplitudes, phases = fit_tones(t, v, freq * orders, t_start, t_stop)
    return float(amplitudes[0]), float(phases[0])


def tone_gain_db(amp_out_diff, amp_emf):
    """Gain from the available port amplitude (half the EMF) to the load."""
    return gain_db(amp_out_diff, amp_emf)
