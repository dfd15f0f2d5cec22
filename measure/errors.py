class MeasureError(Exception):
    """A measurement cannot be made from the data it was given."""


class RawError(MeasureError):
    """An ngspice raw file is missing, truncated or malformed."""
