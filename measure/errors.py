import numpy as np


class MeasureError(Exception):
    """A measurement cannot be made from the data it was given."""


class RawError(MeasureError):
    """An ngspice raw file is missing, truncated or malformed."""


def checked_record(scale, values, value_type, minimum, what):
    """Both arrays of a sweep or a transient as numpy arrays, or MeasureError."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=value_type)
    if scale.ndim != 1 or scale.shape != values.shape or len(scale) < minimum:
        raise MeasureError(f"{what} needs two equal-length arrays of at least {minimum} points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what} holds non-finite values")
    return scale, values
