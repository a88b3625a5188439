from __future__ import annotations

import argparse
import sys

import numpy as np

from iselna.figures import checked_trace, report
from iselna.rawfile import RawFileError, bench_raw, read_plot

RUNS = ("kick_mid.raw", "kick_c.raw")
NODES = ("v(xdut.xcore.mid)", "v(xdut.c)", "v(xdut.xcore.vcas)", "v(rf_out)")
EMITTER, BASE = "i(l.xdut.xinductors.le)", "i(l.xdut.xinductors.lb)"
PULSE = 1e-12
SETTLE = 20e-12       # after the pulse, before the envelope is read
EDGE = 20e-12         # trimmed from the end
DYNAMIC_DB = 100.0    # below the envelope's peak, the floor of a usable ring
NOISE_FLOOR = 1e-9    # V
BASELINE = 100e-12    # moving average taken off, so a non-oscillating tail (vcas's RC) is not read as a ring
MIN_CROSSINGS = 4
MAX_GAP = 2.0         # longest step after the pulse, in output-grid steps


class KickError(Exception):
    """A kick trace that cannot give a trustworthy decay rate."""


class QuietError(KickError):
    """A trace that settles without ringing."""


# ONE TRACE

def output_grid(time, first: float, last: float) -> np.ndarray:
    """Even grid from first to last at the trace's usual step there, starting on a trace point.

    The simulator cuts its step below the output step at breakpoints, so the usual (median)
    step is the output grid. A trace with a gap longer than MAX_GAP of those steps is refused,
    because the resample would bridge it with a straight line."""
    inside = time[(time >= first) & (time <= last)]
    if inside.size < 3:
        raise KickError(f"fewer than 3 points between {first:g} and {last:g} s")
    steps = np.diff(inside)
    step = float(np.median(steps))
    if steps.max() > MAX_GAP * step:
        raise KickError(f"a step of {steps.max():.3g} s after the pulse, more than {MAX_GAP:g} "
                        f"times the output step of {step:.3g} s")
    return inside[0] + step * np.arange(int(np.floor((inside[-1] - inside[0]) / step + 1e-6)) + 1)


def centred_average(value, half: int) -> np.ndarray:
    """Trapezoid mean of value over 2 * half steps centred on each point that has a whole
    window, value[half:-half], from a cumulative sum.

    The trapezoid ends and exact centring give the mean of the linear interpolant. The late
    peaks are a few nV beside a ring far larger at the window's early end, so a plain sum of
    2 * half points moves them by tenths of a dB."""
    value = np.asarray(value, dtype=float)
    if half < 1 or value.size <= 2 * half:
        raise KickError(f"cannot average {value.size} points over {2 * half} steps")
    total = np.concatenate(([0.0], np.cumsum(value)))
    inside = total[2 * half + 1:] - total[:-2 * half - 1]
    ends = (value[2 * half:] + value[:-2 * half]) / 2
    return (inside - ends) / (2 * half)


def ring(time, value, start: float) -> tuple[float, float]:
    """Decay in dB/ns and frequency in Hz of the late ringing after a pulse at start.

    The envelope (each half-cycle's peak) is read from the end of the pulse until it falls
    to the floor, and its later half is fitted, so the slowest mode sets the figure."""
    time, value = checked_trace(time, value, 16, KickError)
    before = time < start
    if not np.any(before) or start + PULSE + SETTLE >= time[-1] - EDGE:
        raise KickError(f"pulse at {start:g} s leaves no trace before or after it")

    grid = output_grid(time, start + PULSE + SETTLE, time[-1] - EDGE)
    deviation = np.interp(grid, time, value) - value[before][-1]
    half = max(int(round(BASELINE / (2 * (grid[1] - grid[0])))), 1)
    if grid.size <= 4 * half:
        raise KickError("trace after the pulse is shorter than two baseline windows")
    baseline = centred_average(deviation, half)
    grid = grid[2 * half:-2 * half]
    deviation = deviation[2 * half:-2 * half] - baseline[half:half + grid.size]

    # envelope from the peak of each half-cycle, between zero crossings
    signs = np.signbit(deviation)
    crossings = np.nonzero(signs[1:] != signs[:-1])[0] + 1
    if crossings.size < MIN_CROSSINGS:
        raise QuietError(f"only {crossings.size} zero crossings after the kick")
    peaks_t, peaks_a = [], []
    for first, last in zip(crossings[:-1], crossings[1:]):
        index = first + np.argmax(np.abs(deviation[first:last]))
        peaks_t.append(grid[index])
        peaks_a.append(abs(deviation[index]))
    peaks_t, peaks_a = np.array(peaks_t), np.array(peaks_a)
    peak = peaks_a.max()
    floor = max(peak * 10 ** (-DYNAMIC_DB / 20), NOISE_FLOOR)
    if peak <= 10 * floor:
        raise QuietError(f"no ringing above the floor ({peak:.3g} V at most)")

    below = np.nonzero(peaks_a < floor)[0]
    end = below[0] if below.size else peaks_a.size
    late = slice(end // 2, end)
    if end - end // 2 < MIN_CROSSINGS:
        raise QuietError(f"only {end - end // 2} half-cycles in the late ring")
    slope = np.polyfit(peaks_t[late], 20 * np.log10(peaks_a[late]), 1)[0]
    times = peaks_t[late]
    frequency = (times.size - 1) / (2 * (times[-1] - times[0]))
    return slope * 1e-9, frequency


def worst(rings: list[tuple[float, float]]) -> tuple[float, float]:
    """The ring that decays slowest (or grows fastest)."""
    if not rings:
        raise KickError("no ring to judge")
    return max(rings, key=lambda item: item[0])


# RAW FILES

def collector_current(plot, start: float) -> float:
    """Q1's collector current just before the pulse, I(Le) - I(Lb)."""
    time = np.real(plot["time"])
    before = np.nonzero(time < start)[0]
    if before.size == 0:
        raise KickError("no point before the pulse")
    return float(np.real(plot[EMITTER][before[-1]] - plot[BASE][before[-1]]))


def kick_figures(paths, start: float, window: tuple[float, float]) -> dict[str, float]:
    rings, points = [], []
    for path in paths:
        plot = read_plot(path)
        current = collector_current(plot, start)
        if not window[0] <= current <= window[1]:
            raise KickError(f"{path}: Q1 carries {current * 1e3:.3g} mA before the kick, "
                            f"outside {window[0] * 1e3:g} to {window[1] * 1e3:g} mA")
        time = np.real(plot["time"])
        ringing = []
        for node in NODES:
            try:
                ringing.append(ring(time, plot[node], start))
            except QuietError:
                continue
        if not ringing:
            raise KickError(f"{path}: no node rings after the kick")
        rings += ringing
        points.append(time.size)
    decay, frequency = worst(rings)
    return {"decay_db_ns": decay, "ring_ghz": frequency / 1e9, "points": float(min(points))}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iselna.kick")
    parser.add_argument("raw", nargs="*", help=f"raw files (default {' '.join(RUNS)})")
    parser.add_argument("--start", type=float, required=True, help="pulse start in s")
    parser.add_argument("--ic-window", type=float, nargs=2, required=True,
                        metavar=("LOW", "HIGH"), help="Q1 collector current in A")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        paths = arguments.raw or [bench_raw(None, name) for name in RUNS]
        figures = kick_figures(paths, arguments.start, tuple(arguments.ic_window))
    except (RawFileError, KickError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
