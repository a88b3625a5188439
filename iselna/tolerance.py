from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from iselna.environment import environment_figures
from iselna.figures import report
from iselna.noise import NoiseError
from iselna.rawfile import RawFileError
from iselna.sparams import SParameterError

ROWS_FILE = "signoff/iselna.rows.toml"
PLAN_FILE = "tolerance_plan.txt"
TABLE_FILE = "tolerance.txt"
BENCH = "environment"


class ToleranceError(Exception):
    """A sweep that cannot give a trustworthy tolerance."""


@dataclass(frozen=True)
class Element:
    name: str
    unit: str


ELEMENTS = (
    Element("ground", "pH"),  # common ground of the amplifier and both ports
    Element("feed", "nH"),  # in series with the supply
    Element("pad", "fF"),  # at rf_in
    Element("c", "fF"),  # added at c
    Element("rf_out", "fF"),  # from rf_out to the ports' ground
    Element("base", "ohm"),  # added to the circuit's own at Q1's base
)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None

    def holds(self, figures: dict[str, float]) -> bool:
        if self.figure not in figures:
            raise ToleranceError(f"row {self.name} needs {self.figure}, which the environment "
                                 f"figures do not hold ({sorted(figures)})")
        value = figures[self.figure]
        if not math.isfinite(value):
            raise ToleranceError(f"{self.figure} is not finite ({value})")
        # Both bounds are inclusive, as signoff judges the rows.
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum


@dataclass(frozen=True)
class Steps:
    nominal: float
    texts: tuple[str, ...]  # as the deck wrote them, which names the raw files

    @property
    def values(self) -> list[float]:
        return [float(text) for text in self.texts]


@dataclass(frozen=True)
class Tolerance:
    element: Element
    nominal: float
    values: tuple[float, ...]
    largest: float | None  # the largest value below the first that breaks a row
    breaking: float | None  # the first value that breaks a row
    broken: tuple[str, ...]  # what breaks there, row and figure

    def figures(self) -> dict[str, float]:
        stem = f"{self.element.name}_{{}}_{self.element.unit.lower()}"
        if self.breaking is None:
            return {stem.format("holds_to"): self.values[-1]}
        figures = {} if self.largest is None else {stem.format("max"): self.largest}
        figures[stem.format("break")] = self.breaking
        return figures


# ROWS

def load_rows(path: str | os.PathLike = ROWS_FILE) -> list[Row]:
    """The gating rows on the environment bench, from a signoff rows file."""
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise ToleranceError(f"cannot read rows file {os.fspath(path)}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ToleranceError(f"{os.fspath(path)}: {error}") from None

    rows = []
    for spec in document.get("spec", []):
        bench, dot, figure = str(spec.get("figure", "")).partition(".")
        if bench != BENCH or not dot or spec.get("stretch", False):
            continue
        # This bench runs one nominal sample at the corner's own supply and temperature.
        for key in ("at", "samples", "statistic"):
            if key in spec:
                raise ToleranceError(f"row {spec.get('name')} sets {key}, which the tolerance "
                                     "bench can't honour")
        if "min" not in spec and "max" not in spec:
            raise ToleranceError(f"row {spec.get('name')} has neither min nor max")
        rows.append(Row(str(spec["name"]), figure, spec.get("min"), spec.get("max")))
    if not rows:
        raise ToleranceError(f"{os.fspath(path)} holds no gating row on the {BENCH} bench")
    return rows


# PLAN

def read_plan(path: str | os.PathLike) -> dict[str, Steps]:
    """Each element's nominal value and steps, as lines 'NAME nominal VALUE steps VALUE ...'."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ToleranceError(f"cannot read the step plan {os.fspath(path)}: {error}") from None

    plan: dict[str, Steps] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 5 or fields[1] != "nominal" or fields[3] != "steps":
            raise ToleranceError(f"{os.fspath(path)}: bad plan line {line!r}")
        name = fields[0]
        if name in plan:
            raise ToleranceError(f"{os.fspath(path)}: {name} is listed twice")
        nominal = number_from(name, fields[2])
        check_steps(name, nominal, [number_from(name, text) for text in fields[4:]])
        plan[name] = Steps(nominal, tuple(fields[4:]))
    expected = sorted(element.name for element in ELEMENTS)
    if sorted(plan) != expected:
        raise ToleranceError(f"{os.fspath(path)} lists {sorted(plan)}, expected {expected}")
    return plan


def number_from(name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ToleranceError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ToleranceError(f"{name}: {text!r} is not finite")
    return value


def check_steps(name: str, nominal: float, values: list[float]) -> None:
    """Steps must rise strictly from the nominal value, so that a break is a tolerance."""
    if not values:
        raise ToleranceError(f"{name} has no steps")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ToleranceError(f"{name}: steps are not strictly ascending ({values})")
    if not math.isclose(values[0], nominal, rel_tol=1e-6, abs_tol=1e-9):
        raise ToleranceError(f"{name}: steps start at {values[0]:g}, the nominal value is "
                             f"{nominal:g}")


def step_files(folder: str | os.PathLike, name: str, text: str) -> tuple[Path, Path]:
    stem = Path(folder) / f"tolerance_{name}_{text}"
    return Path(f"{stem}_sp.raw"), Path(f"{stem}_noise.raw")


# TOLERANCE

def tolerance(element: Element, nominal: float, values, step_figures,
              rows: list[Row]) -> Tolerance:
    """Walk the steps up from the nominal value to the first one that breaks a row."""
    values = [float(value) for value in values]
    check_steps(element.name, nominal, values)
    if len(step_figures) != len(values):
        raise ToleranceError(f"{element.name}: {len(values)} steps but {len(step_figures)} "
                             "sets of figures")
    if not rows:
        raise ToleranceError("no rows to judge")

    largest = None
    for value, figures in zip(values, step_figures):
        broken = tuple(f"{row.name} ({row.figure} {figures[row.figure]:.4g})"
                       for row in rows if not row.holds(figures))
        if broken:
            return Tolerance(element, nominal, tuple(values), largest, value, broken)
        largest = value
    return Tolerance(element, nominal, tuple(values), None, None, ())


def number(value: float) -> str:
    return f"{value:g}"


def table(results: list[Tolerance]) -> str:
    header = ("element", "unit", "nominal", "largest passing", "first failing", "broken there")
    lines = []
    for result in results:
        unit = result.element.unit
        if result.breaking is None:
            cells = ("-", "-", f"nothing up to {number(result.values[-1])} {unit}")
        else:
            largest = "none" if result.largest is None else number(result.largest)
            cells = (largest, number(result.breaking), ", ".join(result.broken))
        lines.append((result.element.name, unit, number(result.nominal)) + cells)
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(5)]
    text = []
    for line in [header] + lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths))
                    + "  " + line[5])
    return "\n".join(text) + "\n"


def tolerances(folder: str | os.PathLike, rows: list[Row]) -> list[Tolerance]:
    plan = read_plan(Path(folder) / PLAN_FILE)
    results = []
    for element in ELEMENTS:
        steps = plan[element.name]
        step_figures = [environment_figures(*step_files(folder, element.name, text))
                        for text in steps.texts]
        results.append(tolerance(element, steps.nominal, steps.values, step_figures, rows))
    return results


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iselna.tolerance")
    parser.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rows", default=ROWS_FILE, help=f"rows file (default: {ROWS_FILE})")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = tolerances(folder, load_rows(arguments.rows))
    except (ToleranceError, RawFileError, SParameterError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {}
    for result in results:
        figures.update(result.figures())
    # signoff takes only the 'name = number' lines as figures, so the table is printed too
    text = table(results)
    Path(folder, TABLE_FILE).write_text(text)
    print(text, end="")
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
