from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "command", "option")
MAX_HEADER_LINES = 10_000
MAX_PLOTS = 100_000


class RawFileError(Exception):
    """A raw file that is missing, malformed, of unknown format or cut short."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: list[str]
    variables: list[tuple[str, str]]  # (name, type) in file order
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(next(iter(self.vectors.values()))) if self.vectors else 0

    def names(self) -> list[str]:
        return [name for name, _ in self.variables]

    def has(self, name: str) -> bool:
        try:
            self[name]
        except KeyError:
            return False
        return True

    def __getitem__(self, name: str) -> np.ndarray:
        if name in self.vectors:
            return self.vectors[name]
        matches = [key for key in self.vectors if key.lower() == name.lower()]
        if len(matches) == 1:
            return self.vectors[matches[0]]
        if len(matches) > 1:
            raise KeyError(f"vector {name!r} is ambiguous in plot "
                           f"{self.plotname!r}: {matches}")
        raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; "
                       f"it holds {self.names()}")


# HEADER

def _read_line(data: bytes, pos: int, path: str) -> tuple[str, int]:
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline at byte {pos}")
    try:
        line = data[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ASCII bytes in the header at byte {pos}") from None
    return line.rstrip("\r"), end + 1


def _parse_count(text: str, what: str, path: str) -> int:
    try:
        value = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: bad {what} {text.strip()!r}") from None
    if value < 0:
        raise RawFileError(f"{path}: negative {what} {value}")
    return value


def _parse_header(data: bytes, pos: int, path: str):
    header: dict[str, str] = {}
    for _ in range(MAX_HEADER_LINES):
        line, pos = _read_line(data, pos, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: header line is not 'Key: value': {line!r}")
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise RawFileError(f"{path}: data section before the variable list")
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        if key not in ("command", "option"):
            header[key] = value.strip()
    else:
        raise RawFileError(f"{path}: no 'Variables:' line in the first "
                           f"{MAX_HEADER_LINES} header lines")

    for key in ("title", "plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    nvars = _parse_count(header["no. variables"], "variable count", path)
    npoints = _parse_count(header["no. points"], "point count", path)
    if nvars == 0:
        raise RawFileError(f"{path}: plot {header['plotname']!r} has no variables")

    flags = header["flags"].lower().split()
    for flag in flags:
        if flag not in ("real", "complex", "padded", "unpadded"):
            raise RawFileError(f"{path}: unknown flag {flag!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags must hold exactly one of real and "
                           f"complex, got {header['flags']!r}")
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded raw files are not supported")

    # VARIABLES
    variables = []
    for index in range(nvars):
        line, pos = _read_line(data, pos, path)
        # ngspice separates the fields by tabs, and a noise contribution's
        # name may hold spaces ("..._body 1/f noise")
        fields = [field.strip() for field in line.split("\t") if field.strip()]
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {index}: {line!r}")
        if any("=" not in extra for extra in fields[3:]):
            raise RawFileError(f"{path}: bad variable line {index}: {line!r}")
        variables.append((fields[1], fields[2]))
    # PSP devices give two noise sources both named ..._flicker: number the
    # repeats (name#2) rather than let one hide the other
    seen = {}
    for position, (name, kind) in enumerate(variables):
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            variables[position] = (f"{name}#{seen[name]}", kind)

    line, pos = _read_line(data, pos, path)
    kind = line.strip().lower()
    if kind not in ("binary:", "values:"):
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', got {line!r}")
    return header, flags, variables, npoints, kind == "binary:", pos


# DATA SECTIONS

def _read_binary(data, pos, nvars, npoints, is_complex, path, plotname):
    width = 2 if is_complex else 1
    count = nvars * npoints * width
    size = 8 * count
    if pos + size > len(data):
        raise RawFileError(f"{path}: binary data of plot {plotname!r} is truncated "
                           f"({len(data) - pos} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
    values = values.reshape(npoints, nvars * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, pos + size


def _read_ascii(data, pos, nvars, npoints, is_complex, path, plotname):
    # The section ends at the next plot's title or at the end of the file.
    end = data.find(b"\nTitle:", pos)
    end = len(data) if end < 0 else end + 1

    # Every value line ends in a newline, so a missing one means the file was
    # cut inside a number that may still parse.
    if not data[pos:end].endswith(b"\n"):
        raise RawFileError(f"{path}: values of plot {plotname!r} are truncated")
    try:
        tokens = data[pos:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ASCII bytes in the values of {plotname!r}") from None

    expected = npoints * (nvars + 1)
    if len(tokens) != expected:
        raise RawFileError(f"{path}: plot {plotname!r} holds {len(tokens)} value tokens, "
                           f"expected {expected} (truncated or garbled)")
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for point in range(npoints):
        row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point index {row[0]!r} where {point} was expected")
        try:
            for column, token in enumerate(row[1:]):
                if is_complex:
                    real, comma, imag = token.partition(",")
                    if not comma:
                        raise ValueError(token)
                    values[point, column] = complex(float(real), float(imag))
                else:
                    values[point, column] = float(token)
        except ValueError:
            raise RawFileError(f"{path}: bad value {token!r} at point {point}") from None
    return values, end


# READER

def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Read every plot of an ngspice raw file."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    pos = 0
    for _ in range(MAX_PLOTS):
        while pos < len(data) and data[pos:pos + 1].isspace():
            pos += 1
        if pos >= len(data):
            break
        if not data.startswith(b"Title:", pos):
            raise RawFileError(f"{path}: expected 'Title:' at byte {pos}")

        header, flags, variables, npoints, binary, pos = _parse_header(data, pos, path)
        plotname = header["plotname"]
        reader = _read_binary if binary else _read_ascii
        values, pos = reader(data, pos, len(variables), npoints, "complex" in flags,
                             path, plotname)
        vectors = {name: values[:, column].copy()
                   for column, (name, _) in enumerate(variables)}
        plots.append(Plot(header["title"], plotname, flags, variables, vectors))
    else:
        raise RawFileError(f"{path}: too many plots")

    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def find_plot(plots: list[Plot], plotname: str) -> Plot:
    """Pick the one plot whose plotname contains the given text, case-insensitive."""
    matches = [plot for plot in plots if plotname.lower() in plot.plotname.lower()]
    if len(matches) != 1:
        found = [plot.plotname for plot in plots]
        raise RawFileError(f"expected one plot named like {plotname!r}, found "
                           f"{len(matches)} among {found}")
    return matches[0]


def read_plot(path: str | os.PathLike, plotname: str | None = None) -> Plot:
    """Read a raw file and return one plot (the only one, or the one named)."""
    plots = read_raw(path)
    if plotname is not None:
        return find_plot(plots, plotname)
    if len(plots) != 1:
        raise RawFileError(f"{os.fspath(path)}: holds {len(plots)} plots, name the one wanted")
    return plots[0]


def bench_raw(path: str | os.PathLike | None, filename: str) -> str:
    """The raw file a post-processing step reads: as given, else in $SIGNOFF_DIR."""
    if path is not None:
        return os.fspath(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError(f"no raw file given and SIGNOFF_DIR is not set (looked for {filename})")
    return os.path.join(folder, filename)
