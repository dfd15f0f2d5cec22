"""Envelope and decay ratio of the tank ringing after a kick."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.ndimage import uniform_filter1d
from scipy.signal import hilbert

from measure.errors import MeasureError, checked_record

__all__ = ["envelope", "decay_ratio"]

BASELINE_PERIODS = 3
MARGIN = 2e-9
MAX_GRID_POINTS = 1 << 22


def _uniform(t, v, step=None):
    t, v = checked_record(t, v, float, 16, "transient record")

    # ngspice repeats a time point at some breakpoints, keep the last sample of each
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    if not np.all(np.diff(t) > 0):
        raise MeasureError("transient time does not rise monotonically")

    if step is None:
        step = float(np.median(np.diff(t)))
    count = int(np.floor((t[-1] - t[0]) / step)) + 1
    if count > MAX_GRID_POINTS:
        raise MeasureError(
            f"uniform grid of {step:g} s over {t[-1] - t[0]:g} s needs {count} points, "
            f"give a coarser step"
        )
    grid = t[0] + step * np.arange(count)
    return grid, CubicSpline(t, v)(grid)


def _carrier(grid, v):
    # strongest line of the record with its linear trend removed
    step = grid[1] - grid[0]
    v = v - np.polyval(np.polyfit(grid - grid[0], v, 1), grid - grid[0])
    size = 4 * len(v)
    spectrum = np.abs(np.fft.rfft(v * np.hanning(len(v)), size))
    spectrum[0] = 0.0
    peak = float(np.argmax(spectrum))
    index = int(peak)
    if 0 < index < len(spectrum) - 1:
        left, centre, right = np.log(spectrum[index - 1:index + 2] + 1e-300)
        peak += 0.5 * (left - right) / (left - 2.0 * centre + right)
    if peak <= 0.0:
        raise MeasureError("record holds no ringing to take a carrier frequency from")
    return peak / (size * step)


def envelope(t, v, step=None, carrier=None):
    """Envelope of a ringing record on a uniform time grid.

    The record is resampled by a cubic spline (step defaults to the median
    ngspice step) and the baseline (DC and drift) is removed by a moving
    average over BASELINE_PERIODS carrier periods. The envelope is the
    magnitude of the analytic signal. The carrier defaults to the strongest
    spectral line of the record. Returns (t_uniform, envelope).
    """
    grid, uniform = _uniform(t, v, step)
    if carrier is None:
        carrier = _carrier(grid, uniform)
    return grid, _analytic_magnitude(grid, uniform, carrier)


def _analytic_magnitude(grid, uniform, carrier):
    width = max(1, int(round(BASELINE_PERIODS / (carrier * (grid[1] - grid[0])))))
    baseline = uniform_filter1d(uniform, width, mode="nearest")
    return np.abs(hilbert(uniform - baseline))


def decay_ratio(t, v, t_kick, early=5e-9, late=40e-9, margin=MARGIN, carrier=None):
    """Envelope at t_kick + late over the envelope at t_kick + early.

    Each envelope value is the mean over one carrier period centred on its
    time, because the averaging removes the ripple that the kick edge and
    the record end leave on a Hilbert envelope. The carrier defaults to the
    strongest spectral line after the kick. A ratio above 1 means the
    ringing grows. The record must run to t_kick + late + margin.
    """
    t = np.asarray(t, dtype=float)
    t_early = t_kick + early
    t_late = t_kick + late
    if t[-1] < t_late + margin:
        raise MeasureError(
            f"record ends at {t[-1]:g} s, before t_kick + late + margin = {t_late + margin:g} s"
        )
    if t[0] > t_kick:
        raise MeasureError(f"record starts at {t[0]:g} s, after the kick at {t_kick:g} s")

    grid, uniform = _uniform(t, v)
    if carrier is None:
        after = grid >= t_kick
        carrier = _carrier(grid[after], uniform[after])
    magnitude = _analytic_magnitude(grid, uniform, carrier)
    period = 1.0 / carrier

    def mean_over_period(centre):
        window = np.abs(grid - centre) <= period / 2.0
        if np.count_nonzero(window) < 4:
            raise MeasureError("record is too coarse to average the envelope over a carrier period")
        return float(np.mean(magnitude[window]))

    value_early = mean_over_period(t_early)
    value_late = mean_over_period(t_late)
    if not value_early > 0.0:
        raise MeasureError(f"envelope is zero at t_kick + early = {t_early:g} s")
    return value_late / value_early
