from __future__ import annotations

import argparse
import dataclasses
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import beta as beta_distribution

from iselna import model

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MISMATCH_CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")
SPECTRUM = np.linspace(18e9, 30e9, 49)
S21_LIMIT = 11.0  # dB
YIELD_SAMPLES = 20000
YIELD_SEED = 1
MIN_MISMATCH_SAMPLES = 10
TEMPERATURE_PAIRS = (("slow_cold", "slow_hot"), ("fast_cold", "fast_hot"))


class RecordError(Exception):
    """Model parameters or mismatch data that cannot give a record."""


# MODEL AT ONE CORNER

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    ic: float
    fitted: model.Fitted
    passives: model.Passives
    transistors: dict

    def amplifier(self, frequency, ic: float | None = None, temp: float | None = None,
                  vdd: float | None = None, rb1_scale: float = 1.0):
        """rb1_scale multiplies Q1's fitted base resistance, to show what it costs."""
        if rb1_scale < 0:
            raise RecordError(f"rb1_scale must not be negative, got {rb1_scale}")
        ic = self.ic if ic is None else ic
        device = self.fitted.device(ic, temp, vdd)
        # a micro-ohm stands for none, since the nodal network takes a conductance
        device = dataclasses.replace(device, rb1=max(device.rb1 * rb1_scale, 1e-6))
        return model.amplifier(frequency, device, self.passives)

    def ptat_current(self, temp: float) -> float:
        """The corner's own collector current moved in proportion to absolute temperature."""
        return self.ic * (temp + model.KELVIN) / (self.temp + model.KELVIN)

    def at_24ghz(self, **bias) -> tuple[float, float, float]:
        """S21, S11 (dB) and NF (dB) at 24 GHz."""
        network, nf_db = self.amplifier([model.F_CENTRE], **bias)
        s = network.s[0]
        return (float(20 * np.log10(abs(s[1, 0]))), float(20 * np.log10(abs(s[0, 0]))),
                float(nf_db[0]))

    def transistors_at_24ghz(self) -> tuple[float, float, float]:
        """S21, S11 and NF (dB) of the corner's own transistor simulation at 24 GHz."""
        measured = self.transistors
        try:
            frequency = np.asarray(measured["frequency"], dtype=float)
            nf_frequency = np.asarray(measured["nf_frequency"], dtype=float)
            k = int(np.argmin(np.abs(frequency - model.F_CENTRE)))
            n = int(np.argmin(np.abs(nf_frequency - model.F_CENTRE)))
            if not (abs(frequency[k] - model.F_CENTRE) <= 1
                    and abs(nf_frequency[n] - model.F_CENTRE) <= 1):
                raise RecordError(f"{self.name}: 24 GHz is not a point of the transistor spectra")
            return (float(measured["s21_db"][k]), float(measured["s11_db"][k]),
                    float(measured["nf_db"][n]))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise RecordError(f"{self.name}: transistor spectra are garbled: {error}") from error


def load_corner(path: str | Path) -> Corner:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return Corner(name=str(data["corner"]), vdd=float(data["vdd"]), temp=float(data["temp"]),
                      ic=float(data["ic"]), fitted=model.Fitted.from_json(data["fitted"]),
                      passives=model.Passives(**data["passives"]),
                      transistors=dict(data["transistors"]))
    except FileNotFoundError as error:
        raise RecordError(f"{path}: no model parameters (run make model-fits)") from error
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, model.ModelError) as error:
        raise RecordError(f"{path}: model parameters are garbled: {error}") from error


# YIELD

def sensitivity(current, s21_db) -> dict[str, float]:
    """Straight-line fit of S21 against collector current over mismatch samples."""
    current = np.asarray(current, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if current.shape != s21_db.shape or current.ndim != 1:
        raise RecordError("current and S21 samples differ in shape")
    if current.size < MIN_MISMATCH_SAMPLES:
        raise RecordError(f"need {MIN_MISMATCH_SAMPLES} or more mismatch samples, "
                          f"got {current.size}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(s21_db))):
        raise RecordError("mismatch samples hold NaN or infinity")
    if np.ptp(current) == 0:
        raise RecordError("every sample has the same current, so no slope can be fitted")
    slope, intercept = np.polyfit(current - current.mean(), s21_db, 1)
    residual = s21_db - (intercept + slope * (current - current.mean()))
    return {"slope_db_per_a": float(slope), "mean_db": float(intercept),
            "mean_a": float(current.mean()), "sd_a": float(np.std(current, ddof=1)),
            "sd_residual_db": float(np.std(residual, ddof=2))}


def fitted_line(fit: dict[str, float]):
    """S21 against collector current along the straight line of sensitivity()."""
    def s21_of_current(ic):
        return fit["mean_db"] + fit["slope_db_per_a"] * (ic - fit["mean_a"])
    return s21_of_current


def clopper_pearson(passed: int, total: int, confidence: float = 0.95) -> tuple[float, float]:
    """Exact binomial interval of a pass rate."""
    if not (0 <= passed <= total and total > 0):
        raise RecordError(f"cannot take {passed} passes of {total}")
    tail = (1 - confidence) / 2
    low = 0.0 if passed == 0 else float(beta_distribution.ppf(tail, passed, total - passed + 1))
    high = 1.0 if passed == total else float(beta_distribution.ppf(1 - tail, passed + 1,
                                                                   total - passed))
    return low, high


def s21_samples(s21_of_current, fit: dict[str, float], count: int = YIELD_SAMPLES,
                seed: int = YIELD_SEED) -> np.ndarray:
    """S21 of many samples.

    Each sample draws a collector current from the mismatch run's spread and a
    residual from what the current left unexplained there. S21 follows the
    given curve against current, moved to the mismatch run's own mean.
    """
    generator = np.random.default_rng(seed)
    current = fit["mean_a"] + fit["sd_a"] * generator.standard_normal(count)
    residual = fit["sd_residual_db"] * generator.standard_normal(count)
    offset = fit["mean_db"] - s21_of_current(fit["mean_a"])
    grid = np.linspace(current.min(), current.max(), 41)
    curve = np.array([s21_of_current(value) for value in grid]) + offset
    return np.interp(current, grid, curve) + residual


def s21_yield(s21_of_current, fit: dict[str, float], limit: float = S21_LIMIT,
              count: int = YIELD_SAMPLES, seed: int = YIELD_SEED) -> dict[str, float]:
    """Share of S21 >= limit over many samples, with its exact 95 % interval."""
    s21 = s21_samples(s21_of_current, fit, count, seed)
    passed = int(np.count_nonzero(s21 >= limit))
    low, high = clopper_pearson(passed, count)
    return {"yield_pct": 100 * passed / count, "low_pct": 100 * low, "high_pct": 100 * high,
            "samples": count, "worst_db": float(s21.min())}


def read_mismatch(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Collector current (A) and S21 (dB) of every mismatch sample, one 'ic_a s21_db' line each."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no mismatch samples (run make records)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            current, s21 = (float(word) for word in line.split())
        except ValueError as error:
            raise RecordError(f"{path}:{number}: expected two numbers, got {line!r}") from error
        rows.append((current, s21))
    if not rows:
        raise RecordError(f"{path}: holds no samples")
    return np.array(rows).T


def printed_figures(text: str) -> dict[str, float]:
    """'name = number' lines of a bench's output."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if equals and re.fullmatch(r"[a-z][a-z0-9_]*", name):
            try:
                figures[name] = float(value)
            except ValueError:
                continue
    return figures


def collect_mismatch(folder: str | Path, corner: str) -> list[tuple[float, float]]:
    """Collector current (A) and S21 (dB) of each sample of one corner's sp mismatch run.

    Every sample folder (CORNER_..._sample_N) must hold ic_ma in the deck's
    output and s21_db in the post's."""
    folder = Path(folder)
    samples = sorted(folder.glob(f"{corner}_*sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < MIN_MISMATCH_SAMPLES:
        raise RecordError(f"{folder}: {len(samples)} samples of {corner}, "
                          f"need {MIN_MISMATCH_SAMPLES}")
    rows = []
    for sample in samples:
        try:
            figures = {**printed_figures((sample / "run.log").read_text()),
                       **printed_figures((sample / "post.log").read_text())}
        except FileNotFoundError as error:
            raise RecordError(f"{sample}: {error}") from error
        if "ic_ma" not in figures or "s21_db" not in figures:
            raise RecordError(f"{sample}: ic_ma or s21_db was not printed")
        rows.append((figures["ic_ma"] * 1e-3, figures["s21_db"]))
    return rows


# COMMAND LINE

def corners_in(folder: Path, names=CORNERS) -> list[Corner]:
    return [load_corner(folder / f"{name}.json") for name in names]


def spectra_table(corners: list[Corner]) -> list[str]:
    lines = ["corner     f GHz  S21 model  S21 trans.  NF model  NF trans."]
    for corner in corners:
        network, nf_db = corner.amplifier(SPECTRUM)
        measured = corner.transistors
        for f in (18e9, 21e9, 24e9, 27e9, 30e9):
            k = int(np.argmin(np.abs(SPECTRUM - f)))
            j = int(np.argmin(np.abs(np.array(measured["frequency"]) - f)))
            n = int(np.argmin(np.abs(np.array(measured["nf_frequency"]) - f)))
            lines.append(f"{corner.name:<10} {f / 1e9:5.1f} "
                         f"{20 * np.log10(abs(network.s[k, 1, 0])):10.2f} "
                         f"{measured['s21_db'][j]:11.2f} {nf_db[k]:9.2f} "
                         f"{measured['nf_db'][n]:10.2f}")
    return lines


def sweep_table(corners: list[Corner]) -> list[str]:
    lines = ["corner     sweep              S21 dB  NF dB"]
    for corner in corners:
        for share in (0.7, 0.85, 1.0, 1.15, 1.3):
            s21, _, nf = corner.at_24ghz(ic=share * corner.ic)
            lines.append(f"{corner.name:<10} Ic {1e3 * share * corner.ic:5.2f} mA      "
                         f"{s21:6.2f} {nf:6.2f}")
        # A cold corner's current at 85 C can pass the top of its fit, where the model
        # cannot be trusted, so that row names the span instead of figures.
        low, high = corner.fitted.span
        for temp in (-40, 0, 27, 60, 85):
            ic = corner.ptat_current(temp)
            row = f"{corner.name:<10} {temp:4d} C, Ic {1e3 * ic:4.2f} mA "
            if not corner.fitted.covers(ic):
                lines.append(row + f" outside the fitted {1e3 * low:.2f} to {1e3 * high:.2f} mA")
                continue
            s21, _, nf = corner.at_24ghz(ic=ic, temp=temp)
            lines.append(row + f"{s21:6.2f} {nf:6.2f}")
        for vdd in (1.35, 1.5, 1.65):
            s21, _, nf = corner.at_24ghz(vdd=vdd)
            lines.append(f"{corner.name:<10} {vdd:.2f} V            {s21:6.2f} {nf:6.2f}")
        # the same temperatures at the corner's own current, as a fixed bias would hold it
        for temp in (-40, 27, 85):
            s21, _, nf = corner.at_24ghz(temp=temp)
            lines.append(f"{corner.name:<10} {temp:4d} C, fixed Ic   {s21:6.2f} {nf:6.2f}")
        rb1 = corner.fitted.device(corner.ic).rb1
        for scale in (0.0, 1.0, 2.0):
            s21, s11, nf = corner.at_24ghz(rb1_scale=scale)
            lines.append(f"{corner.name:<10} rb1 {scale * rb1:5.2f} ohm      {s21:6.2f} {nf:6.2f}"
                         f"  S11 {s11:6.2f} dB")
    return lines


def shared_current(cold_span: tuple[float, float], hot_span: tuple[float, float],
                   wanted: float) -> float:
    """The current inside both spans that lies nearest to the wanted one."""
    low = max(cold_span[0], hot_span[0])
    high = min(cold_span[1], hot_span[1])
    if low > high:
        raise RecordError(f"the fitted spans {1e3 * cold_span[0]:.2f} to {1e3 * cold_span[1]:.2f}"
                          f" mA and {1e3 * hot_span[0]:.2f} to {1e3 * hot_span[1]:.2f} mA do not "
                          "overlap, so no current lies inside both")
    return float(min(max(wanted, low), high))


def temperature_pair(cold: Corner, hot: Corner) -> dict:
    """The cold corner's model carried to the hot corner's temperature, against the hot
    corner's own model at one current inside both fits.

    Transistors were simulated only at each corner's own current, so they are compared
    only when that current is the hot corner's own."""
    if cold.vdd != hot.vdd or not cold.temp < hot.temp:
        raise RecordError(f"{cold.name} ({cold.vdd:g} V, {cold.temp:g} C) and {hot.name} "
                          f"({hot.vdd:g} V, {hot.temp:g} C) are not one supply at a colder "
                          "and a hotter temperature")
    current = shared_current(cold.fitted.span, hot.fitted.span, hot.ic)
    carried = cold.at_24ghz(ic=current, temp=hot.temp)
    own = hot.at_24ghz(ic=current)
    result = {"current": current, "carried": carried, "own": own,
              "difference": tuple(a - b for a, b in zip(carried, own)), "transistors": None}
    if abs(current - hot.ic) <= model.SPAN_TOLERANCE * hot.ic:
        transistors = hot.transistors_at_24ghz()
        result["transistors"] = transistors
        result["carried_error"] = tuple(a - b for a, b in zip(carried, transistors))
    return result


def temperature_table(corners: dict[str, Corner]) -> list[str]:
    lines = []
    for cold_name, hot_name in TEMPERATURE_PAIRS:
        cold, hot = corners[cold_name], corners[hot_name]
        result = temperature_pair(cold, hot)
        spans = []
        for corner in (cold, hot):
            low, high = corner.fitted.span
            spans.append(f"{corner.name} {1e3 * low:.2f} to {1e3 * high:.2f} mA")
        if result["transistors"] is not None:
            where = f"{hot.name}'s own current"
        else:
            where = f"the nearest inside both spans to {hot.name}'s own {1e3 * hot.ic:.2f} mA"
        lines += [f"{cold.name} carried to {hot.temp:g} C against {hot.name}, {hot.vdd:.2f} V",
                  "  fitted spans: " + ", ".join(spans),
                  f"  Ic {1e3 * result['current']:.2f} mA, {where}",
                  "                                 S21 dB   S11 dB    NF dB"]
        rows = [(f"{cold.name} fit at {hot.temp:g} C", result["carried"]),
                (f"{hot.name} fit at {hot.temp:g} C", result["own"]),
                ("difference, cold less hot", result["difference"])]
        if result["transistors"] is not None:
            rows += [(f"{hot.name} transistors", result["transistors"]),
                     ("cold fit less transistors", result["carried_error"])]
        for label, (s21, s11, nf) in rows:
            lines.append(f"  {label:<29} {s21:7.2f}  {s11:7.2f}  {nf:7.2f}")
        if result["transistors"] is None:
            lines.append(f"  {hot.name} transistors were simulated at {1e3 * hot.ic:.2f} mA "
                         "only, so they are not compared")
    lines.append("S21, S11 and NF at 24 GHz, each corner's model with its own passives")
    return lines


def yield_table(models: Path, mismatch: Path) -> list[str]:
    """Yield with S21 against Ic from the fitted line, and again from the model's curve."""
    lines = ["corner     slope dB/mA     sd Ic  residual  yield, fitted line       "
             "yield, model curve       worst dB",
             "           fitted  model   %      dB        % (95 % interval)        "
             "% (95 % interval)        line, curve"]
    for corner in corners_in(models, MISMATCH_CORNERS):
        current, s21 = read_mismatch(mismatch / f"{corner.name}.txt")
        fit = sensitivity(current, s21)
        line = fitted_line(fit)

        def curve(ic, corner=corner):
            return corner.at_24ghz(ic=ic, vdd=1.35)[0]

        step = 0.01 * fit["mean_a"]
        slope = (curve(fit["mean_a"] + step) - curve(fit["mean_a"] - step)) / (2 * step)
        results = [s21_yield(line, fit), s21_yield(curve, fit)]
        shown = [f"{r['yield_pct']:7.3f} ({r['low_pct']:.3f} to {r['high_pct']:.3f})"
                 for r in results]
        lines.append(f"{corner.name:<10} {fit['slope_db_per_a'] / 1e3:6.3f} {slope / 1e3:6.3f} "
                     f"{100 * fit['sd_a'] / fit['mean_a']:6.2f} {fit['sd_residual_db']:8.3f}  "
                     f"{shown[0]}  {shown[1]}  {results[0]['worst_db']:.2f}, "
                     f"{results[1]['worst_db']:.2f}")
    lines.append(f"{YIELD_SAMPLES} samples a corner, seed {YIELD_SEED}, limit {S21_LIMIT:g} dB, "
                 "Ic and residual spreads from the 30-sample mismatch run at 1.35 V")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iselna.records")
    parser.add_argument("record", choices=["spectra", "sweeps", "temperature", "yield",
                                           "collect"])
    parser.add_argument("corner", nargs="?", help="collect: the corner whose samples to list")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/iselna.sim.sp/spec/sp"))
    parser.add_argument("--models", type=Path, default=Path("build/model"))
    parser.add_argument("--mismatch", type=Path, default=Path("build/model/mismatch"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "spectra":
            lines = spectra_table(corners_in(arguments.models))
        elif arguments.record == "sweeps":
            lines = sweep_table(corners_in(arguments.models))
        elif arguments.record == "temperature":
            names = sorted({name for pair in TEMPERATURE_PAIRS for name in pair})
            lines = temperature_table(dict(zip(names, corners_in(arguments.models, names))))
        elif arguments.record == "yield":
            lines = yield_table(arguments.models, arguments.mismatch)
        else:
            if arguments.corner not in MISMATCH_CORNERS:
                raise RecordError(f"collect needs one of {MISMATCH_CORNERS}")
            rows = collect_mismatch(arguments.runs, arguments.corner)
            lines = ["# ic_a s21_db"] + [f"{ic:.6e} {s21:.6f}" for ic, s21 in rows]
    except (RecordError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
