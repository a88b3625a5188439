from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from iselna.figures import report
from iselna.rawfile import Plot, RawFileError, bench_raw, read_raw

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
F_NOISE = 24e9


class NoiseError(Exception):
    """Noise data that cannot give a trustworthy figure."""


# NOISE FIGURE

def noise_factor(inoise: np.ndarray | float, rs: float = RS, t0: float = T0):
    """Noise factor from the input-referred noise density in V/sqrt(Hz).

    ngspice reports inoise_spectrum as a density in V/sqrt(Hz), so it is
    squared here. The source resistor must be noiseless in the testbench.
    """
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise NoiseError("input noise density must be finite and non-negative")
    return 1 + inoise ** 2 / (4 * BOLTZMANN * t0 * rs)


def to_db(factor: float) -> float:
    if not factor >= 1:
        raise NoiseError(f"noise factor {factor} is below 1")
    return float(10 * np.log10(factor))


def spectrum_plot(path: str | os.PathLike) -> Plot:
    """The one plot of a raw file that holds inoise_spectrum."""
    plots = [plot for plot in read_raw(path) if plot.has("inoise_spectrum")]
    if len(plots) != 1:
        raise NoiseError(f"{os.fspath(path)}: expected one plot with inoise_spectrum, "
                         f"found {len(plots)}")
    plot = plots[0]
    if not plot.has("frequency") or plot.points < 1:
        raise NoiseError(f"{os.fspath(path)}: noise plot has no frequency points")
    return plot


def value_at(plot: Plot, name: str, frequency: float) -> float:
    """A noise vector at one frequency, interpolated linearly inside the sweep."""
    if not plot.has(name):
        raise NoiseError(f"no vector {name!r} in plot {plot.plotname!r}")
    frequencies = np.real(plot["frequency"]).astype(float)
    values = np.real(plot[name]).astype(float)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds NaN or infinity")

    match = np.isclose(frequencies, frequency, rtol=1e-9, atol=0)
    if np.any(match):
        return float(values[np.argmax(match)])
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{frequency / 1e9:g} GHz is not a point of the noise sweep")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise NoiseError(f"{frequency / 1e9:g} GHz is outside the noise sweep "
                         f"{frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz")
    return float(np.interp(frequency, frequencies, values))


def nf_db(plot: Plot, frequency: float = F_NOISE) -> float:
    return to_db(float(noise_factor(value_at(plot, "inoise_spectrum", frequency))))


def device_share(plot: Plot, device: str, frequency: float = F_NOISE) -> float:
    """Fraction of the total output noise power made by one device.

    The device is named as ngspice writes it after onoise_ (rl, q.xdut.q1).
    It needs the summary argument on the .noise line, which makes ngspice
    save the contribution of every device.
    """
    total = value_at(plot, "onoise_spectrum", frequency)
    if total <= 0:
        raise NoiseError("total output noise is zero")
    own = value_at(plot, f"onoise_{device}", frequency)
    return own ** 2 / total ** 2


# NOISE PARAMETERS

def fit_noise_parameters(source_admittance, factor) -> dict[str, float | complex]:
    """Fit Fmin, Rn and Yopt to noise factors measured at several source admittances.

    F = Fmin + Rn/Gs |Ys - Yopt|^2 is linear in a, b, c, d once multiplied
    by Gs: F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d.
    """
    admittance = np.asarray(source_admittance, dtype=complex).ravel()
    factor = np.asarray(factor, dtype=float).ravel()
    if admittance.size != factor.size:
        raise NoiseError("admittance and noise factor lists differ in length")
    if admittance.size < 4:
        raise NoiseError(f"the noise-parameter fit needs at least 4 points, got {admittance.size}")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(factor))):
        raise NoiseError("fit input holds NaN or infinity")
    if np.any(admittance.real <= 0):
        raise NoiseError("every source conductance must be positive")

    conductance, susceptance = admittance.real, admittance.imag
    design = np.column_stack([conductance, conductance ** 2 + susceptance ** 2,
                              susceptance, np.ones_like(conductance)])
    solution, _, rank, _ = np.linalg.lstsq(design, factor * conductance, rcond=None)
    if rank < 4:
        raise NoiseError("source admittances do not determine the four noise parameters")
    a, b, c, d = solution

    if b <= 0:
        raise NoiseError(f"fitted Rn = {b:.4g} ohm is not positive")
    b_opt = -c / (2 * b)
    g_squared = d / b - b_opt ** 2
    if g_squared <= 0:
        raise NoiseError(f"fitted Gopt^2 = {g_squared:.4g} S^2 is not positive")
    g_opt = np.sqrt(g_squared)
    f_min = a + 2 * b * g_opt
    if f_min < 1:
        raise NoiseError(f"fitted Fmin = {f_min:.4g} is below 1")

    y_opt = complex(g_opt, b_opt)
    return {
        "f_min": float(f_min),
        "nf_min_db": to_db(float(f_min)),
        "rn": float(b),
        "y_opt": y_opt,
        "z_opt": 1 / y_opt,
    }


# NOISE PARAMETERS OVER A BAND

def band_points(path: str | os.PathLike):
    """Frequencies, source impedances and noise factors of a noise_band run.

    Each plot of the file is one .noise sweep, with the source's series R, L and C
    written beside inoise_spectrum as source_r, source_l and source_c."""
    plots = [plot for plot in read_raw(path) if plot.has("inoise_spectrum")]
    if len(plots) < 4:
        raise NoiseError(f"{os.fspath(path)}: {len(plots)} noise sweeps, the fit needs at least 4")
    frequency = None
    impedances, factors = [], []
    for plot in plots:
        missing = [name for name in ("frequency", "source_r", "source_l", "source_c")
                   if not plot.has(name)]
        if missing:
            raise NoiseError(f"{os.fspath(path)}: a noise sweep lacks {missing}")
        these = np.real(plot["frequency"]).astype(float)
        if frequency is None:
            frequency = these
        elif these.shape != frequency.shape or not np.allclose(these, frequency, rtol=1e-12):
            raise NoiseError(f"{os.fspath(path)}: the noise sweeps differ in frequency")
        r, l, c = (float(np.real(plot[name][0])) for name in ("source_r", "source_l", "source_c"))
        if not (r > 0 and l >= 0 and c > 0):
            raise NoiseError(f"{os.fspath(path)}: source R {r:g}, L {l:g}, C {c:g} is not a source")
        omega = 2 * np.pi * frequency
        impedance = r + 1j * omega * l + 1 / (1j * omega * c)
        impedances.append(impedance)
        factors.append(noise_factor(np.abs(plot["inoise_spectrum"]), rs=r))
    return frequency, np.array(impedances).T, np.array(factors).T


def band_parameters(path: str | os.PathLike) -> tuple[np.ndarray, list[dict]]:
    """Noise parameters fitted at every frequency of a noise_band run."""
    frequency, impedances, factors = band_points(path)
    return frequency, [fit_noise_parameters(1 / z, f) for z, f in zip(impedances, factors)]


def factor_at(parameters: dict, source_impedance: complex) -> float:
    """Noise factor of fitted parameters for one source impedance."""
    admittance = 1 / complex(source_impedance)
    return float(parameters["f_min"] + parameters["rn"] / admittance.real
                 * abs(admittance - parameters["y_opt"]) ** 2)


def gamma_opt(parameters: dict, z0: float = RS) -> complex:
    """Reflection coefficient of the optimum source impedance against z0."""
    return complex((parameters["z_opt"] - z0) / (parameters["z_opt"] + z0))


def band_figures(path: str | os.PathLike, frequency: float = F_NOISE) -> dict[str, float]:
    frequencies, fits = band_parameters(path)
    match = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))
    if match.size != 1:
        raise NoiseError(f"{frequency / 1e9:g} GHz is not a point of the noise sweeps")
    fit = fits[int(match[0])]
    gamma = gamma_opt(fit)
    return {
        "nfmin_db": fit["nf_min_db"],
        "gamma_opt_mag": float(abs(gamma)),
        "gamma_opt_deg": float(np.degrees(np.angle(gamma))),
        "rn_ohm": fit["rn"],
        "nf50_fit_db": to_db(factor_at(fit, RS)),
    }


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iselna.noise")
    parser.add_argument("rawfile", nargs="?",
                        help="default: $SIGNOFF_DIR/noise.raw (noise_band.raw with --band)")
    parser.add_argument("--band", action="store_true",
                        help="noise parameters from the several source impedances of noise_band")
    parser.add_argument("--frequency-ghz", type=float, default=F_NOISE / 1e9)
    parser.add_argument("--share", action="append", default=[], metavar="FIGURE=DEVICE",
                        help="also print a device's share of the output noise, in percent")
    arguments = parser.parse_args(argv)

    shares = []
    for item in arguments.share:
        figure, equals, device = item.partition("=")
        if not (equals and figure and device):
            print(f"error: --share takes FIGURE=DEVICE, got {item!r}", file=sys.stderr)
            return 2
        shares.append((figure, device))

    if arguments.band and shares:
        print("error: --share does not go with --band", file=sys.stderr)
        return 2

    frequency = arguments.frequency_ghz * 1e9
    try:
        if arguments.band:
            figures = band_figures(bench_raw(arguments.rawfile, "noise_band.raw"), frequency)
        else:
            plot = spectrum_plot(bench_raw(arguments.rawfile, "noise.raw"))
            figures = {"nf_db": nf_db(plot, frequency)}
            for figure, device in shares:
                figures[figure] = 100 * device_share(plot, device, frequency)
    except (RawFileError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
