import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_ascii_raw
from iselna import ripple
from iselna.ripple import RippleError

RIPPLE_SWEEP = np.array([1e6, 10e6, 100e6, 1e9])


# LABELS AND POINTS

@pytest.mark.parametrize("frequency, label", [(1e6, "1mhz"), (10e6, "10mhz"), (100e6, "100mhz"),
                                              (1e9, "1ghz"), (24e9, "24ghz")])
def test_frequency_labels(frequency, label):
    assert ripple.frequency_label(frequency) == label


def test_fractional_label_fails():
    with pytest.raises(RippleError):
        ripple.frequency_label(2.5e9)


# RIPPLE TO THE OUTPUT

def test_ripple_transfer_known_answer():
    # 1 mV out per volt at 1 MHz, rising tenfold a decade
    output = np.array([1e-3, 1e-2, 1e-1, 0.5j])
    result = ripple.ripple_transfer_db(RIPPLE_SWEEP, output, np.full(4, 1.0 + 0j))
    assert result == pytest.approx({"ripple_1mhz_db": -60.0, "ripple_10mhz_db": -40.0,
                                    "ripple_100mhz_db": -20.0, "ripple_1ghz_db": -6.0206})


def test_ripple_is_a_ratio_to_the_supply():
    result = ripple.ripple_transfer_db(RIPPLE_SWEEP, np.full(4, 1e-3), np.full(4, 2e-3))
    assert result["ripple_1ghz_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_missing_ripple_frequency_fails():
    with pytest.raises(RippleError, match="1e\\+09"):
        ripple.ripple_transfer_db(RIPPLE_SWEEP[:3], np.ones(3), np.ones(3))


# GAIN AGAINST SUPPLY

def gains_at(supplies, slope_db, slope_deg, nominal_db=18.0):
    supplies = np.asarray(supplies)
    magnitude = 10 ** ((nominal_db + slope_db * (supplies - supplies[1])) / 20)
    return magnitude * np.exp(1j * np.radians(40 + slope_deg * (supplies - supplies[1])))


@pytest.mark.parametrize("slope_db, slope_deg", [(2.0, 10.0), (-2.0, -10.0)])
def test_supply_sensitivity_known_answer(slope_db, slope_deg):
    supplies = [1.49, 1.50, 1.51]
    result = ripple.supply_sensitivity(supplies, gains_at(supplies, slope_db, slope_deg))
    assert result["s21_db"] == pytest.approx(18.0, abs=1e-9)
    assert result["gain_slope_db_per_v"] == pytest.approx(slope_db, rel=1e-6)
    assert result["phase_slope_deg_per_v"] == pytest.approx(slope_deg, rel=1e-6)


def test_phase_across_180_degrees():
    supplies = [1.49, 1.50, 1.51]
    gains = 8 * np.exp(1j * np.radians([179.0, 180.0, 181.0]))
    result = ripple.supply_sensitivity(supplies, gains)
    assert result["phase_slope_deg_per_v"] == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("supplies", [[1.51, 1.50, 1.49], [1.49, 1.49, 1.51]])
def test_supplies_not_rising_fail(supplies):
    with pytest.raises(RippleError, match="rise"):
        ripple.supply_sensitivity(supplies, [8, 8, 8])


def test_transducer_gain_of_matched_stage():
    # 1 V open circuit into a 50 ohm load across the source: 0.5 V out is 0 dB
    assert abs(ripple.transducer_gain(0.5, 1.0)) == pytest.approx(1.0)


# COMMAND LINE

def write_run(folder, currents=(6e-3, 6e-3, 6e-3), supplies=(1.49, 1.5, 1.51),
              ripple_sweep=RIPPLE_SWEEP, slope_db=2.0):
    operating = {f"icore_{copy}": [current] for copy, current in zip(ripple.COPIES, currents)}
    operating.update({f"supply_{copy}": [supply] for copy, supply in zip(ripple.COPIES, supplies)})
    write_ascii_raw(folder / "ripple_op.raw", "Operating Point", operating)

    write_ascii_raw(folder / "ripple_ac.raw", "AC Analysis",
                    {"frequency": ripple_sweep, "v(out_ripple)": 1e-4 * ripple_sweep / 1e6,
                     "v(vcc_ripple)": np.ones(len(ripple_sweep))}, is_complex=True)

    gains = gains_at(supplies, slope_db, 5.0)
    vectors = {"frequency": [24e9]}
    for copy, gain in zip(ripple.COPIES, gains):
        vectors[f"v(out_{copy})"] = [gain / 2]
        vectors[f"v(src_{copy})"] = [1.0]
    write_ascii_raw(folder / "ripple_gain.raw", "AC Analysis", vectors, is_complex=True)


def test_figures_from_raw_files(tmp_path):
    write_run(tmp_path)
    result = run_module("ripple", "ac", str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["ripple_1mhz_db"] == pytest.approx(-80.0, abs=1e-6)
    assert printed["ripple_1ghz_db"] == pytest.approx(-20.0, abs=1e-6)
    assert printed["s21_db"] == pytest.approx(18.0, abs=1e-6)
    assert printed["gain_slope_db_per_v"] == pytest.approx(2.0, rel=1e-4)
    assert printed["phase_slope_deg_per_v"] == pytest.approx(5.0, rel=1e-4)
    assert printed["icore_ma"] == pytest.approx(6.0)


@pytest.mark.parametrize("currents", [(6e-3, 1e-6, 6e-3), (0.0, 6e-3, 6e-3)])
def test_dead_bias_fails(tmp_path, currents):
    write_run(tmp_path, currents=currents)
    result = run_module("ripple", "ac", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "not live" in result.stderr


def test_missing_raw_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ripple_gain.raw").unlink()
    result = run_module("ripple", "ac", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_ripple_point_fails(tmp_path):
    write_run(tmp_path, ripple_sweep=RIPPLE_SWEEP[:3])
    result = run_module("ripple", "ac", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ripple_ac.raw").write_text((CASES / "garbled_header.txt").read_text())
    result = run_module("ripple", "ac", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""


# MODULATION OF A TONE

CARRIER = 24e9


def test_pure_amplitude_modulation():
    # 1 + 0.01 cos: both sidebands 0.005 of the carrier, in phase with it
    carrier = 0.3 * np.exp(0.7j)
    amplitude, phase = ripple.modulation(carrier, 0.005 * carrier, 0.005 * carrier)
    assert amplitude == pytest.approx(0.01)
    assert abs(phase) == pytest.approx(0.0, abs=1e-15)


def test_pure_phase_modulation():
    carrier = 0.3 * np.exp(0.7j)
    amplitude, phase = ripple.modulation(carrier, 0.005j * carrier, 0.005j * carrier)
    assert abs(amplitude) == pytest.approx(0.0, abs=1e-15)
    assert phase == pytest.approx(0.01)


def modulated_run(am=0.02, pm=0.01, lag=0.6, floor=1e-7, stop=30e-9, window=10e-9):
    """Rippled and quiet outputs, with AM of am and PM of pm radians per volt at both ripples."""
    rng = np.random.default_rng(5)
    steps = 0.6e-12 * rng.uniform(0.4, 1.6, size=int(1.2 * stop / 0.6e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 0.3e-12], stop)

    ripples = {100e6: 5e-3, 1e9: 2e-3}
    supply = 1.5 + sum(size * np.sin(2 * np.pi * f * time) for f, size in ripples.items())
    lagged = sum(size * np.sin(2 * np.pi * f * time - lag) for f, size in ripples.items())
    output = 0.08 * (1 + am * lagged) * np.cos(2 * np.pi * CARRIER * time + pm * lagged + 0.2)
    quiet = 0.08 * np.cos(2 * np.pi * CARRIER * time + 0.2) \
        + floor * np.cos(2 * np.pi * (CARRIER + 100e6) * time)
    return time, supply, output, quiet, stop - window, stop


def test_modulation_known_answer():
    figures = ripple.modulation_figures(*modulated_run()[:4], CARRIER, (100e6, 1e9),
                                        *modulated_run()[4:])
    # AM of 0.02 per volt is 0.1737 dB per volt
    assert figures["am_db_per_v_100mhz"] == pytest.approx(20 / np.log(10) * 0.02, rel=1e-3)
    assert figures["am_db_per_v_1ghz"] == pytest.approx(20 / np.log(10) * 0.02, rel=1e-3)
    assert figures["pm_deg_per_v_100mhz"] == pytest.approx(np.degrees(0.01), rel=1e-3)
    assert figures["pm_deg_per_v_1ghz"] == pytest.approx(np.degrees(0.01), rel=1e-3)
    # each sideband of 5 mV at 100 MHz: |0.02 + 0.01j| x 5 mV / 2
    assert figures["sideband_dbc_100mhz"] == pytest.approx(
        20 * np.log10(abs(0.02 + 0.01j) * 5e-3 / 2), abs=0.01)
    assert figures["floor_margin_db"] > 10


def test_modulation_is_independent_of_the_ripple_amplitude():
    # the 1 GHz ripple is 2 mV against 5 mV at 100 MHz, the per-volt figures agree
    run = modulated_run(am=0.05, pm=0.0)
    figures = ripple.modulation_figures(*run[:4], CARRIER, (100e6, 1e9), *run[4:])
    assert figures["am_db_per_v_1ghz"] == pytest.approx(figures["am_db_per_v_100mhz"], rel=1e-3)
    assert figures["pm_deg_per_v_1ghz"] < 1e-3 * figures["am_db_per_v_1ghz"]


def test_high_floor_in_the_quiet_copy_is_refused():
    run = modulated_run(floor=1e-5)
    with pytest.raises(RippleError, match="quiet copy"):
        ripple.modulation_figures(*run[:4], CARRIER, (100e6, 1e9), *run[4:])


def test_no_ripple_fails():
    time, supply, output, quiet, start, stop = modulated_run()
    with pytest.raises(RippleError, match="no ripple"):
        ripple.modulation_figures(time, np.full_like(time, 1.5), output, quiet, CARRIER,
                                  (100e6, 1e9), start, stop)


def test_tone_figures_from_raw_file(tmp_path):
    time, supply, output, quiet, _, _ = modulated_run()
    path = write_ascii_raw(tmp_path / "ripple_tone.raw", "Transient Analysis",
                           {"time": time, "v(vcc)": supply, "v(rf_out)": output,
                            "v(quiet_out)": quiet})
    result = run_module("ripple", "tone", str(path), "--window", "10e-9")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["am_db_per_v_1ghz"] == pytest.approx(20 / np.log(10) * 0.02, rel=1e-3)


def test_tone_without_quiet_copy_fails(tmp_path):
    time, supply, output, _, _, _ = modulated_run()
    path = write_ascii_raw(tmp_path / "ripple_tone.raw", "Transient Analysis",
                           {"time": time, "v(vcc)": supply, "v(rf_out)": output})
    result = run_module("ripple", "tone", str(path))
    assert result.returncode != 0 and result.stdout == ""


def test_tone_garbled_file_fails():
    result = run_module("ripple", "tone", str(CASES / "garbled_header.txt"))
    assert result.returncode != 0 and result.stdout == ""
