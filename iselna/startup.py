from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from iselna.figures import checked_trace
from iselna.rawfile import RawFileError, bench_raw, read_raw

SETTLE_FRACTION = 0.10  # tail of the run that gives the settled value


class StartupError(Exception):
    """A start-up trace that cannot be reduced."""


def settled_value(time, current) -> float:
    """Time-weighted mean of the current over the last 10% of the run."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    tail_start = time[-1] - SETTLE_FRACTION * (time[-1] - time[0])
    tail = time >= tail_start
    if np.count_nonzero(tail) < 2:
        return float(current[-1])
    return float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))


def ref_start_us(time, current, ramp_end: float, design_current: float,
                 band: float = 0.05) -> float | None:
    """Settling time of the reference after the supply ramp, in microseconds.

    None means the settled current is below half of the design current, so
    the reference did not start and no figure may be printed.
    """
    time, current = checked_trace(time, current, 3, StartupError)
    if not design_current > 0 or not 0 < band < 1:
        raise StartupError("design current must be positive and band within 0 to 1")
    if not time[0] <= ramp_end < time[-1]:
        raise StartupError(f"ramp end {ramp_end:g} s is outside the run")

    settled = settled_value(time, current)
    if settled < 0.5 * design_current:
        return None

    outside = np.abs(current - settled) > band * settled
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])

    # Interpolate the crossing back into the band so the figure does not
    # depend on where the simulator happened to place its time points.
    if last + 1 < time.size:
        edge = settled + band * settled * np.sign(current[last] - settled)
        step = current[last + 1] - current[last]
        fraction = (edge - current[last]) / step if step != 0 else 0.0
        fraction = min(max(fraction, 0.0), 1.0)
        crossing = time[last] + fraction * (time[last + 1] - time[last])
    else:
        crossing = time[last]
    return max(0.0, (crossing - ramp_end) * 1e6)


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iselna.startup")
    parser.add_argument("rawfile", nargs="?", help="default: $SIGNOFF_DIR/startup.raw")
    parser.add_argument("--time", dest="time_vector", default="time")
    parser.add_argument("--current", dest="current_vector", required=True)
    parser.add_argument("--ramp-end", type=float, required=True, help="seconds")
    parser.add_argument("--design-current", type=float, required=True,
                        help="amperes, at 27 C when --ptat is given")
    parser.add_argument("--ptat", action="store_true",
                        help="scale the design current to the run's temperature ($SIGNOFF_TEMP) "
                             "in proportion to absolute temperature")
    parser.add_argument("--band", type=float, default=0.05)
    parser.add_argument("--negate", action="store_true",
                        help="flip the sign of the current vector")
    arguments = parser.parse_args(argv)

    design = arguments.design_current
    if arguments.ptat:
        try:
            celsius = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            print("error: --ptat needs SIGNOFF_TEMP in degrees C", file=sys.stderr)
            return 2
        design *= (celsius + 273.15) / 300.15

    try:
        plots = [plot for plot in read_raw(bench_raw(arguments.rawfile, "startup.raw"))
                 if plot.has(arguments.time_vector) and plot.has(arguments.current_vector)]
        if len(plots) != 1:
            raise StartupError(f"expected one plot holding {arguments.time_vector} and "
                               f"{arguments.current_vector}, found {len(plots)}")
        time = np.real(plots[0][arguments.time_vector])
        current = np.real(plots[0][arguments.current_vector])
        if arguments.negate:
            current = -current
        figure = ref_start_us(time, current, arguments.ramp_end,
                              design, arguments.band)
    except (RawFileError, StartupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if figure is None:
        print(f"no ref_start_us: settled {arguments.current_vector} is below half of "
              f"{design:g} A, the reference did not start", file=sys.stderr)
        return 0
    print(f"ref_start_us = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
