import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_ascii_raw
from iselna import compression
from iselna.tone import ToneError

FREQUENCY = 24e9
START, STEP, WINDOW = 2e-9, 4e-9, 1e-9


# COMPRESSION POINT

def test_known_curve():
    # 0.8 dB down at -14 dBm and 1.4 dB at -12 dBm: 1 dB falls a third of the way between
    pins = [-30, -20, -16, -14, -12]
    gains = [18.0, 17.9, 17.6, 17.2, 16.6]
    assert compression.compression_point(pins, gains) == pytest.approx(-13.3333, abs=1e-3)


def test_gain_expansion_before_compression():
    pins = [-30, -20, -15, -10]
    gains = [18.0, 18.3, 17.5, 16.5]
    assert compression.compression_point(pins, gains) == pytest.approx(-15 + 5 * 0.5, abs=1e-9)


def test_exactly_one_db_at_a_level():
    assert compression.compression_point([-30, -20, -15], [18.0, 17.5, 17.0]) == pytest.approx(-15)


def test_never_compressed_fails():
    with pytest.raises(ToneError, match="never falls"):
        compression.compression_point([-30, -20, -15, -10], [18.0, 17.9, 17.6, 17.2])


def test_reference_not_small_signal_fails():
    with pytest.raises(ToneError, match="not small-signal"):
        compression.compression_point([-20, -16, -14], [18.0, 17.5, 16.8])


@pytest.mark.parametrize("pins", [[-30, -14, -20], [-30, -20, -20]])
def test_levels_not_rising_fail(pins):
    with pytest.raises(ToneError, match="rise"):
        compression.compression_point(pins, [18.0, 17.0, 16.0])


def test_nan_gain_fails():
    with pytest.raises(ToneError, match="finite"):
        compression.compression_point([-30, -20, -10], [18.0, np.nan, 16.0])


# STEPPED TONE

CURVE_PINS = [-30.0, -20.0, -16.0, -14.0, -12.0]
CURVE_GAINS = [18.0, 17.9, 17.6, 17.2, 16.6]


def stepped_tone(pins=CURVE_PINS, gains=CURVE_GAINS, drift=0.0, stop=None):
    """A 24 GHz tone that steps up every STEP, with the given gain at each level."""
    stop = START + len(pins) * STEP if stop is None else stop
    rng = np.random.default_rng(3)
    steps = 0.5e-12 * rng.uniform(0.4, 1.6, size=int(1.2 * stop / 0.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 0.3e-12], stop)

    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for number, (pin, gain) in enumerate(zip(pins, gains)):
        on = START + number * STEP
        inside = (time >= on) & ((time < on + STEP) | (number == len(pins) - 1))
        t = time[inside]
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        creep = 1 + drift * (t - on) / STEP  # relative change of the output over the level
        source[inside] = emf * np.sin(2 * np.pi * FREQUENCY * t)
        output[inside] = (emf * 10 ** (gain / 20) / 2 * creep
                          * np.sin(2 * np.pi * FREQUENCY * t + 0.3))
    return time, source, output


def run(tmp_path, traces, *options):
    time, source, output = traces
    path = write_ascii_raw(tmp_path / "p1db.raw", "Transient Analysis",
                           {"time": time, "v(src)": source, "v(rf_out)": output})
    return run_module("compression", str(path), "--start", str(START), "--step", str(STEP),
                      "--window", str(WINDOW), *options)


def test_compression_from_raw_file(tmp_path):
    result = run(tmp_path, stepped_tone())
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["p1db_in_dbm"] == pytest.approx(-13.333, abs=0.01)
    assert printed["gain_ss_db"] == pytest.approx(18.0, abs=1e-3)
    assert printed["pin_ss_dbm"] == pytest.approx(-30.0, abs=1e-3)
    assert printed["p1db_out_dbm"] == pytest.approx(-13.333 + 17.0, abs=0.01)
    assert printed["gain_4_db"] == pytest.approx(17.2, abs=1e-3)
    assert printed["pin_5_dbm"] == pytest.approx(-12.0, abs=1e-3)


def test_not_compressed_run_prints_nothing(tmp_path):
    result = run(tmp_path, stepped_tone(gains=[18.0, 17.9, 17.8, 17.7, 17.5]))
    assert result.returncode != 0 and result.stdout == ""
    assert "never falls" in result.stderr


def test_unsettled_level_fails(tmp_path):
    result = run(tmp_path, stepped_tone(drift=0.05))
    assert result.returncode != 0 and result.stdout == ""
    assert "settled" in result.stderr


def test_run_cut_short_fails(tmp_path):
    result = run(tmp_path, stepped_tone(stop=START + 4.5 * STEP))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_output_fails(tmp_path):
    time, source, _ = stepped_tone()
    path = write_ascii_raw(tmp_path / "p1db.raw", "Transient Analysis",
                           {"time": time, "v(src)": source})
    result = run_module("compression", str(path), "--start", str(START), "--step", str(STEP),
                        "--window", str(WINDOW))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_file_fails():
    result = run_module("compression", str(CASES / "garbled_header.txt"), "--start", str(START),
                        "--step", str(STEP), "--window", str(WINDOW))
    assert result.returncode != 0 and result.stdout == ""
