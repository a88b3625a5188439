import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases with plain ngspice in its own directory."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(CASES / name, tmp_path / name)
        result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


def run_module(module, *arguments, env=None):
    return subprocess.run([sys.executable, "-m", f"iselna.{module}", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=env)


def figures(stdout):
    """Parse 'name = number' lines and fail on anything else."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name] = float(value)
    return result


def write_ascii_raw(path, plotname, vectors, is_complex=False):
    """Write one plot in ngspice's ASCII raw format."""
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: test case", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for index, name in enumerate(names):
            value = complex(vectors[name][point])
            text = (f"{value.real:.15e},{value.imag:.15e}" if is_complex
                    else f"{value.real:.15e}")
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def two_port_vectors(frequency, s):
    vectors = {"frequency": np.asarray(frequency, dtype=complex)}
    for row in range(2):
        for column in range(2):
            vectors[f"S_{row + 1}_{column + 1}"] = s[:, row, column]
    return vectors


# Nine sources of the noise_band bench: 25, 50 and 100 ohm, each plain, with 150 pH and with 265 fF.
NOISE_SOURCES = [(r, l, c) for r in (25.0, 50.0, 100.0)
                 for l, c in ((1e-15, 1.0), (150e-12, 1.0), (1e-15, 265e-15))]


def write_noise_band_raw(path, frequency, f_min, rn, y_opt, title="test case",
                         sources=NOISE_SOURCES):
    """A noise_band.raw whose sweeps follow F = Fmin + Rn/Gs |Ys - Yopt|^2 exactly."""
    frequency = np.asarray(frequency, dtype=float)
    texts = []
    for r, l, c in sources:
        omega = 2 * np.pi * frequency
        admittance = 1 / (r + 1j * omega * l + 1 / (1j * omega * c))
        factor = f_min + rn / admittance.real * np.abs(admittance - y_opt) ** 2
        inoise = np.sqrt((factor - 1) * 4 * 1.380649e-23 * 290.0 * r)
        padding = np.zeros(len(frequency) - 1)
        vectors = {"frequency": frequency, "inoise_spectrum": inoise,
                   "source_r": np.r_[r, padding], "source_l": np.r_[l, padding],
                   "source_c": np.r_[c, padding]}
        write_ascii_raw(path, "Noise Spectral Density Curves", vectors)
        texts.append(Path(path).read_text().replace("Title: test case", f"Title: {title}", 1))
    Path(path).write_text("".join(texts))
    return Path(path)
