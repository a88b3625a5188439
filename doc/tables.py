#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff/iselna.limits.toml", ROOT / "signoff/iselna.rows.toml"]
CONFIG = ROOT / "signoff/iselna.toml"
PENDING = ROOT / "signoff/pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
DASH = "\u2014"


class TableError(Exception):
    pass


# INPUTS

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def pending_rows(path, design="iselna"):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    prefix = f"{design}:spec:"
    return {line.split()[0][len(prefix):] for line in lines if line.startswith(prefix)}


def drawn_cells(config):
    cells = load_toml(config)
    library = cells.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in cells.get("cell", []) if "layout" in cell]
    return drawn, [name for name in library if name not in drawn]


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) == 1:
        raise TableError(f"{path}: no values")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {fields}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed value {text!r} for {row}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} for {row} is not finite")
        records.append((number, row, where, value, unit))
    return records


# PLACE OF A VALUE

def parse_where(where, spec, corners, origin):
    """Split 'slow_hot vdd=1.35 sample 13' into its corner and sample, checking the conditions."""
    fields = where.split()
    if not fields or fields[0] not in corners:
        raise TableError(f"{origin}: unknown corner in {where!r}")
    corner, rest = fields[0], fields[1:]

    sample = None
    if len(rest) >= 2 and rest[-2] == "sample":
        try:
            sample = int(rest[-1])
        except ValueError:
            raise TableError(f"{origin}: bad sample number in {where!r}") from None
        rest = rest[:-2]
    if ("samples" in spec) != (sample is not None):
        raise TableError(f"{origin}: sample number in {where!r} does not suit row {spec['name']}")

    conditions = {}
    for condition in rest:
        key, equals, text = condition.partition("=")
        try:
            conditions[key] = float(text) if equals else None
        except ValueError:
            conditions[key] = None
        if conditions[key] is None:
            raise TableError(f"{origin}: unparsed condition {condition!r} in {where!r}")
    expected = spec.get("at", {})
    if set(conditions) != set(expected) or any(
            not math.isclose(conditions[key], float(value)) for key, value in expected.items()):
        raise TableError(f"{origin}: conditions of {where!r} differ from the row's at = {expected}")
    return corner, sample


# WORST SAMPLE

def margin(value, spec):
    """Distance inside the nearest limit, negative when outside."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise TableError(f"row {spec['name']} has no limit")
    return min(margins)


def worst(samples, spec):
    """The (sample, value) nearest to or furthest past a limit."""
    return min(samples.items(), key=lambda item: (margin(item[1], spec), item[0]))


# TABLE

def number(value):
    text = f"{value:#.4g}"
    return text[:-1] if text.endswith(".") else text


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"min {spec['min']:g}"
    if "max" in spec:
        return f"max {spec['max']:g}"
    raise TableError(f"row {spec['name']} has no limit")


def row_label(spec):
    label = spec["name"]
    conditions = ", ".join(f"{key} = {value:g} V" if key == "vdd" else f"{key} = {value}"
                           for key, value in spec.get("at", {}).items())
    if conditions:
        label += f" ({conditions})"
    if spec.get("stretch"):
        label += " (stretch)"
    return label


def build(values_path, limits_path=LIMITS, pending_path=PENDING):
    """The corner table from the locked limits and any further rows files."""
    paths = [limits_path] if isinstance(limits_path, (str, Path)) else list(limits_path)
    corners, specs = [], {}
    for path in paths:
        limits = load_toml(path)
        corners += [corner["name"] for corner in limits.get("corner", [])]
        for spec in limits.get("spec", []):
            if spec["name"] in specs:
                raise TableError(f"{path}: row {spec['name']} is given twice")
            specs[spec["name"]] = spec
    if not corners or not specs:
        raise TableError(f"{', '.join(map(str, paths))}: no corners or no rows")
    pending = pending_rows(pending_path)

    found = {name: {} for name in specs}
    for line, row, where, value, unit in read_values(values_path):
        origin = f"{values_path}:{line}"
        if row not in specs:
            raise TableError(f"{origin}: unknown row {row!r}")
        spec = specs[row]
        if unit != spec.get("unit", ""):
            raise TableError(f"{origin}: unit {unit!r} for row {row}, the limits give "
                             f"{spec.get('unit', '')!r}")
        corner, sample = parse_where(where, spec, corners, origin)
        if corner not in spec.get("corners", corners):
            raise TableError(f"{origin}: row {row} does not run at {corner}")
        samples = found[row].setdefault(corner, {})
        if sample in samples:
            raise TableError(f"{origin}: second value for row {row} at {where!r}")
        samples[sample] = value

    table = []
    for name, spec in specs.items():
        runs = spec.get("corners", corners)
        cells = []
        for corner in corners:
            if corner not in runs:
                cells.append(DASH)
            elif not found[name] and name in pending:
                cells.append("pending")
            elif corner not in found[name]:
                raise TableError(f"{values_path}: row {name} has no value at {corner}")
            elif "samples" in spec:
                sample, value = worst(found[name][corner], spec)
                cells.append(f"{number(value)} (#{sample} of {len(found[name][corner])})")
            else:
                cells.append(number(found[name][corner][None]))
        table.append([row_label(spec), spec.get("unit", ""), limit_text(spec)] + cells)
    return ["row", "unit", "limit"] + corners, table


def simple_table(header, rows, indent="   "):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    border = indent + "  ".join("=" * width for width in widths)

    def line(cells):
        return (indent + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    return [border, line(header), border] + [line(row) for row in rows] + [border]


def render(values_path, header, rows, config=CONFIG):
    drawn, schematic = drawn_cells(config)
    if not drawn or not schematic:
        raise TableError(f"{config}: expected both drawn and schematic cells")
    extracted = ("is simulated from its extracted layout" if len(drawn) == 1
                 else "are simulated from their extracted layouts")
    caption = ("Every row of the specification and of the project's own rows at each corner, "
               "from a whole ``signoff run "
               f"signoff/iselna.toml``. {words(drawn)} {extracted} and {words(schematic)} from "
               f"{'its schematic' if len(schematic) == 1 else 'their schematics'}. "
               "A mismatch cell gives "
               "the worst sample, its number and the sample count. A pending row is listed "
               "in signoff/pending and has no figure yet.")
    lines = [
        f".. Generated by doc/tables.py (make tables) from {values_path}.",
        "   Edit the generator, not this file.",
        "",
        f".. table:: {caption}",
        "",
    ]
    return "\n".join(lines + simple_table(header, rows)) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/tables.py",
                                     description="Corner table of the datasheet from values.csv.")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("output", help="the .rst file to write")
    parser.add_argument("--limits", action="append",
                        help="limits or rows file, repeated (default: the locked limits and "
                             "signoff/iselna.rows.toml)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    arguments = parser.parse_args(argv)
    try:
        header, rows = build(arguments.values, arguments.limits or LIMITS, arguments.pending)
        text = render(arguments.values, header, rows, arguments.config)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
