"""Tank centre frequency and loaded Q from an impedance sweep."""

from dataclasses import dataclass

import numpy as np

from measure.errors import MeasureError, checked_record

__all__ = ["Resonance", "resonance", "window"]

# half-span of a narrow sweep, in -3 dB widths of the resonance
WINDOW_WIDTHS = 1.2


@dataclass(frozen=True)
class Resonance:
    f0: float
    q: float
    r_peak: float
    z_peak: float


def resonance(freq, z) -> Resonance:
    """Centre, loaded Q and peak impedance of a single-peaked tank response.

    The peak of |z| is placed by a parabola through the largest sample and
    its two neighbours. The -3 dB points (|z| = peak / sqrt 2) are
    interpolated linearly between the samples that straddle them, and
    q = f0 / (f_high - f_low). r_peak is the real part of z at f0, so a
    negative value marks a tank whose losses are overcompensated.
    """
    freq, z = checked_record(freq, z, complex, 3, "tank sweep")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("tank sweep frequency does not rise monotonically")

    magnitude = np.abs(z)
    top = int(np.argmax(magnitude))
    if top == 0 or top == len(freq) - 1:
        raise MeasureError(
            f"tank peak lies at the sweep edge ({freq[top]:g} Hz), "
            f"sweep {freq[0]:g} to {freq[-1]:g} Hz"
        )

    # parabolic peak
    span = freq[top + 1] - freq[top - 1]
    x = (freq[top - 1:top + 2] - freq[top]) / span
    a, b, c = np.polyfit(x, magnitude[top - 1:top + 2], 2)
    offset = float(np.clip(-b / (2.0 * a), x[0], x[2])) if a < 0 else 0.0
    f0 = freq[top] + offset * span
    z_peak = float(np.polyval([a, b, c], offset))

    # -3 dB points
    level = z_peak / np.sqrt(2.0)
    below = np.nonzero(magnitude[:top] < level)[0]
    above = np.nonzero(magnitude[top + 1:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError(
            f"a -3 dB point of the tank at {f0:g} Hz lies outside the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz"
        )
    low = below[-1]
    high = top + 1 + above[0]
    f_low = np.interp(level, magnitude[low:low + 2], freq[low:low + 2])
    f_high = np.interp(level, magnitude[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])

    r_peak = float(np.interp(f0, freq, z.real))
    return Resonance(f0=float(f0), q=float(f0 / (f_high - f_low)), r_peak=r_peak, z_peak=float(z_peak))


def window(resonance, widths=WINDOW_WIDTHS):
    """Start and stop of a narrow sweep about a resonance: f0 plus and minus `widths` -3 dB widths.

    The -3 dB points lie half a width from f0, so a window of more than half a
    width on each side holds both, with room for a centre and Q that a coarse
    sweep gave.
    """
    f0, q = resonance.f0, resonance.q
    if not (np.isfinite(f0) and np.isfinite(q) and f0 > 0 and q > 0):
        raise MeasureError(f"no window about a resonance at {f0:g} Hz with Q {q:g}")
    if not widths > 0.5:
        raise MeasureError(f"a window of {widths:g} widths each side misses the -3 dB points")
    half = widths * f0 / q
    if half >= f0:
        raise MeasureError(f"a window of {widths:g} widths about {f0:g} Hz with Q {q:g} reaches 0 Hz")
    return f0 - half, f0 + half
