from __future__ import annotations

import numpy as np

from iselna.tone import ToneError, tone_phasor

RIPPLE_FREQUENCIES = (1e6, 10e6, 100e6, 1e9)
GAIN_FREQUENCY = 24e9
MIN_CURRENT = 3e-3  # half of Q1's 6 mA at tt, well above a dead reference
COPIES = ("low", "mid", "high")  # supply at vdd - step, vdd, vdd + step
MODULATION_FREQUENCIES = (100e6, 1e9)
MIN_FLOOR_MARGIN_DB = 10.0
MIN_RIPPLE = 0.1e-3  # V, against 5 mV applied


class RippleError(Exception):
    """A supply-rejection result that is missing or cannot be trusted."""


def frequency_label(frequency: float) -> str:
    """Name part for a frequency: 100e6 gives 100mhz."""
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if frequency >= scale:
            value = frequency / scale
            break
    else:
        unit, value = "hz", frequency
    if abs(value - round(value)) > 1e-9 * value:
        raise RippleError(f"{frequency:g} Hz has no whole-number label")
    return f"{int(round(value))}{unit}"


def _point(frequency, value, wanted: float, what: str) -> complex:
    frequency = np.real(np.asarray(frequency)).astype(float)
    matches = np.flatnonzero(np.abs(frequency - wanted) <= 1e-6 * wanted)
    if matches.size != 1:
        raise RippleError(f"{what}: no single point at {wanted:g} Hz among "
                          f"{np.round(frequency, 0).tolist()}")
    result = complex(np.asarray(value)[matches[0]])
    if not np.isfinite(result):
        raise RippleError(f"{what}: value at {wanted:g} Hz is not finite")
    return result


# RIPPLE TO THE OUTPUT

def ripple_transfer_db(frequency, output, supply,
                       frequencies=RIPPLE_FREQUENCIES) -> dict[str, float]:
    """Output amplitude over supply ripple amplitude, in dB, at each ripple frequency."""
    figures = {}
    for wanted in frequencies:
        out = _point(frequency, output, wanted, "output")
        ripple = _point(frequency, supply, wanted, "supply")
        if ripple == 0 or out == 0:
            raise RippleError(f"zero ripple or zero output at {wanted:g} Hz")
        figures[f"ripple_{frequency_label(wanted)}_db"] = float(20 * np.log10(abs(out / ripple)))
    return figures


# GAIN AGAINST SUPPLY

def transducer_gain(output: complex, source: complex) -> complex:
    """Voltage ratio whose magnitude in dB is the transducer gain from a 50 ohm source (S21)."""
    if source == 0:
        raise RippleError("source has no AC amplitude")
    return 2 * output / source


def supply_sensitivity(supplies, gains) -> dict[str, float]:
    """Gain at the middle supply, and the slope of its magnitude (dB/V) and phase (deg/V).

    supplies and gains are three values each, at vdd - step, vdd and vdd + step; the slope is
    the central difference.
    """
    supplies = np.asarray(supplies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if supplies.shape != (3,) or gains.shape != (3,):
        raise RippleError("need exactly three supplies and three gains")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(gains))):
        raise RippleError("supplies and gains must be finite")
    if not (supplies[0] < supplies[1] < supplies[2]):
        raise RippleError(f"supplies must rise, got {supplies.tolist()}")
    if np.any(gains == 0):
        raise RippleError("a gain is zero")

    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    span = supplies[2] - supplies[0]
    return {"s21_db": float(magnitude[1]),
            "gain_slope_db_per_v": float((magnitude[2] - magnitude[0]) / span),
            "phase_slope_deg_per_v": float((phase[2] - phase[0]) / span)}


# MODULATION OF A TONE

def modulation(carrier: complex, upper: complex, lower: complex) -> tuple[complex, complex]:
    """Amplitude and phase modulation of a carrier, from its sidebands at f + F and f - F.

    A carrier C exp(2j pi f t) times 1 + Re(A exp(2j pi F t)) + j Re(P exp(2j pi F t)) has
    the sidebands C (A + jP) / 2 above and C (conj(A) + j conj(P)) / 2 below, so A and P
    (radians) follow from the two. All three phasors must share one time origin.
    """
    if carrier == 0:
        raise RippleError("carrier is zero")
    above = upper / carrier
    below = np.conj(lower / carrier)
    return complex(above + below), complex((above - below) / 1j)


def modulation_figures(time, supply, output, quiet_output, carrier_frequency: float,
                       ripple_frequencies, start: float, stop: float) -> dict[str, float]:
    """Gain and phase modulation of the output tone per volt of supply ripple, at each ripple
    frequency, over a window that holds whole periods of every ripple and of the carrier.

    quiet_output is a copy of the amplifier on a clean supply in the same run: its sidebands
    are the simulator's own floor, and must sit 10 dB or more under those of the ripple.
    """
    period = 1 / min(ripple_frequencies)

    def phasor(trace, frequency):
        try:
            return tone_phasor(time, trace, frequency, period=period, start=start, stop=stop)
        except ToneError as error:
            raise RippleError(str(error)) from None

    carrier = phasor(output, carrier_frequency)
    quiet_carrier = phasor(quiet_output, carrier_frequency)
    if carrier == 0 or quiet_carrier == 0:
        raise RippleError(f"no output at {carrier_frequency:g} Hz")

    figures = {}
    margins = []
    for frequency in ripple_frequencies:
        label = frequency_label(frequency)
        ripple = abs(phasor(supply, frequency))
        if not ripple >= MIN_RIPPLE:
            raise RippleError(f"supply holds no ripple at {frequency:g} Hz ({ripple:.3g} V)")
        upper = phasor(output, carrier_frequency + frequency)
        lower = phasor(output, carrier_frequency - frequency)
        amplitude, phase = modulation(carrier, upper, lower)

        # FLOOR
        floor = max(abs(phasor(quiet_output, carrier_frequency + sign * frequency))
                    for sign in (1, -1)) / abs(quiet_carrier)
        weaker = min(abs(upper), abs(lower)) / abs(carrier)
        if not floor > 0:
            raise RippleError("the quiet copy has no sidebands at all, the floor cannot be judged")
        margins.append(20 * np.log10(weaker / floor))

        figures[f"am_db_per_v_{label}"] = float(20 / np.log(10) * abs(amplitude) / ripple)
        figures[f"pm_deg_per_v_{label}"] = float(np.degrees(abs(phase)) / ripple)
        figures[f"sideband_dbc_{label}"] = float(
            20 * np.log10(max(abs(upper), abs(lower)) / abs(carrier)))

    margin = min(margins)
    if margin < MIN_FLOOR_MARGIN_DB:
        raise RippleError(f"sidebands of the quiet copy sit {margin:.1f} dB under those of the "
                          f"ripple, closer than {MIN_FLOOR_MARGIN_DB:g} dB")
    figures["floor_margin_db"] = float(margin)
    return figures


# COMMAND LINE

def _vector(plot, name):
    if not plot.has(name):
        raise RippleError(f"no vector {name!r} in {plot.plotname!r}")
    return np.asarray(plot[name])


def ripple_figures(operating, ripple, gain, min_current: float = MIN_CURRENT) -> dict[str, float]:
    """Figures from the operating point, the ripple sweep and the 24 GHz gain plots."""
    figures = {}
    supplies = []
    for copy in COPIES:
        current = float(np.real(_vector(operating, f"icore_{copy}")[0]))
        if not current >= min_current:
            raise RippleError(f"Q1 of the {copy} copy carries {current * 1e3:.3f} mA, under "
                              f"{min_current * 1e3:g} mA: the bias is not live")
        if copy == "mid":
            figures["icore_ma"] = current * 1e3
        supplies.append(float(np.real(_vector(operating, f"supply_{copy}")[0])))

    frequency = _vector(ripple, "frequency")
    figures.update(ripple_transfer_db(frequency, _vector(ripple, "v(out_ripple)"),
                                      _vector(ripple, "v(vcc_ripple)")))

    frequency = _vector(gain, "frequency")
    gains = [transducer_gain(_point(frequency, _vector(gain, f"v(out_{copy})"), GAIN_FREQUENCY,
                                    f"output of the {copy} copy"),
                             _point(frequency, _vector(gain, f"v(src_{copy})"), GAIN_FREQUENCY,
                                    f"source of the {copy} copy"))
             for copy in COPIES]
    figures.update(supply_sensitivity(supplies, gains))
    return figures


def tone_figures(plot, carrier_frequency: float, window: float) -> dict[str, float]:
    """Modulation over the last window of a transient with a rippled and a quiet copy."""
    def trace(name):
        return np.real(_vector(plot, name)).astype(float)

    time = trace("time")
    return modulation_figures(time, trace("v(vcc)"), trace("v(rf_out)"), trace("v(quiet_out)"),
                              carrier_frequency, MODULATION_FREQUENCIES, time[-1] - window,
                              time[-1])


def main(argv: list[str] | None = None) -> int:
    import argparse
    import os
    import sys

    from iselna.figures import report
    from iselna.rawfile import RawFileError, bench_raw, read_plot

    parser = argparse.ArgumentParser(prog="python3 -m iselna.ripple")
    commands = parser.add_subparsers(dest="kind", required=True)
    ac = commands.add_parser("ac", help="ripple to rf_out, and S21 against supply")
    ac.add_argument("folder", nargs="?",
                    help="holds ripple_op.raw, ripple_ac.raw and ripple_gain.raw "
                         "(default: $SIGNOFF_DIR)")
    tone = commands.add_parser("tone", help="modulation of a 24 GHz tone by supply ripple")
    tone.add_argument("rawfile", nargs="?", help="default: $SIGNOFF_DIR/ripple_tone.raw")
    tone.add_argument("--window", type=float, default=10e-9, help="analysed end of the run (s)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.kind == "ac":
            def raw(name):
                if arguments.folder is None:
                    return bench_raw(None, name)
                return os.path.join(arguments.folder, name)

            plots = [read_plot(raw(name))
                     for name in ("ripple_op.raw", "ripple_ac.raw", "ripple_gain.raw")]
            figures = ripple_figures(*plots)
        else:
            plot = read_plot(bench_raw(arguments.rawfile, "ripple_tone.raw"))
            figures = tone_figures(plot, GAIN_FREQUENCY, arguments.window)
    except (RawFileError, RippleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    raise SystemExit(main())
