#!/usr/bin/env python3
"""Datasheet plots from the runs of the last whole `signoff run signoff/iselna.toml`."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from iselna.sparams import mu_factor, network_from_raw  # noqa: E402

RUNS = ROOT / "build/signoff/iselna/spec"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def sparams_plot():
    figure, (gain, stability) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        network = network_from_raw(RUNS / "sp" / corner / "sp.raw")
        ghz = network.f / 1e9
        line, = gain.plot(ghz, network.s_db[:, 1, 0], label=f"S21 {corner}")
        gain.plot(ghz, network.s_db[:, 0, 0], color=line.get_color(), linestyle="--")
        stability.plot(ghz, mu_factor(network), color=line.get_color(), label=corner)
    gain.axhline(11, color="grey", linewidth=0.8)
    gain.axhline(-7, color="grey", linewidth=0.8)
    gain.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(10, 40), ylim=(-30, 25),
             title="S21 (solid) and S11 (dashed)")
    stability.axhline(1, color="grey", linewidth=0.8)
    stability.set(xlabel="frequency (GHz)", ylabel="mu", ylim=(0.9, 3), title="stability factor")
    stability.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/sparams.png", dpi=90)


def bias_plot():
    rows = []
    for line in (RUNS / "bias" / "tt" / "run.log").read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and re.fullmatch(r"1\.\d+", fields[0]):
            rows.append([float(field) for field in fields])
    if len(rows) != 9:
        raise SystemExit(f"expected 9 rows in the bias table, found {len(rows)}")
    table = np.array(rows)
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for supply in (1.35, 1.5, 1.65):
        chosen = table[np.isclose(table[:, 0], supply)]
        axis.plot(chosen[:, 1], chosen[:, 2], marker="o", label=f"{supply} V")
    kelvin = np.linspace(-40, 85, 2) + 273.15
    reference = table[(np.isclose(table[:, 0], 1.5)) & (np.isclose(table[:, 1], 27))][0, 2]
    axis.plot(kelvin - 273.15, reference * kelvin / 300.15, color="grey", linewidth=0.8,
              label="ideal PTAT")
    axis.set(xlabel="temperature (C)", ylabel="Q1 collector current (mA)", title="core bias at tt")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/bias.png", dpi=90)


if __name__ == "__main__":
    sparams_plot()
    bias_plot()
