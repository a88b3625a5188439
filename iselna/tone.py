from __future__ import annotations

import numpy as np
from scipy.interpolate import CubicSpline

Z0 = 50.0
SAMPLES_PER_PERIOD = 64  # of the analysed tone, on the uniform grid
MIN_STEPS_PER_PERIOD = 8  # of the analysed tone, on the simulator's own grid


class ToneError(Exception):
    """A waveform that cannot give a trustworthy tone amplitude."""


# WINDOW

def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.real(np.asarray(value)).astype(float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ToneError("time and value must be 1-D arrays of equal length")
    if time.size < 4:
        raise ToneError(f"trace has only {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("trace holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ToneError("time is not strictly increasing")
    return time, value


def analysis_window(time, period: float, start: float | None = None,
                    stop: float | None = None) -> tuple[float, float]:
    """The longest span of whole periods that ends at stop and begins after start."""
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not period > 0:
        raise ToneError("period must be positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ToneError(f"window {start:g} to {stop:g} s is not inside the trace "
                        f"{time[0]:g} to {time[-1]:g} s")

    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 1:
        raise ToneError(f"window of {stop - start:g} s holds no whole period of {period:g} s")
    return stop - periods * period, stop


# AMPLITUDE

def tone_amplitude(time, value, frequency: float, period: float | None = None,
                   start: float | None = None, stop: float | None = None) -> float:
    """Amplitude of the sinusoid at frequency in a trace on a non-uniform time grid.

    The window holds a whole number of periods (period defaults to 1/frequency,
    give the beat period for several tones). The trace is resampled there by a
    cubic spline onto a uniform grid, and the Fourier sum over that grid is
    exact for every harmonic of 1/period below half its sample rate.
    """
    time, value = _check_trace(time, value)
    if not frequency > 0:
        raise ToneError("frequency must be positive")
    period = 1 / frequency if period is None else period

    cycles = frequency * period
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise ToneError(f"{frequency:g} Hz is not a whole multiple of 1/period "
                        f"({1 / period:g} Hz), the window would leak")
    low, high = analysis_window(time, period, start, stop)

    inside = (time >= low) & (time <= high)
    steps = np.diff(time[(time >= low - 1e-15) & (time <= high + 1e-15)])
    if steps.size == 0 or steps.max() > 1 / (MIN_STEPS_PER_PERIOD * frequency):
        raise ToneError(f"trace is sampled too coarsely for {frequency:g} Hz "
                        f"(largest step {steps.max() if steps.size else np.inf:g} s)")
    if np.count_nonzero(inside) < MIN_STEPS_PER_PERIOD:
        raise ToneError("too few samples inside the window")

    count = int(round((high - low) * frequency)) * SAMPLES_PER_PERIOD
    grid = low + (high - low) * np.arange(count) / count
    first = max(int(np.searchsorted(time, low)) - 3, 0)
    last = min(int(np.searchsorted(time, high)) + 4, time.size)
    samples = CubicSpline(time[first:last], value[first:last])(grid)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(phasor))


# GAIN AND IIP3

def gain_db(vout_amplitude: float, source_emf_amplitude: float) -> float:
    """Transducer gain into 50 ohm from a 50 ohm source of the given open-circuit amplitude."""
    if not (vout_amplitude > 0 and source_emf_amplitude > 0):
        raise ToneError("amplitudes must be positive")
    return float(20 * np.log10(2 * abs(vout_amplitude) / abs(source_emf_amplitude)))


def available_power_dbm(source_emf_amplitude: float, rs: float = Z0) -> float:
    """Available power of a source of the given open-circuit amplitude."""
    if not source_emf_amplitude > 0:
        raise ToneError("source amplitude must be positive")
    watts = source_emf_amplitude ** 2 / (8 * rs)
    return float(10 * np.log10(watts / 1e-3))


def iip3_dbm(pin_dbm: float, fundamental_low: float, fundamental_high: float,
             im3_low: float, im3_high: float) -> float:
    """Two-tone IIP3 from output amplitudes at f1, f2, 2f1-f2 and 2f2-f1.

    Each IM3 product is compared with its neighbouring fundamental, and the
    lower of the two intercepts is returned. pin_dbm is the power per tone.
    """
    amplitudes = (fundamental_low, fundamental_high, im3_low, im3_high)
    if not all(np.isfinite(a) and a > 0 for a in amplitudes):
        raise ToneError(f"tone amplitudes must be finite and positive, got {amplitudes}")
    low = pin_dbm + 10 * np.log10(fundamental_low / im3_low)
    high = pin_dbm + 10 * np.log10(fundamental_high / im3_high)
    return float(min(low, high))


# COMMAND LINE

def _trace(plot, name):
    if not plot.has(name):
        raise ToneError(f"no vector {name!r} in {plot.plotname!r}")
    return np.real(plot[name]).astype(float)


def function_figures(plot, frequency: float, window: float) -> dict[str, float]:
    """Gain of one tone over the last window of a transient."""
    time = _trace(plot, "time")
    stop = time[-1]
    source = tone_amplitude(time, _trace(plot, "v(src)"), frequency, start=stop - window)
    output = tone_amplitude(time, _trace(plot, "v(rf_out)"), frequency, start=stop - window)
    return {"gain_db": gain_db(output, source), "pin_dbm": available_power_dbm(source)}


def iip3_figures(plot, low: float, high: float, window: float) -> dict[str, float]:
    """Two-tone intercept over the last window, which must hold whole beat periods."""
    time = _trace(plot, "time")
    source, output = _trace(plot, "v(src)"), _trace(plot, "v(rf_out)")
    start = time[-1] - window
    period = 1 / (high - low)

    def amplitude(trace, frequency):
        return tone_amplitude(time, trace, frequency, period=period, start=start)

    pin = available_power_dbm(0.5 * (amplitude(source, low) + amplitude(source, high)))
    outputs = [amplitude(output, f) for f in (low, high, 2 * low - high, 2 * high - low)]
    return {"iip3_dbm": iip3_dbm(pin, *outputs), "pin_dbm": pin,
            "gain_db": gain_db(outputs[0], amplitude(source, low))}


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys

    from iselna.figures import report
    from iselna.rawfile import RawFileError, bench_raw, read_plot

    parser = argparse.ArgumentParser(prog="python3 -m iselna.tone")
    parser.add_argument("kind", choices=["function", "iip3"])
    parser.add_argument("rawfile", nargs="?", help="default: $SIGNOFF_DIR/KIND.raw")
    arguments = parser.parse_args(argv)

    try:
        plot = read_plot(bench_raw(arguments.rawfile, f"{arguments.kind}.raw"))
        if arguments.kind == "function":
            figures = function_figures(plot, 24e9, 2e-9)
        else:
            figures = iip3_figures(plot, 24.0e9, 24.1e9, 20e-9)
    except (RawFileError, ToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    raise SystemExit(main())
