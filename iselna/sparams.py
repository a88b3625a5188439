from __future__ import annotations

import os
import sys

import numpy as np
import skrf

from iselna.figures import report
from iselna.rawfile import RawFileError, bench_raw, read_raw

Z0 = 50.0
F_GAIN = 24e9
GAIN_EDGES = (23e9, 25e9)  # S21 printed beside the 24 GHz figure, to show the tank's tuning
S11_BAND = (23e9, 25e9)
S11_WIDE_BAND = (22e9, 26e9)
S22_BAND = (23e9, 25e9)
MU_BAND = (1e9, 60e9)
MU_WIDE_BAND = (0.1e9, 100e9)  # where return and feed inductance first break mu
MIN_POINTS = 3
S_NAMES = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
EDGE_TOLERANCE = 1e-9  # relative, for band edges that are nominal samples


class SParameterError(Exception):
    """S-parameter data that cannot give a trustworthy figure."""


# LOADING

def network_from_raw(path: str | os.PathLike) -> skrf.Network:
    """Build a two-port Network from the .sp plot of an ngspice raw file."""
    plots = [plot for plot in read_raw(path) if plot.has(S_NAMES[0])]
    if not plots:
        raise SParameterError(f"{os.fspath(path)}: no plot holds {S_NAMES[0]}")
    if len(plots) > 1:
        raise SParameterError(f"{os.fspath(path)}: {len(plots)} plots hold S-parameters")
    plot = plots[0]

    missing = [name for name in S_NAMES + ("frequency",) if not plot.has(name)]
    if missing:
        raise SParameterError(f"{os.fspath(path)}: missing vectors {missing}")

    frequency = plot["frequency"]
    if np.any(np.abs(np.imag(frequency)) > 0):
        raise SParameterError("frequency vector has an imaginary part")
    frequency = np.real(frequency).astype(float)

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for name in S_NAMES:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = plot[name]
    return make_network(frequency, s)


def make_network(frequency: np.ndarray, s: np.ndarray) -> skrf.Network:
    """Check frequency and S data and wrap them in a 50 ohm Network."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < MIN_POINTS:
        raise SParameterError(f"need at least {MIN_POINTS} frequency points, "
                              f"got {frequency.size}")
    if s.shape != (len(frequency), 2, 2):
        raise SParameterError(f"S data has shape {s.shape}, expected "
                              f"({len(frequency)}, 2, 2)")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(s)):
        raise SParameterError("frequency or S data holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise SParameterError("frequency is not strictly increasing")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=Z0)


# HELPERS

def _require_band(network: skrf.Network, low: float, high: float, what: str):
    frequency = network.f
    slack = EDGE_TOLERANCE * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise SParameterError(
            f"{what} needs {low / 1e9:g} to {high / 1e9:g} GHz, data covers "
            f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")


def _magnitude_at(network: skrf.Network, row: int, column: int, frequency: float) -> float:
    # Interpolate the magnitude rather than the complex value, because a chord
    # between two samples of a rotating phasor understates the magnitude.
    _require_band(network, frequency, frequency, f"S{row + 1}{column + 1}")
    return float(np.interp(frequency, network.f, np.abs(network.s[:, row, column])))


def _db_at(network: skrf.Network, row: int, column: int, frequency: float) -> float:
    magnitude = _magnitude_at(network, row, column, frequency)
    if magnitude <= 0:
        raise SParameterError(f"S{row + 1}{column + 1} is zero at {frequency / 1e9:g} GHz")
    return 20 * np.log10(magnitude)


def check_port_order(network: skrf.Network) -> None:
    """Refuse a network whose reverse gain exceeds its forward gain at 24 GHz."""
    forward = _magnitude_at(network, 1, 0, F_GAIN)
    reverse = _magnitude_at(network, 0, 1, F_GAIN)

    # A reciprocal network has equal magnitudes, so allow for rounding.
    if reverse > forward * (1 + 1e-9):
        raise SParameterError(
            f"|S12| = {reverse:.4g} exceeds |S21| = {forward:.4g} at 24 GHz, "
            "so ports 1 and 2 look swapped (rf_in must be port 1)")


# FIGURES

def s21_db(network: skrf.Network, frequency: float = F_GAIN) -> float:
    return _db_at(network, 1, 0, frequency)


def s22_db(network: skrf.Network, frequency: float = F_GAIN) -> float:
    return _db_at(network, 1, 1, frequency)


def worst_db(network: skrf.Network, row: int, column: int,
             band: tuple[float, float]) -> float:
    """Largest |S(row, column)| in dB over the band, edges included by interpolation."""
    low, high = band
    name = f"S{row + 1}{column + 1}"
    _require_band(network, low, high, f"{name} band")
    inside = (network.f >= low) & (network.f <= high)
    magnitudes = list(np.abs(network.s[inside, row, column]))
    magnitudes.append(_magnitude_at(network, row, column, low))
    magnitudes.append(_magnitude_at(network, row, column, high))
    worst = max(magnitudes)
    if worst <= 0:
        raise SParameterError(f"{name} is exactly zero over the band, no figure in dB")
    return float(20 * np.log10(worst))


def s11_max_db(network: skrf.Network, band: tuple[float, float] = S11_BAND) -> float:
    return worst_db(network, 0, 0, band)


def s22_max_db(network: skrf.Network, band: tuple[float, float] = S22_BAND) -> float:
    return worst_db(network, 1, 1, band)


def mu_factor(network: skrf.Network) -> np.ndarray:
    """Edwards-Sinsky stability factor at every frequency point."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.linalg.det(s)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                         + np.abs(s12 * s21))


def mu_min(network: skrf.Network, band: tuple[float, float] = MU_BAND) -> tuple[float, float]:
    """Least mu over the band and its frequency in Hz."""
    low, high = band
    _require_band(network, low, high, "mu band")
    slack = EDGE_TOLERANCE * high
    inside = (network.f >= low - slack) & (network.f <= high + slack)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise SParameterError(f"fewer than {MIN_POINTS} points in the mu band")
    mu = mu_factor(network)[inside]
    index = int(np.argmin(mu))
    return float(mu[index]), float(network.f[inside][index])


def amplifier_figures(network: skrf.Network) -> dict[str, float]:
    check_port_order(network)
    mu, mu_frequency = mu_min(network)
    mu_wide, mu_wide_frequency = mu_min(network, MU_WIDE_BAND)
    low, high = GAIN_EDGES
    return {
        "s21_db": s21_db(network),
        "s21_23ghz_db": s21_db(network, low),
        "s21_25ghz_db": s21_db(network, high),
        "s22_db": s22_db(network),
        "s22_max_db": s22_max_db(network),
        "s11_max_db": s11_max_db(network),
        "s11_wide_max_db": s11_max_db(network, S11_WIDE_BAND),
        "mu_min": mu,
        "mu_min_ghz": mu_frequency / 1e9,
        "mu_wide_min": mu_wide,
        "mu_wide_ghz": mu_wide_frequency / 1e9,
    }


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m iselna.sparams [RAWFILE]", file=sys.stderr)
        return 2
    try:
        figures = amplifier_figures(network_from_raw(bench_raw(argv[0] if argv else None, "sp.raw")))
    except (RawFileError, SParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
