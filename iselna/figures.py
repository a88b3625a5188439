from __future__ import annotations

import math
import sys

import numpy as np


def report(figures: dict[str, float]) -> int:
    """Print figures as 'name = number' lines, or nothing at all if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite ({value})", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def checked_trace(time, value, minimum: int, error: type[Exception]):
    """Time and a real trace as float arrays, refused with error unless both are 1-D, of
    equal length and at least minimum points, finite, and rising in time."""
    time = np.asarray(time, dtype=float)
    value = np.real(np.asarray(value)).astype(float)
    if time.ndim != 1 or time.shape != value.shape or time.size < minimum:
        raise error(f"time and trace must be 1-D arrays of equal length, {minimum} points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise error("trace holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise error("time is not strictly increasing")
    return time, value
