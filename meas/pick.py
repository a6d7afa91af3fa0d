"""Worst-case picks over a set of figures."""

import numpy as np

from meas.errors import MeasError


def _finite(values):
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasError("no values to pick from")
    if not np.isfinite(array).all():
        raise MeasError("a value to pick from is not finite")
    return array


def worst(values):
    """The value of largest magnitude, sign kept; the first of equals."""
    array = _finite(values)
    return float(array[np.argmax(np.abs(array))])


def least(values):
    return float(np.min(_finite(values)))


def most(values):
    return float(np.max(_finite(values)))
