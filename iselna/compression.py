from __future__ import annotations

import numpy as np

from iselna.tone import (ToneError, available_power_dbm, gain_db, level_windows, plot_trace,
                         tone_amplitude)

COMPRESSION_DB = 1.0
MIN_BACKOFF_DB = 10.0  # of the reference level under the compression point
SETTLED_DB = 0.02  # output change between the halves of a window


def compression_point(pin_dbm, gains_db, compression_db: float = COMPRESSION_DB):
    """Input power at which the gain has fallen by compression_db from that of the first level.

    Levels must rise. The point is interpolated linearly in dB between the last level above
    it and the first level at or below it, and a run that never gets there has no point.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != gains_db.shape or pin_dbm.size < 2:
        raise ToneError("need at least two levels, each with one input power and one gain")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(gains_db))):
        raise ToneError("input powers and gains must be finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ToneError(f"input levels must rise, got {np.round(pin_dbm, 2).tolist()} dBm")

    drop = gains_db[0] - gains_db
    past = np.flatnonzero(drop >= compression_db)
    if past.size == 0:
        raise ToneError(f"gain never falls by {compression_db:g} dB (at most {drop.max():.2f} dB "
                        f"at up to {pin_dbm[-1]:.2f} dBm)")
    index = past[0]
    before, after = index - 1, index
    fraction = (compression_db - drop[before]) / (drop[after] - drop[before])
    point = pin_dbm[before] + fraction * (pin_dbm[after] - pin_dbm[before])

    if point - pin_dbm[0] < MIN_BACKOFF_DB:
        raise ToneError(f"reference level {pin_dbm[0]:.2f} dBm is within {MIN_BACKOFF_DB:g} dB of "
                        f"the compression point {point:.2f} dBm, so its gain is not small-signal")
    return float(point)


def level_gain(time, source, output, frequency: float, start: float,
               stop: float) -> tuple[float, float]:
    """Available input power and transducer gain of one level, which must have settled."""
    middle = 0.5 * (start + stop)
    halves = [tone_amplitude(time, output, frequency, start=begin, stop=end)
              for begin, end in ((start, middle), (middle, stop))]
    change = 20 * np.log10(halves[1] / halves[0])
    if abs(change) > SETTLED_DB:
        raise ToneError(f"output moves by {change:.3f} dB across the window {start:g} to "
                        f"{stop:g} s: the level has not settled")
    source_amplitude = tone_amplitude(time, source, frequency, start=start, stop=stop)
    output_amplitude = tone_amplitude(time, output, frequency, start=start, stop=stop)
    return (available_power_dbm(source_amplitude), gain_db(output_amplitude, source_amplitude))


def compression_figures(plot, frequency: float, start: float, step: float,
                        window: float) -> dict[str, float]:
    """Gain at each level of a stepped tone, and the input 1 dB compression point."""
    time = plot_trace(plot, "time")
    source, output = plot_trace(plot, "v(src)"), plot_trace(plot, "v(rf_out)")
    levels = [level_gain(time, source, output, frequency, begin, end)
              for begin, end in level_windows(time, start, step, window)]
    pin_dbm, gains_db = zip(*levels)

    point = compression_point(pin_dbm, gains_db)
    figures = {"p1db_in_dbm": point, "gain_ss_db": gains_db[0], "pin_ss_dbm": pin_dbm[0],
               "p1db_out_dbm": point + gains_db[0] - COMPRESSION_DB}
    for number, (pin, gain) in enumerate(levels, start=1):
        figures[f"pin_{number}_dbm"] = pin
        figures[f"gain_{number}_db"] = gain
    return figures


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys

    from iselna.figures import report
    from iselna.rawfile import RawFileError, bench_raw, read_plot

    parser = argparse.ArgumentParser(prog="python3 -m iselna.compression")
    parser.add_argument("rawfile", nargs="?", help="default: $SIGNOFF_DIR/p1db.raw")
    parser.add_argument("--frequency", type=float, default=24e9, help="tone (Hz)")
    parser.add_argument("--start", type=float, required=True, help="first level on (s)")
    parser.add_argument("--step", type=float, required=True, help="time each level lasts (s)")
    parser.add_argument("--window", type=float, required=True,
                        help="analysed end of each level (s)")
    arguments = parser.parse_args(argv)

    try:
        plot = read_plot(bench_raw(arguments.rawfile, "p1db.raw"))
        figures = compression_figures(plot, arguments.frequency, arguments.start,
                                      arguments.step, arguments.window)
    except (RawFileError, ToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    raise SystemExit(main())
