import numpy as np
import pytest

from conftest import figures, run_module, write_ascii_raw
from iselna import tone
from iselna.tone import ToneError

F1 = 24.0e9
F2 = 24.1e9
BEAT = 1 / 100e6


def uneven_time(stop, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, size=int(1.3 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# SINGLE TONE

def test_sine_on_uneven_grid():
    time = uneven_time(3e-9, 1e-12)
    value = (0.2 + 0.37 * np.cos(2 * np.pi * F1 * time + 0.7)
             + 0.05 * np.sin(2 * np.pi * 2 * F1 * time))
    assert tone.tone_amplitude(time, value, F1) == pytest.approx(0.37, rel=1e-4)
    harmonic = tone.tone_amplitude(time, value, 2 * F1, period=1 / F1)
    assert harmonic == pytest.approx(0.05, rel=1e-3)


def test_window_inside_trace():
    # The tone is switched on at 1 ns, so the window must start after that.
    time = uneven_time(4e-9, 1e-12)
    value = np.where(time > 1e-9, 0.1 * np.sin(2 * np.pi * F1 * time), 0.0)
    assert tone.tone_amplitude(time, value, F1, start=1.5e-9) == pytest.approx(0.1, rel=1e-4)


def test_window_shorter_than_a_period_fails():
    time = uneven_time(30e-12, 1e-12)
    with pytest.raises(ToneError, match="no whole period"):
        tone.tone_amplitude(time, np.sin(2 * np.pi * F1 * time), F1)


def test_nan_in_trace_fails():
    time = uneven_time(3e-9, 1e-12)
    value = np.sin(2 * np.pi * F1 * time)
    value[100] = np.nan
    with pytest.raises(ToneError, match="NaN"):
        tone.tone_amplitude(time, value, F1)


def test_leaking_window_fails():
    time = uneven_time(20e-9, 1e-12)
    with pytest.raises(ToneError, match="leak"):
        tone.tone_amplitude(time, np.sin(2 * np.pi * F1 * time), 24.05e9, period=BEAT)


def test_coarse_sampling_fails():
    time = uneven_time(3e-9, 10e-12)
    with pytest.raises(ToneError, match="coarsely"):
        tone.tone_amplitude(time, np.sin(2 * np.pi * F1 * time), F1)


# GAIN

def test_gain_known_answers():
    assert tone.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert tone.gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert tone.gain_db(0.05, 1.0) == pytest.approx(-20.0, abs=1e-9)
    with pytest.raises(ToneError):
        tone.gain_db(0.0, 1.0)


def test_available_power():
    # -30 dBm from 50 ohm is 1 uW, an open-circuit amplitude of 20 mV.
    assert tone.available_power_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)


# TWO TONES

def test_iip3_picks_the_worse_side_in_both_orders():
    expected = -30 + 10 * np.log10(0.1 / 3e-3)
    assert tone.iip3_dbm(-30, 0.1, 0.1, 1e-3, 3e-3) == pytest.approx(expected)
    assert tone.iip3_dbm(-30, 0.1, 0.1, 3e-3, 1e-3) == pytest.approx(expected)
    assert tone.iip3_dbm(-30, 0.1, 0.1, 1e-3, 1e-3) == pytest.approx(-10.0)


@pytest.mark.parametrize("im3_low, im3_high", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_two_tone_waveform(im3_low, im3_high):
    time = uneven_time(2 * BEAT, 0.5e-12)
    components = {F1: 0.1, F2: 0.1, 2 * F1 - F2: im3_low, 2 * F2 - F1: im3_high}
    value = sum(amplitude * np.cos(2 * np.pi * frequency * time + index)
                for index, (frequency, amplitude) in enumerate(components.items()))

    measured = [tone.tone_amplitude(time, value, frequency, period=BEAT)
                for frequency in components]
    np.testing.assert_allclose(measured, list(components.values()), rtol=1e-3)

    expected = -30 + 10 * np.log10(0.1 / 3e-3)
    assert tone.iip3_dbm(-30, *measured) == pytest.approx(expected, abs=0.01)


# COMMAND LINE

def transient_file(path, time, source, output):
    return write_ascii_raw(path, "Transient Analysis",
                           {"time": time, "v(src)": source, "v(rf_out)": output})


def test_function_gain_from_raw_file(tmp_path):
    # 20 mV open circuit and 80 mV into the load is a power gain of 18.06 dB
    time = uneven_time(3e-9, 0.5e-12)
    source = 0.02 * np.sin(2 * np.pi * 24e9 * time)
    output = -0.08 * np.sin(2 * np.pi * 24e9 * time + 0.3)
    path = transient_file(tmp_path / "function.raw", time, source, output)
    result = run_module("tone", "function", str(path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gain_db"] == pytest.approx(20 * np.log10(8), abs=1e-3)
    assert printed["pin_dbm"] == pytest.approx(-30, abs=1e-3)


def test_iip3_from_raw_file(tmp_path):
    # IM3 products 40 dB under the fundamentals at -30 dBm per tone: IIP3 = -10 dBm
    low, high = 24.0e9, 24.1e9
    time = uneven_time(21e-9, 0.45e-12)
    tones = lambda a, b: a * np.sin(2 * np.pi * low * time) + b * np.sin(2 * np.pi * high * time)
    source = tones(0.02, 0.02)
    output = tones(0.1, 0.1) + 1e-3 * np.sin(2 * np.pi * (2 * low - high) * time) \
        + 1e-3 * np.sin(2 * np.pi * (2 * high - low) * time)
    path = transient_file(tmp_path / "iip3.raw", time, source, output)
    result = run_module("tone", "iip3", str(path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_dbm"] == pytest.approx(-10, abs=0.02)
    assert printed["gain_db"] == pytest.approx(20 * np.log10(10), abs=1e-3)


def test_missing_vector_fails(tmp_path):
    time = uneven_time(3e-9, 0.5e-12)
    path = write_ascii_raw(tmp_path / "function.raw", "Transient Analysis",
                           {"time": time, "v(src)": np.sin(2 * np.pi * 24e9 * time)})
    result = run_module("tone", "function", str(path))
    assert result.returncode != 0 and result.stdout == ""
