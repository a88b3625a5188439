from __future__ import annotations

from dataclasses import dataclass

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

def tone_phasor(time, value, frequency: float, period: float | None = None,
                start: float | None = None, stop: float | None = None) -> complex:
    """Complex amplitude P of the sinusoid at frequency in a trace on a non-uniform time grid,
    so that the trace holds Re(P exp(2j pi f t)) with t the trace's own time.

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
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def tone_amplitude(time, value, frequency: float, period: float | None = None,
                   start: float | None = None, stop: float | None = None) -> float:
    """Amplitude of the sinusoid at frequency (see tone_phasor)."""
    return abs(tone_phasor(time, value, frequency, period, start, stop))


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


# STEPPED LEVELS

def level_windows(time, start: float, step: float, window: float) -> list[tuple[float, float]]:
    """The last window of each level of a source that steps up every step from start."""
    time = np.asarray(time, dtype=float)
    if not (step > 0 and 0 < window <= step):
        raise ToneError(f"window {window:g} s must be positive and no longer than the step {step:g} s")
    if time.size == 0 or not start > time[0]:
        raise ToneError(f"first level at {start:g} s does not start inside the trace")
    levels = (time[-1] - start) / step
    count = int(round(levels))
    if count < 1 or abs(levels - count) > 1e-6:
        raise ToneError(f"trace ends at {time[-1]:g} s, not a whole number of {step:g} s "
                        f"steps after {start:g} s (cut short?)")
    ends = [min(start + (level + 1) * step, time[-1]) for level in range(count)]
    return [(end - window, end) for end in ends]


# TWO-TONE INTERCEPT

IM3_SLOPE_RANGE = (2.5, 3.5)  # dB/dB
MIN_FLOOR_MARGIN_DB = 10.0
MIN_LEVEL_RISE_DB = 2.0
SOURCE_BALANCE_DB = 0.1  # between the two tones, and between the halves of a window


@dataclass
class TwoToneLevel:
    """Output amplitudes at one input level, over a window of two beat periods."""
    pin_dbm: float  # per tone
    gain_db: float
    fundamentals: tuple[float, float]  # f1, f2
    im3: tuple[float, float]  # 2f1-f2, 2f2-f1
    floor: float  # largest of the empty bins

    @property
    def iip3_dbm(self) -> float:
        return iip3_dbm(self.pin_dbm, *self.fundamentals, *self.im3)

    @property
    def floor_margin_db(self) -> float:
        if not self.floor > 0:
            raise ToneError("empty bins hold no signal at all, the floor cannot be judged")
        return float(20 * np.log10(min(self.im3) / self.floor))


def empty_bins(low: float, high: float, count: int = 5) -> list[float]:
    """Frequencies halfway between those that the two tones' mixing products reach."""
    spacing = high - low
    first = -(count // 2)
    return [low + (first + k + 0.5) * spacing for k in range(count)]


def two_tone_level(time, source, output, low: float, high: float,
                   start: float, stop: float) -> TwoToneLevel:
    """One input level, from a window that holds whole periods of half the tone spacing."""
    period = 2 / (high - low)

    def amplitude(trace, frequency):
        return tone_amplitude(time, trace, frequency, period=period, start=start, stop=stop)

    # SOURCE
    # Unequal tones, or a change between the window's halves, mean that the window is not
    # inside one level.
    sources = [amplitude(source, low), amplitude(source, high)]
    middle = stop - period / 2
    halves = [tone_amplitude(time, source, low, period=period / 2, start=begin, stop=end)
              for begin, end in ((stop - period, middle), (middle, stop))]
    for first, second, what in ((*sources, "the two tones"), (*halves, "the window's halves")):
        if abs(20 * np.log10(first / second)) > SOURCE_BALANCE_DB:
            raise ToneError(f"source amplitude differs between {what} ({first:.4g} and "
                            f"{second:.4g} V): the window is not inside one level")

    # OUTPUT
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    fundamental_low, fundamental_high, im3_low, im3_high = (amplitude(output, frequency)
                                                             for frequency in frequencies)
    floor = max(amplitude(output, frequency) for frequency in empty_bins(low, high))
    return TwoToneLevel(pin_dbm=available_power_dbm(float(np.mean(sources))),
                        gain_db=gain_db(fundamental_low, sources[0]),
                        fundamentals=(fundamental_low, fundamental_high),
                        im3=(im3_low, im3_high), floor=floor)


def im3_slopes(small: TwoToneLevel, large: TwoToneLevel) -> tuple[float, float]:
    """Rise of each IM3 product against the input, in dB per dB, between two levels."""
    rise = large.pin_dbm - small.pin_dbm
    if rise < MIN_LEVEL_RISE_DB:
        raise ToneError(f"levels {small.pin_dbm:.2f} and {large.pin_dbm:.2f} dBm are too close "
                        f"for a slope (at least {MIN_LEVEL_RISE_DB:g} dB apart, rising)")
    return tuple(float(20 * np.log10(high / low) / rise)
                 for low, high in zip(small.im3, large.im3))


def free_slope_iip3_dbm(small: TwoToneLevel, large: TwoToneLevel) -> float:
    """Input intercept with each IM3 product on its own measured slope, the worse side.

    The gap between the fundamental (1 dB/dB) and a product rising m dB/dB closes at
    m - 1 dB/dB, so the intercept lies 20 log10(fundamental / IM3) / (m - 1) above the
    larger level. With m = 3 this is the slope-3 figure."""
    slopes = im3_slopes(small, large)
    if not all(slope > 1 for slope in slopes):
        raise ToneError(f"IM3 slopes {slopes} do not rise faster than the fundamental")
    return float(min(large.pin_dbm + 20 * np.log10(fundamental / im3) / (slope - 1)
                     for fundamental, im3, slope in zip(large.fundamentals, large.im3, slopes)))


def intercept_figures(small: TwoToneLevel, large: TwoToneLevel) -> dict[str, float]:
    """IIP3 at the larger level, refused unless both IM3 products rise at third order and
    stand clear of the empty bins at both levels.

    The slope printed is that of the product which sets the intercept, and the floor margin
    is the least over both products and both levels.
    """
    slopes = im3_slopes(small, large)
    low, high = IM3_SLOPE_RANGE
    if not all(low <= slope <= high for slope in slopes):
        raise ToneError(f"IM3 slopes {slopes[0]:.2f} and {slopes[1]:.2f} dB/dB are not all "
                        f"inside {low:g} to {high:g}: the products are not third order "
                        f"(IIP3 would read {large.iip3_dbm:.2f} dBm)")
    margin = min(small.floor_margin_db, large.floor_margin_db)
    if margin < MIN_FLOOR_MARGIN_DB:
        raise ToneError(f"empty bins sit {margin:.1f} dB under IM3, closer than "
                        f"{MIN_FLOOR_MARGIN_DB:g} dB (IIP3 would read {large.iip3_dbm:.2f} dBm)")

    ratios = [im3 / fundamental for im3, fundamental in zip(large.im3, large.fundamentals)]
    setting = int(np.argmax(ratios))
    return {"iip3_dbm": large.iip3_dbm, "pin_dbm": large.pin_dbm, "gain_db": large.gain_db,
            "im3_slope_db": slopes[setting], "floor_margin_db": margin,
            "iip3_small_dbm": small.iip3_dbm, "pin_small_dbm": small.pin_dbm,
            "iip3_free_dbm": free_slope_iip3_dbm(small, large)}


# COMMAND LINE

def plot_trace(plot, name):
    if not plot.has(name):
        raise ToneError(f"no vector {name!r} in {plot.plotname!r}")
    return np.real(plot[name]).astype(float)


def function_figures(plot, frequency: float, window: float) -> dict[str, float]:
    """Gain of one tone over the last window of a transient."""
    time = plot_trace(plot, "time")
    stop = time[-1]
    source = tone_amplitude(time, plot_trace(plot, "v(src)"), frequency, start=stop - window)
    output = tone_amplitude(time, plot_trace(plot, "v(rf_out)"), frequency, start=stop - window)
    return {"gain_db": gain_db(output, source), "pin_dbm": available_power_dbm(source)}


def iip3_figures(plot, low: float, high: float, start: float, step: float) -> dict[str, float]:
    """Two-tone intercept from two levels, each read over the last two beat periods of its step."""
    time = plot_trace(plot, "time")
    source, output = plot_trace(plot, "v(src)"), plot_trace(plot, "v(rf_out)")
    windows = level_windows(time, start, step, 2 / (high - low))
    if len(windows) != 2:
        raise ToneError(f"expected two input levels, the trace holds {len(windows)}")
    small, large = (two_tone_level(time, source, output, low, high, begin, end)
                    for begin, end in windows)
    return intercept_figures(small, large)


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys

    from iselna.figures import report
    from iselna.rawfile import RawFileError, bench_raw, read_plot

    parser = argparse.ArgumentParser(prog="python3 -m iselna.tone")
    parser.add_argument("kind", choices=["function", "iip3"])
    parser.add_argument("rawfile", nargs="?", help="default: $SIGNOFF_DIR/KIND.raw")
    parser.add_argument("--start", type=float, help="iip3: time the first level comes on (s)")
    parser.add_argument("--step", type=float, help="iip3: time each level lasts (s)")
    arguments = parser.parse_args(argv)
    if arguments.kind == "iip3" and (arguments.start is None or arguments.step is None):
        parser.error("iip3 needs --start and --step")

    try:
        plot = read_plot(bench_raw(arguments.rawfile, f"{arguments.kind}.raw"))
        if arguments.kind == "function":
            figures = function_figures(plot, 24e9, 2e-9)
        else:
            figures = iip3_figures(plot, 24.0e9, 24.1e9, arguments.start, arguments.step)
    except (RawFileError, ToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    raise SystemExit(main())
