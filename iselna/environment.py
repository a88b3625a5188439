from __future__ import annotations

import sys

import numpy as np

from iselna.figures import report
from iselna.noise import NoiseError, nf_db, spectrum_plot
from iselna.rawfile import RawFileError, bench_raw
from iselna.sparams import (S22_BAND, S11_BAND, SParameterError, check_port_order, mu_min,
                            network_from_raw, s11_max_db, s21_db, s22_max_db)

MU_BAND = (0.1e9, 200e9)
MIN_POINTS_A_DECADE = 200  # a bond-wire dip near 2 GHz is only 200 MHz wide


def points_a_decade(network) -> float:
    frequency = network.f
    decades = float(np.log10(frequency[-1] / frequency[0]))
    return (len(frequency) - 1) / decades


def environment_figures(sp_path, noise_path) -> dict[str, float]:
    network = network_from_raw(sp_path)
    density = points_a_decade(network)
    if density < MIN_POINTS_A_DECADE * (1 - 1e-6):
        raise SParameterError(f"{density:.0f} points a decade, the sweep needs "
                              f"{MIN_POINTS_A_DECADE}")
    check_port_order(network)
    mu, mu_frequency = mu_min(network, MU_BAND)
    return {
        "mu_min": mu,
        "mu_min_ghz": mu_frequency / 1e9,
        "s21_db": s21_db(network),
        "s11_max_db": s11_max_db(network, S11_BAND),
        "s22_max_db": s22_max_db(network, S22_BAND),
        "nf_db": nf_db(spectrum_plot(noise_path)),
    }


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 2):
        print("usage: python3 -m iselna.environment [SP_RAWFILE NOISE_RAWFILE]", file=sys.stderr)
        return 2
    sp_path, noise_path = argv if argv else (None, None)
    try:
        figures = environment_figures(bench_raw(sp_path, "environment_sp.raw"),
                                      bench_raw(noise_path, "environment_noise.raw"))
    except (RawFileError, SParameterError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
