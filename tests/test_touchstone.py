import numpy as np
import pytest
import skrf

from conftest import run_module, two_port_vectors, write_ascii_raw, write_noise_band_raw
from iselna import touchstone
from iselna.touchstone import TouchstoneError

FREQUENCY = np.array([1e9, 12e9, 24e9, 36e9, 60e9])
CELLS = """* The cells of bench sp
* iselna_cascode, extracted by Magic
.subckt iselna_cascode b e c vcas vcc vss
.ends iselna_cascode

* iselna_match
.subckt iselna_match rf_in bias b
.ends iselna_match
"""


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def known_s():
    # Every entry differs in magnitude and phase, so a swapped port or a dB for a
    # linear magnitude shows.
    s = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = polar(0.25, 30)
    s[:, 0, 1] = polar(0.01, -45)
    s[:, 1, 0] = polar(5.0, -100)
    s[:, 1, 1] = polar(0.5, 170)
    return s


SLOW_HOT = "* run at ss, 1.35 v, 85 c, res wcs, cap wcs, hbt wcs"

# Noise parameters of the known network, over part of its band
NOISE_FREQUENCY = np.array([12e9, 24e9, 36e9])
NF_MIN = 10 ** (1.5 / 10)
RN = 10.0
Y_OPT = 1 / (45 + 10j)


def run_folder(folder, title=SLOW_HOT, s=None, noise_title=None,
               noise_frequency=NOISE_FREQUENCY):
    """A signoff run folder with an sp.raw, a noise_band.raw and a cells.spice."""
    folder.mkdir(exist_ok=True)
    raw = write_ascii_raw(folder / "sp.raw", "SP Analysis",
                          two_port_vectors(FREQUENCY, known_s() if s is None else s),
                          is_complex=True)
    raw.write_text(raw.read_text().replace("Title: test case", f"Title: {title}", 1))
    write_noise_band_raw(folder / "noise_band.raw", noise_frequency, NF_MIN, RN, Y_OPT,
                         title=noise_title or title)
    (folder / "cells.spice").write_text(CELLS)
    return raw


def convert(tmp_path, raw, corner="slow_hot", *extra):
    output = tmp_path / "out.s2p"
    noise = raw.with_name("noise_band.raw")
    result = run_module("touchstone", str(raw), str(output), "--corner", corner,
                        "--noise", str(noise), *extra)
    return result, output


# KNOWN NETWORK

def test_known_network_read_back(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr

    network = skrf.Network(str(output))
    np.testing.assert_allclose(network.f, FREQUENCY)
    np.testing.assert_allclose(network.s, known_s(), rtol=1e-5)
    np.testing.assert_allclose(network.z0, 50)


def test_noise_parameters_read_back(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr

    network = skrf.Network(str(output))
    assert network.noisy
    np.testing.assert_allclose(network.f_noise.f, NOISE_FREQUENCY)

    # scikit-rf gives the noise data on the S-parameter grid, so read it where the two meet
    inside = np.isin(network.f, NOISE_FREQUENCY)
    assert np.count_nonzero(inside) == len(NOISE_FREQUENCY)
    np.testing.assert_allclose(network.nfmin_db[inside], 1.5, atol=1e-6)
    np.testing.assert_allclose(network.rn[inside], RN, rtol=1e-6)
    z_opt = 1 / Y_OPT
    np.testing.assert_allclose(network.g_opt[inside], (z_opt - 50) / (z_opt + 50), atol=1e-6)

    # scikit-rf's noise figure from the file at a 50 ohm source, against the defining formula
    expected = NF_MIN + RN / 0.02 * abs(0.02 - Y_OPT) ** 2
    np.testing.assert_allclose(network.nf(50)[inside], expected, rtol=1e-6)


def test_noise_block_follows_the_s_parameters(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    lines = [line for line in output.read_text().splitlines() if not line.startswith("!")]
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    assert [len(row) for row in rows] == [9] * len(FREQUENCY) + [5] * len(NOISE_FREQUENCY)
    noise = rows[len(FREQUENCY)]
    # frequency in GHz, NFmin in dB, |Gamma opt|, its angle in degrees, Rn / 50
    assert noise[0] == pytest.approx(12.0)
    assert noise[1] == pytest.approx(1.5, abs=1e-4)
    assert noise[4] == pytest.approx(RN / 50, rel=1e-4)


def test_noise_band_outside_the_s_parameters_fails(tmp_path):
    raw = run_folder(tmp_path / "run", noise_frequency=[24e9, 48e9, 72e9])
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "outside the S-parameters" in result.stderr
    assert not output.exists()


def test_noise_from_another_corner_fails(tmp_path):
    raw = run_folder(tmp_path / "run", noise_title="* run at ff, 1.65 v, -40 c, res bcs, "
                                                   "cap bcs, hbt bcs")
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "does not match corner slow_hot" in result.stderr
    assert not output.exists()


def test_missing_noise_raw_fails(tmp_path):
    raw = run_folder(tmp_path / "run")
    (tmp_path / "run" / "noise_band.raw").unlink()
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "cannot read raw file" in result.stderr
    assert not output.exists()


def test_file_without_noise_is_refused_on_reading(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    output.write_text(text[:text.index("! Noise")] if "! Noise" in text else text)
    with pytest.raises(TouchstoneError, match="no noise parameters"):
        touchstone.read(output, "slow_hot")


def test_data_lines_are_db_and_degrees_in_touchstone_order(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    lines = [line for line in output.read_text().splitlines() if not line.startswith("!")]
    assert lines[0].split() == ["#", "GHz", "S", "DB", "R", "50.0"]

    # Touchstone 1.0 orders a two-port S11, S21, S12, S22.
    values = [float(field) for field in lines[1].split()]
    expected = [1, 20 * np.log10(0.25), 30, 20 * np.log10(5.0), -100,
                20 * np.log10(0.01), -45, 20 * np.log10(0.5), 170]
    np.testing.assert_allclose(values, expected, atol=1e-4)


def test_header_names_generator_corner_and_netlist(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    header = [line for line in output.read_text().splitlines() if line.startswith("!")]
    text = "\n".join(header)
    assert "corner slow_hot (process ss, 1.35 V, 85 C)" in header[0]
    assert "python3 -m iselna.touchstone (make touchstone)" in text
    assert "Extracted from layout: iselna_cascode (Magic)" in text
    assert "Schematic: iselna_match" in text
    assert "at commit " in text
    assert "lumped" in text and "Q = 15" in text
    assert "No pad" in text


def test_read_checks_corner(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    network, commit = touchstone.read(output, "slow_hot")
    assert commit and commit != "unknown"
    np.testing.assert_allclose(network.s[:, 1, 0], polar(5.0, -100), rtol=1e-5)
    with pytest.raises(TouchstoneError, match="expected tt"):
        touchstone.read(output, "tt")


def test_read_refuses_foreign_file(tmp_path):
    path = tmp_path / "foreign.s2p"
    path.write_text("# GHz S MA R 50\n1 0.1 0 2 0 0.01 0 0.2 0\n2 0.1 0 2 0 0.01 0 0.2 0\n")
    with pytest.raises(TouchstoneError, match="not written by"):
        touchstone.read(path, "tt")


# WRONG CORNER

@pytest.mark.parametrize("title", [
    "* run at ss, 1.35 v, -40 c, res wcs, cap wcs, hbt wcs",
    "* run at ss, 1.5 v, 85 c, res wcs, cap wcs, hbt wcs",
    "* run at ff, 1.35 v, 85 c, res wcs, cap wcs, hbt wcs",
    "* run at ss, 1.35 v, 85 c, res wcs, cap wcs, hbt bcs",
    "* run at ss, 1.35 v, 85 c",
])
def test_raw_from_another_corner_fails(tmp_path, title):
    result, output = convert(tmp_path, run_folder(tmp_path / "run", title=title))
    assert result.returncode != 0
    assert "does not match corner slow_hot" in result.stderr
    assert not output.exists()


def test_typical_title_matches_tt(tmp_path):
    raw = run_folder(tmp_path / "run", title="* run at tt, 1.5 v, 27 c")
    result, output = convert(tmp_path, raw, "tt")
    assert result.returncode == 0, result.stderr
    assert "corner tt (process tt, 1.5 V, 27 C)" in output.read_text().splitlines()[0]


def test_unknown_corner_fails(tmp_path):
    result, output = convert(tmp_path, run_folder(tmp_path / "run"), "typical")
    assert result.returncode != 0 and "no corner 'typical'" in result.stderr
    assert not output.exists()


def test_title_without_corner_fails(tmp_path):
    raw = run_folder(tmp_path / "run", title="iselna s-parameters from 1 to 60 GHz")
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "names no signoff corner" in result.stderr


# BROKEN INPUTS

def test_missing_raw_fails(tmp_path):
    result, output = convert(tmp_path, tmp_path / "absent" / "sp.raw")
    assert result.returncode != 0 and "cannot read raw file" in result.stderr
    assert not output.exists()


def test_garbled_raw_fails_and_removes_old_output(tmp_path):
    raw = run_folder(tmp_path / "run")
    text = raw.read_text()
    raw.write_text(text[:len(text) // 2])
    stale = tmp_path / "out.s2p"
    stale.write_text("stale\n")
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and result.stdout == ""
    assert not output.exists()


def test_nan_in_raw_fails(tmp_path):
    s = known_s()
    s[2, 1, 0] = np.nan
    result, output = convert(tmp_path, run_folder(tmp_path / "run", s=s))
    assert result.returncode != 0 and "NaN" in result.stderr
    assert not output.exists()


def test_missing_cells_file_fails(tmp_path):
    raw = run_folder(tmp_path / "run")
    (tmp_path / "run" / "cells.spice").unlink()
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "cells.spice" in result.stderr
    assert not output.exists()


def test_cells_file_without_labels_fails(tmp_path):
    raw = run_folder(tmp_path / "run")
    (tmp_path / "run" / "cells.spice").write_text(".subckt iselna_match a b c\n.ends\n")
    result, output = convert(tmp_path, raw)
    assert result.returncode != 0 and "no labelled cell" in result.stderr


# THE COMMITTED FILE

# The noise bench's figure at 24 GHz at tt in the release run that doc/iselna_tt.s2p was
# written at (extracted cells, signoff run --release signoff/iselna.toml).
NF_TT_24GHZ_DB = 1.8289


def test_committed_file_noise_against_the_noise_bench():
    network, commit = touchstone.read(touchstone.ROOT / "doc/iselna_tt.s2p", "tt")
    assert not commit.endswith("dirty")
    at = np.flatnonzero(np.isclose(network.f, 24e9))
    assert at.size == 1
    with np.errstate(invalid="ignore", divide="ignore"):
        nf_db = 10 * np.log10(network.nf(50)[at[0]])
    assert nf_db == pytest.approx(NF_TT_24GHZ_DB, abs=0.01)
    assert network.nfmin_db[at[0]] <= nf_db
