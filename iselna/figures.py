from __future__ import annotations

import math
import sys


def report(figures: dict[str, float]) -> int:
    """Print figures as 'name = number' lines, or nothing at all if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite ({value})", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
