import os

import numpy as np
import pytest

from conftest import figures, run_module, two_port_vectors, write_ascii_raw
from iselna import sparams
from iselna.sparams import SParameterError


def synthetic(frequency, s11=0.1, s12=0.01, s21=3.0, s22=0.2):
    """Two-port with each entry a constant or an array over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for (row, column), value in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        s[:, row, column] = np.broadcast_to(np.asarray(value, dtype=complex), len(frequency))
    return frequency, s


# PI ATTENUATOR

def test_pi_pad_known_answer(run_deck):
    network = sparams.network_from_raw(run_deck("pi_pad.cir") / "pad.raw")
    result = sparams.amplifier_figures(network)

    assert result["s21_db"] == pytest.approx(-5.9998, abs=0.01)
    assert result["s11_max_db"] < -30
    assert np.isfinite(result["mu_min"]) and result["mu_min"] > 1
    assert 1 <= result["mu_min_ghz"] <= 60


def test_pi_pad_command_line(run_deck):
    folder = run_deck("pi_pad.cir")
    result = run_module("sparams", str(folder / "pad.raw"))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["s21_db", "s21_23ghz_db", "s21_25ghz_db", "s22_db", "s22_max_db",
                             "s11_max_db", "s11_wide_max_db", "mu_min", "mu_min_ghz",
                             "mu_wide_min", "mu_wide_ghz"]
    assert printed["s21_db"] == pytest.approx(-5.9998, abs=0.01)


def test_default_path_comes_from_signoff_dir(run_deck):
    folder = run_deck("pi_pad.cir")
    (folder / "pad.raw").rename(folder / "sp.raw")
    result = run_module("sparams", env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s21_db"] == pytest.approx(-5.9998, abs=0.01)

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_module("sparams", env=environment)
    assert result.returncode != 0 and result.stdout == ""


# PORT ORDER

def test_unilateral_stage_forward_passes(run_deck):
    network = sparams.network_from_raw(run_deck("unilateral_forward.cir") / "unilateral.raw")
    result = sparams.amplifier_figures(network)
    assert result["s21_db"] > 5
    assert np.abs(network.s[:, 0, 1]).max() < 0.1


def test_unilateral_stage_swapped_is_refused(run_deck):
    folder = run_deck("unilateral_swapped.cir")
    network = sparams.network_from_raw(folder / "unilateral.raw")
    with pytest.raises(SParameterError, match="swapped"):
        sparams.amplifier_figures(network)

    result = run_module("sparams", str(folder / "unilateral.raw"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "swapped" in result.stderr


def test_reciprocal_network_is_not_refused():
    network = sparams.make_network(*synthetic([1e9, 24e9, 60e9], s12=0.5, s21=0.5))
    sparams.check_port_order(network)


# S21 AT 24 GHZ

def test_s21_interpolates_between_samples():
    frequency, s = synthetic([20e9, 23.5e9, 24.5e9, 30e9], s21=[1.0, 1.0, 3.0, 3.0])
    assert sparams.s21_db(sparams.make_network(frequency, s)) == pytest.approx(20 * np.log10(2))


def test_tuning_figures_known_answer():
    # A tank peaking low: S21 falls from 4 at 23 GHz to 1 at 25 GHz, and S22 is 0.5 at 24 GHz.
    frequency, s = synthetic([0.1e9, 23e9, 24e9, 25e9, 100e9], s21=[4.0, 4.0, 2.0, 1.0, 1.0],
                             s22=[0.1, 0.1, 0.5, 0.1, 0.1])
    result = sparams.amplifier_figures(sparams.make_network(frequency, s))
    assert result["s21_23ghz_db"] == pytest.approx(20 * np.log10(4))
    assert result["s21_25ghz_db"] == pytest.approx(0.0, abs=1e-12)
    assert result["s22_db"] == pytest.approx(20 * np.log10(0.5))


def test_s21_refuses_to_extrapolate():
    network = sparams.make_network(*synthetic([1e9, 10e9, 20e9]))
    with pytest.raises(SParameterError, match="covers"):
        sparams.s21_db(network)


# WORST S11

@pytest.mark.parametrize("s11, expected", [
    ([0.1, 0.5, 0.2, 0.3, 0.1], 0.5),
    ([0.1, 0.3, 0.2, 0.5, 0.1], 0.5),
])
def test_s11_worst_edge_in_both_orders(s11, expected):
    frequency = [22e9, 23e9, 24e9, 25e9, 26e9]
    network = sparams.make_network(*synthetic(frequency, s11=s11))
    assert sparams.s11_max_db(network) == pytest.approx(20 * np.log10(expected))


@pytest.mark.parametrize("s11, expected", [
    ([0.6, 0.1, 0.0], 0.35),
    ([0.0, 0.1, 0.6], 0.35),
])
def test_s11_band_edges_interpolated(s11, expected):
    # Samples at 22 and 26 GHz lie outside the band, so only the edges see them.
    frequency = [22e9, 24e9, 26e9]
    network = sparams.make_network(*synthetic(frequency, s11=s11))
    assert sparams.s11_max_db(network) == pytest.approx(20 * np.log10(expected))


def test_s11_wide_band_sees_what_the_narrow_band_misses():
    # S11 reaches 0.5 only at 22 GHz, outside 23 to 25 GHz.
    frequency = [21e9, 22e9, 23e9, 24e9, 25e9, 26e9, 27e9]
    network = sparams.make_network(*synthetic(frequency, s11=[0.5, 0.5, 0.1, 0.1, 0.1, 0.2, 0.2]))
    assert sparams.s11_max_db(network) == pytest.approx(20 * np.log10(0.1))
    assert sparams.s11_max_db(network, sparams.S11_WIDE_BAND) == pytest.approx(20 * np.log10(0.5))


def test_s11_band_not_covered_fails():
    network = sparams.make_network(*synthetic([23.5e9, 24e9, 30e9]))
    with pytest.raises(SParameterError, match="S11 band"):
        sparams.s11_max_db(network)


# WORST S22

@pytest.mark.parametrize("s22, expected", [
    ([0.1, 0.4, 0.2, 0.3, 0.1], 0.4),
    ([0.1, 0.3, 0.2, 0.4, 0.1], 0.4),
])
def test_s22_worst_in_both_orders(s22, expected):
    frequency = [22e9, 23e9, 24e9, 25e9, 26e9]
    network = sparams.make_network(*synthetic(frequency, s11=0.9, s22=s22))
    assert sparams.s22_max_db(network) == pytest.approx(20 * np.log10(expected))


def test_s22_reads_the_output_not_the_input():
    # A swapped index would read S11 (0.5) or S21 (3.0) here.
    frequency = [22e9, 23e9, 24e9, 25e9, 26e9]
    network = sparams.make_network(*synthetic(frequency, s11=0.5, s22=0.1))
    assert sparams.s22_max_db(network) == pytest.approx(-20.0)


def test_s22_band_not_covered_fails():
    network = sparams.make_network(*synthetic([20e9, 24e9, 24.5e9]))
    with pytest.raises(SParameterError, match="S22 band"):
        sparams.s22_max_db(network)


# STABILITY FACTOR

def test_mu_formula_known_answer():
    # With S11 = S12 = 0, mu reduces to 1/|S22|.
    network = sparams.make_network(*synthetic([1e9, 30e9, 60e9], s11=0, s12=0, s22=0.25))
    np.testing.assert_allclose(sparams.mu_factor(network), 4.0)


@pytest.mark.parametrize("s22, index", [
    ([0.5, 0.3, 0.2], 0),
    ([0.2, 0.3, 0.5], 2),
])
def test_mu_minimum_at_either_end(s22, index):
    frequency = [1e9, 30e9, 60e9]
    network = sparams.make_network(*synthetic(frequency, s11=0, s12=0, s22=s22))
    mu, where = sparams.mu_min(network)
    assert mu == pytest.approx(2.0)
    assert where == frequency[index]


def test_mu_band_not_covered_fails():
    network = sparams.make_network(*synthetic([1e9, 30e9, 50e9]))
    with pytest.raises(SParameterError, match="mu band"):
        sparams.mu_min(network)


# BROKEN INPUTS

def test_missing_s_vector_fails(tmp_path):
    frequency, s = synthetic(np.linspace(1e9, 60e9, 10))
    vectors = two_port_vectors(frequency, s)
    del vectors["S_2_2"]
    path = write_ascii_raw(tmp_path / "sp.raw", "SP Analysis", vectors, is_complex=True)
    with pytest.raises(SParameterError, match="S_2_2"):
        sparams.network_from_raw(path)
    assert run_module("sparams", str(path)).returncode != 0


def test_too_few_points_fail(tmp_path):
    frequency, s = synthetic([1e9, 60e9])
    path = write_ascii_raw(tmp_path / "sp.raw", "SP Analysis", two_port_vectors(frequency, s),
                           is_complex=True)
    with pytest.raises(SParameterError, match="at least"):
        sparams.network_from_raw(path)


def test_wrong_raw_file_fails(run_deck):
    with pytest.raises(SParameterError, match="S_1_1"):
        sparams.network_from_raw(run_deck("resistor_noise.cir") / "noise.raw")


def test_missing_and_garbled_files_fail_on_command_line(tmp_path):
    assert run_module("sparams", str(tmp_path / "absent.raw")).returncode != 0
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nFlags: complex\n\x00\x00\x00")
    result = run_module("sparams", str(tmp_path / "garbled.raw"))
    assert result.returncode != 0 and result.stdout == ""


def test_mu_wide_band_sees_a_dip_above_60_ghz():
    frequency = [0.1e9, 1e9, 30e9, 60e9, 80e9, 100e9]
    network = sparams.make_network(*synthetic(frequency, s11=0, s12=0,
                                              s22=[0.2, 0.2, 0.2, 0.2, 0.8, 0.2]))
    assert sparams.mu_min(network) == (pytest.approx(5.0), 1e9)
    mu, where = sparams.mu_min(network, sparams.MU_WIDE_BAND)
    assert mu == pytest.approx(1.25)
    assert where == 80e9


def test_mu_wide_band_not_covered_fails():
    network = sparams.make_network(*synthetic([1e9, 30e9, 60e9]))
    with pytest.raises(SParameterError, match="0.1 to 100 GHz"):
        sparams.mu_min(network, sparams.MU_WIDE_BAND)
