#!/usr/bin/env python3
"""Datasheet plots: sparams.png and bias.png from the runs of the last whole `signoff run
signoff/iselna.toml` (make signoff), sparams_corners.png from the Touchstone files of
`make touchstone`, and model_spectra.png, model_sweeps.png and model_yield.png from the model
fits and mismatch records of `make records`."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from iselna import records, touchstone  # noqa: E402
from iselna.sparams import mu_factor, network_from_raw  # noqa: E402

RUNS = ROOT / "build/signoff/iselna/spec"
TOUCHSTONE = ROOT / "build/touchstone"
MODELS = ROOT / "build/model"
CORNERS = records.CORNERS


def sparams_plot():
    figure, (gain, stability) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        network = network_from_raw(RUNS / "sp" / corner / "sp.raw")
        ghz = network.f / 1e9
        line, = gain.plot(ghz, network.s_db[:, 1, 0], label=f"S21 {corner}")
        gain.plot(ghz, network.s_db[:, 0, 0], color=line.get_color(), linestyle="--")
        gain.plot(ghz, network.s_db[:, 1, 1], color=line.get_color(), linestyle=":")
        stability.plot(ghz, mu_factor(network), color=line.get_color(), label=corner)
    for level in (11, -10):
        gain.axhline(level, color="grey", linewidth=0.8)
    gain.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(10, 40), ylim=(-30, 20),
             title="S21 (solid), S11 (dashed), S22 (dotted)")
    stability.axhline(1, color="grey", linewidth=0.8)
    stability.set(xlabel="frequency (GHz)", ylabel="mu", xlim=(0, 100), ylim=(0.9, 3),
                  title="stability factor, 0.1 to 100 GHz")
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


def sparams_corners_plot():
    networks, commits = {}, set()
    for corner in CORNERS:
        network, commit = touchstone.read(TOUCHSTONE / f"iselna_{corner}.s2p", corner)
        networks[corner] = network["18-30ghz"]
        commits.add(commit)
    if len(commits) != 1:
        raise SystemExit(f"the Touchstone files come from different commits: {sorted(commits)}")

    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, network in networks.items():
        ghz = network.f / 1e9
        gain.plot(ghz, network.s_db[:, 1, 0], label=corner)
        match.plot(ghz, network.s_db[:, 0, 0], label=corner)

    # LIMITS
    gain.plot([24], [11], marker="^", color="grey", linestyle="none", label="limit")
    match.plot([23, 25], [-7, -7], color="grey", linewidth=1.5)
    match.text(24, -6.2, "limit", color="grey", fontsize=7, horizontalalignment="center")

    gain.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(18, 30), ylim=(0, 25))
    match.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", xlim=(18, 30), ylim=(-30, 0))
    for axis in (gain, match):
        axis.grid(linewidth=0.3)
    gain.legend(fontsize=7, loc="lower center", ncol=2)
    figure.suptitle("S21 and S11 at the five corners with the cascode, mirror and reference "
                    f"extracted\nand the other blocks schematic (make touchstone at commit "
                    f"{commits.pop()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/sparams_corners.png", dpi=90)


def model_spectra_plot():
    corners = records.corners_in(MODELS)
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in corners:
        network, nf_db = corner.amplifier(records.SPECTRUM)
        measured = corner.transistors
        ghz = records.SPECTRUM / 1e9
        line, = gain.plot(ghz, network.s_db[:, 1, 0], label=corner.name)
        gain.plot(np.array(measured["frequency"]) / 1e9, measured["s21_db"], linestyle="none",
                  marker=".", markersize=3, color=line.get_color())
        noise.plot(ghz, nf_db, color=line.get_color(), label=corner.name)
        noise.plot(np.array(measured["nf_frequency"]) / 1e9, measured["nf_db"], linestyle="none",
                   marker=".", markersize=3, color=line.get_color())
    gain.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(18, 30), ylim=(5, 22))
    noise.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", xlim=(18, 30), ylim=(0, 3))
    for axis in (gain, noise):
        axis.grid(linewidth=0.3)
    gain.legend(fontsize=7, loc="lower center", ncol=2)
    figure.suptitle("model (lines) against the extracted transistors (dots), make records",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_spectra.png", dpi=90)


def model_sweeps_plot():
    corners = records.corners_in(MODELS)
    figure, axes = plt.subplots(2, 3, figsize=(9, 4.6), sharey="row", sharex="col")
    for corner in corners:
        shares = np.linspace(0.6, 1.4, 17)
        by_current = np.array([corner.at_24ghz(ic=share * corner.ic) for share in shares])
        # only the temperatures whose PTAT current lies inside the corner's fitted span
        temps = np.array([t for t in np.linspace(-40, 85, 11)
                          if corner.fitted.covers(corner.ptat_current(t))])
        by_temp = np.array([corner.at_24ghz(ic=corner.ptat_current(t), temp=t) for t in temps])
        supplies = np.linspace(1.35, 1.65, 7)
        by_supply = np.array([corner.at_24ghz(vdd=v) for v in supplies])
        for column, (x, y) in enumerate([(1e3 * shares * corner.ic, by_current),
                                         (temps, by_temp), (supplies, by_supply)]):
            axes[0, column].plot(x, y[:, 0], label=corner.name)
            axes[1, column].plot(x, y[:, 2], label=corner.name)
    axes[0, 0].set(ylabel="S21 (dB)")
    axes[1, 0].set(ylabel="noise figure (dB)", xlabel="Q1 collector current (mA)")
    axes[1, 1].set(xlabel="temperature (C), Ic proportional to T")
    axes[1, 2].set(xlabel="supply (V), Ic held")
    for axis in axes.ravel():
        axis.grid(linewidth=0.3)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("model at 24 GHz, fitted at each corner (make records)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_sweeps.png", dpi=90)


def model_yield_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name in records.MISMATCH_CORNERS:
        current, s21 = records.read_mismatch(MODELS / "mismatch" / f"{name}.txt")
        fit = records.sensitivity(current, s21)
        samples = records.s21_samples(records.fitted_line(fit), fit)
        axis.hist(samples, bins=60, histtype="step", label=name)
    axis.axvline(records.S21_LIMIT, color="grey", linewidth=1)
    axis.set(xlabel="S21 at 24 GHz, 1.35 V (dB)", ylabel="samples", xlim=(10, 20),
             title=f"{records.YIELD_SAMPLES} samples a corner from the mismatch-run fit",
             )
    axis.title.set_fontsize(9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_yield.png", dpi=90)


PLOTS = {"sparams": sparams_plot, "bias": bias_plot, "sparams_corners": sparams_corners_plot,
         "model_spectra": model_spectra_plot, "model_sweeps": model_sweeps_plot,
         "model_yield": model_yield_plot}

if __name__ == "__main__":
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit(f"unknown plot {unknown}, choose from {list(PLOTS)}")
    for name in names:
        try:
            PLOTS[name]()
        except (touchstone.TouchstoneError, records.RecordError) as error:
            raise SystemExit(f"error: {error}") from None
