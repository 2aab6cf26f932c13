"""Measurements that the gorcdc testbenches run on ngspice results."""

import math
import numbers


class MeasurementError(ValueError):
    """A measurement could not give a trustworthy answer."""


def real_number(value, label, error=MeasurementError):
    """value as a float; a bool, a non-number or a non-finite value raises error."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{label} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{label} must be finite, got {value}")
    return value
