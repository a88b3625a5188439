import os

import numpy as np
import pytest

from conftest import figures, run_module
from iselna import environment
from iselna.sparams import SParameterError

BOLTZMANN = 1.380649e-23


def pad_noise_figure_db(loss_db=5.9998, temperature=300.15, t0=290.0):
    """A matched resistive pad at the circuit temperature, referred to a 290 K source."""
    loss = 10 ** (loss_db / 10)
    return 10 * np.log10(1 + (loss - 1) * temperature / t0)


@pytest.fixture
def pad(run_deck):
    return run_deck("environment_pad.cir")


def test_pad_known_answer(pad):
    result = environment.environment_figures(pad / "environment_sp.raw",
                                             pad / "environment_noise.raw")
    assert result["s21_db"] == pytest.approx(-5.9998, abs=0.01)
    assert result["nf_db"] == pytest.approx(pad_noise_figure_db(), abs=0.02)
    assert result["s11_max_db"] < -30 and result["s22_max_db"] < -30
    assert result["mu_min"] > 1
    assert 0.1 <= result["mu_min_ghz"] <= 200


def test_command_line_reads_signoff_dir(pad):
    result = run_module("environment", env={**os.environ, "SIGNOFF_DIR": str(pad)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["mu_min", "mu_min_ghz", "s21_db", "s11_max_db", "s22_max_db",
                             "nf_db"]
    assert printed["nf_db"] == pytest.approx(pad_noise_figure_db(), abs=0.02)


def test_sparse_sweep_is_refused(pad):
    with pytest.raises(SParameterError, match="points a decade"):
        environment.environment_figures(pad / "sparse_sp.raw", pad / "environment_noise.raw")


def test_sweep_short_of_200_ghz_is_refused(pad):
    with pytest.raises(SParameterError, match="200 GHz"):
        environment.environment_figures(pad / "short_sp.raw", pad / "environment_noise.raw")


def test_missing_noise_file_fails(pad):
    result = run_module("environment", str(pad / "environment_sp.raw"), str(pad / "absent.raw"))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_sp_file_fails(pad, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((pad / "environment_sp.raw").read_bytes()[:400])
    result = run_module("environment", str(garbled), str(pad / "environment_noise.raw"))
    assert result.returncode != 0 and result.stdout == ""


def test_one_file_only_is_a_usage_error(pad):
    result = run_module("environment", str(pad / "environment_sp.raw"))
    assert result.returncode == 2
