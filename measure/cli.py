"""Output helpers for bench scripts."""

import math
import sys

__all__ = ["fail", "figure", "figures"]


def fail(message):
    """Print `message` on stderr and exit with status 1."""
    print(message, file=sys.stderr, flush=True)
    sys.exit(1)


def _checked(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        fail(f"figure {name} is not a number: {value!r}")
    if not math.isfinite(number):
        fail(f"figure {name} is not finite: {number}")
    return number


def figure(name, value):
    """Print one figure as `name = value`, or fail when it is not finite."""
    print("%s = %.6g" % (name, _checked(name, value)), flush=True)


def figures(values):
    """Print several figures, or none of them when any is not finite.

    `values` is a mapping or a list of (name, value) pairs, since a bench may
    print one name once per mode. A bench script should collect its figures
    and hand them over here, so that a bad input stops it before anything
    reaches stdout.
    """
    pairs = values.items() if hasattr(values, "items") else values
    numbers = [(name, _checked(name, value)) for name, value in pairs]
    for name, number in numbers:
        print("%s = %.6g" % (name, number))
    sys.stdout.flush()
