import numpy as np
import pytest

from conftest import figures, run_module, write_noise_band_raw
from iselna import noise
from iselna.noise import NoiseError
from iselna.rawfile import RawFileError

BOLTZMANN = 1.380649e-23
T_SIM = 300.15  # ngspice default of 27 C


# RESISTOR CASE

def test_ngspice_reports_noise_in_volts_per_root_hertz(run_deck):
    plot = noise.spectrum_plot(run_deck("resistor_noise.cir") / "noise.raw")
    onoise = noise.value_at(plot, "onoise_spectrum", 24e9)
    inoise = noise.value_at(plot, "inoise_spectrum", 24e9)
    assert onoise == pytest.approx(np.sqrt(4 * BOLTZMANN * T_SIM * 50) / 2, rel=1e-5)
    assert inoise == pytest.approx(2 * onoise, rel=1e-9)


def test_resistor_noise_figure(run_deck):
    # The only noisy part is a matched 50 ohm load at 300.15 K, so F = 1 + T/T0.
    plot = noise.spectrum_plot(run_deck("resistor_noise.cir") / "noise.raw")
    factor = noise.noise_factor(noise.value_at(plot, "inoise_spectrum", 24e9))
    assert factor == pytest.approx(1 + T_SIM / 290, rel=1e-5)
    assert noise.nf_db(plot) == pytest.approx(3.0856, abs=1e-3)


def test_command_line_prints_nf_db(run_deck):
    folder = run_deck("resistor_noise.cir")
    result = run_module("noise", str(folder / "noise.raw"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"nf_db": pytest.approx(3.0856, abs=1e-3)}


def test_frequency_outside_sweep_fails(run_deck):
    plot = noise.spectrum_plot(run_deck("resistor_noise.cir") / "noise.raw")
    with pytest.raises(NoiseError, match="outside"):
        noise.nf_db(plot, 30e9)


# DEVICE SHARE

def test_device_share_in_both_orders(run_deck):
    # Shunt resistors of 100 and 300 ohm make noise power in the ratio 3 to 1.
    plot = noise.spectrum_plot(run_deck("noise_share.cir") / "noise.raw")
    assert noise.device_share(plot, "rsmall") == pytest.approx(0.75, rel=1e-6)
    assert noise.device_share(plot, "rlarge") == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(NoiseError, match="onoise_rabsent"):
        noise.device_share(plot, "rabsent")


def test_command_line_prints_shares(run_deck):
    folder = run_deck("noise_share.cir")
    result = run_module("noise", str(folder / "noise.raw"), "--share", "small_pct=rsmall",
                        "--share", "large_pct=rlarge")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["small_pct"] == pytest.approx(75, rel=1e-6)
    assert printed["large_pct"] == pytest.approx(25, rel=1e-6)

    for bad in ("rsmall", "small_pct=rabsent"):
        result = run_module("noise", str(folder / "noise.raw"), "--share", bad)
        assert result.returncode != 0 and result.stdout == ""


# NOISE PARAMETERS

def synthetic_points(f_min, rn, y_opt, admittance):
    admittance = np.asarray(admittance)
    return f_min + rn / admittance.real * np.abs(admittance - y_opt) ** 2


ADMITTANCES = [0.02, 0.01 + 0.01j, 0.03 - 0.01j, 0.015 - 0.02j, 0.025 + 0.005j, 0.008 - 0.004j]


@pytest.mark.parametrize("y_opt", [0.012 - 0.006j, 0.012 + 0.006j])
def test_fit_recovers_known_parameters(y_opt):
    factor = synthetic_points(1.35, 18.0, y_opt, ADMITTANCES)
    result = noise.fit_noise_parameters(ADMITTANCES, factor)
    assert result["f_min"] == pytest.approx(1.35, rel=1e-9)
    assert result["nf_min_db"] == pytest.approx(10 * np.log10(1.35), rel=1e-9)
    assert result["rn"] == pytest.approx(18.0, rel=1e-9)
    assert result["y_opt"] == pytest.approx(y_opt, rel=1e-9)
    assert result["z_opt"] == pytest.approx(1 / y_opt, rel=1e-9)


def test_fit_needs_four_points():
    factor = synthetic_points(1.35, 18.0, 0.012 - 0.006j, ADMITTANCES[:3])
    with pytest.raises(NoiseError, match="at least 4"):
        noise.fit_noise_parameters(ADMITTANCES[:3], factor)


def test_fit_needs_independent_points():
    admittance = [0.02, 0.02, 0.02, 0.02]
    with pytest.raises(NoiseError, match="determine"):
        noise.fit_noise_parameters(admittance, [1.5, 1.5, 1.5, 1.5])


@pytest.mark.parametrize("f_min, rn, message", [
    (1.35, -18.0, "Rn"),
    (0.7, 18.0, "Fmin"),
])
def test_fit_refuses_non_physical_result(f_min, rn, message):
    factor = synthetic_points(f_min, rn, 0.012 - 0.006j, ADMITTANCES)
    with pytest.raises(NoiseError, match=message):
        noise.fit_noise_parameters(ADMITTANCES, factor)


# NOISE PARAMETERS OVER A BAND

BAND = [18e9, 24e9, 30e9]


def available_gain(rs, r1=100.0, r2=50.0):
    """Shunt r1 then series r2, from a resistive source."""
    return (r1 / (rs + r1)) ** 2 * rs / (rs * r1 / (rs + r1) + r2)


def test_band_fit_of_a_resistive_network(run_deck):
    # At 290 K a passive network has F = 1 / available gain, least at the source
    # resistance that gives the most gain, with no reactive part.
    frequency, fits = noise.band_parameters(run_deck("noise_band_pad.cir") / "noise_band.raw")
    np.testing.assert_allclose(frequency, BAND)
    resistance = np.linspace(1, 400, 40000)
    best = resistance[np.argmax(available_gain(resistance))]
    for fit in fits:
        assert fit["f_min"] == pytest.approx(1 / available_gain(best), rel=1e-3)
        assert fit["z_opt"].real == pytest.approx(best, rel=1e-3)
        assert abs(fit["z_opt"].imag) < 0.01 * best
        assert noise.factor_at(fit, 50.0) == pytest.approx(1 / available_gain(50.0), rel=1e-4)


def test_band_fit_recovers_known_parameters(tmp_path):
    y_opt = 1 / (40 + 15j)
    raw = write_noise_band_raw(tmp_path / "band.raw", BAND, 1.3, 8.0, y_opt)
    frequency, fits = noise.band_parameters(raw)
    np.testing.assert_allclose(frequency, BAND)
    for fit in fits:
        assert fit["f_min"] == pytest.approx(1.3, rel=1e-9)
        assert fit["rn"] == pytest.approx(8.0, rel=1e-9)
        assert fit["y_opt"] == pytest.approx(y_opt, rel=1e-9)


def test_band_command_line_known_answer(tmp_path):
    # Gamma opt of 40 + j15 ohm against 50 ohm is 0.197 at 108 degrees.
    y_opt = 1 / (40 + 15j)
    raw = write_noise_band_raw(tmp_path / "band.raw", BAND, 1.3, 8.0, y_opt)
    result = run_module("noise", "--band", str(raw))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    gamma = (40 + 15j - 50) / (40 + 15j + 50)
    assert printed["nfmin_db"] == pytest.approx(10 * np.log10(1.3), abs=1e-4)
    assert printed["gamma_opt_mag"] == pytest.approx(abs(gamma), abs=1e-4)
    assert printed["gamma_opt_deg"] == pytest.approx(np.degrees(np.angle(gamma)), abs=0.01)
    assert printed["rn_ohm"] == pytest.approx(8.0, rel=1e-4)
    f50 = 1.3 + 8.0 / 0.02 * abs(0.02 - y_opt) ** 2
    assert printed["nf50_fit_db"] == pytest.approx(10 * np.log10(f50), abs=1e-4)


def test_band_frequency_must_be_swept(tmp_path):
    raw = write_noise_band_raw(tmp_path / "band.raw", [18e9, 23e9, 30e9], 1.3, 8.0, 0.02)
    result = run_module("noise", "--band", str(raw))
    assert result.returncode != 0 and "not a point" in result.stderr


def test_band_needs_four_sweeps(tmp_path):
    from conftest import NOISE_SOURCES
    raw = write_noise_band_raw(tmp_path / "band.raw", BAND, 1.3, 8.0, 0.02,
                               sources=NOISE_SOURCES[:3])
    with pytest.raises(NoiseError, match="at least 4"):
        noise.band_parameters(raw)


def test_band_sweep_without_its_source_fails(tmp_path):
    raw = write_noise_band_raw(tmp_path / "band.raw", BAND, 1.3, 8.0, 0.02)
    raw.write_text(raw.read_text().replace("source_c", "source_x"))
    with pytest.raises(NoiseError, match="lacks"):
        noise.band_parameters(raw)


def test_band_sweeps_of_different_frequency_fail(tmp_path):
    first = write_noise_band_raw(tmp_path / "a.raw", BAND, 1.3, 8.0, 0.02)
    second = write_noise_band_raw(tmp_path / "b.raw", [18e9, 24e9, 31e9], 1.3, 8.0, 0.02)
    joined = tmp_path / "band.raw"
    joined.write_text(first.read_text() + second.read_text())
    with pytest.raises(NoiseError, match="differ in frequency"):
        noise.band_parameters(joined)


def test_band_garbled_file_fails(tmp_path):
    raw = write_noise_band_raw(tmp_path / "band.raw", BAND, 1.3, 8.0, 0.02)
    text = raw.read_text()
    raw.write_text(text[:len(text) // 3])
    result = run_module("noise", "--band", str(raw))
    assert result.returncode != 0 and result.stdout == ""


# BROKEN INPUTS

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RawFileError):
        noise.spectrum_plot(tmp_path / "absent.raw")
    (tmp_path / "noise.raw").write_text("Title: x\nPlotname: noise\nNo. Points: many\n")
    with pytest.raises(RawFileError):
        noise.spectrum_plot(tmp_path / "noise.raw")
    result = run_module("noise", str(tmp_path / "noise.raw"))
    assert result.returncode != 0 and result.stdout == ""


def test_raw_file_without_noise_fails(run_deck):
    with pytest.raises(NoiseError, match="inoise_spectrum"):
        noise.spectrum_plot(run_deck("pi_pad.cir") / "pad.raw")
