import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_ascii_raw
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


def test_missing_vector_fails(tmp_path):
    time = uneven_time(3e-9, 0.5e-12)
    path = write_ascii_raw(tmp_path / "function.raw", "Transient Analysis",
                           {"time": time, "v(src)": np.sin(2 * np.pi * 24e9 * time)})
    result = run_module("tone", "function", str(path))
    assert result.returncode != 0 and result.stdout == ""


# STEPPED LEVELS

def test_level_windows_end_each_step():
    time = np.linspace(0, 70e-9, 701)
    windows = tone.level_windows(time, 10e-9, 30e-9, 20e-9)
    np.testing.assert_allclose(windows, [(20e-9, 40e-9), (50e-9, 70e-9)])


@pytest.mark.parametrize("stop", [65e-9, 72e-9])
def test_trace_cut_inside_a_step_fails(stop):
    time = np.linspace(0, stop, 701)
    with pytest.raises(ToneError, match="whole number"):
        tone.level_windows(time, 10e-9, 30e-9, 20e-9)


def test_window_longer_than_step_fails():
    with pytest.raises(ToneError, match="no longer"):
        tone.level_windows(np.linspace(0, 70e-9, 701), 10e-9, 30e-9, 31e-9)


# TWO LEVELS

START, STEP = 10e-9, 30e-9
LEVELS_DBM = (-36.0, -30.0)
VOLTAGE_GAIN = 4.0  # rf_out over the open-circuit source: 18.06 dB of transducer gain


def emf(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def im3_coefficient(iip3):
    # An output c A^3 beside g A puts the intercept at 10 log10(2.5 g / c) dBm.
    return 2.5 * VOLTAGE_GAIN / 10 ** (iip3 / 10)


def two_level_traces(iip3_low=-10.0, iip3_high=-7.0, order=3, floor=0.0, step=0.6e-12,
                     stop=START + 2 * STEP, levels=LEVELS_DBM):
    """Source and output of a two-tone run with a known intercept on each side."""
    time = uneven_time(stop, step)
    time = np.append(time[time < stop - 0.3 * step], stop)  # ends where the run stops
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for number, dbm in enumerate(levels):
        inside = (time >= START + number * STEP) & (time < START + (number + 1) * STEP)
        if number == len(levels) - 1:
            inside |= time >= START + (number + 1) * STEP
        amplitude = emf(dbm)
        t = time[inside]
        source[inside] = amplitude * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
        # IM3 grows as A^order, scaled to hit the intercepts exactly at -30 dBm
        scale = (amplitude / emf(-30.0)) ** (order - 3) * amplitude ** 3
        output[inside] = (VOLTAGE_GAIN * amplitude * (np.sin(2 * np.pi * F1 * t + 0.4)
                                                      + np.sin(2 * np.pi * F2 * t + 0.5))
                          + im3_coefficient(iip3_low) * scale * np.cos(2 * np.pi * (2 * F1 - F2) * t)
                          + im3_coefficient(iip3_high) * scale * np.cos(2 * np.pi * (2 * F2 - F1) * t)
                          + floor * np.sin(2 * np.pi * 24.05e9 * t))
    return time, source, output


def levels_of(time, source, output):
    return [tone.two_tone_level(time, source, output, F1, F2, begin, end)
            for begin, end in tone.level_windows(time, START, STEP, 2 * BEAT)]


def test_empty_bins_fall_between_the_products():
    bins = tone.empty_bins(F1, F2)
    np.testing.assert_allclose(bins, [23.85e9, 23.95e9, 24.05e9, 24.15e9, 24.25e9])
    products = {m * F1 + n * F2 for m in range(-7, 8) for n in range(-7, 8) if m + n == 1}
    assert min(abs(b - p) for b in bins for p in products) == pytest.approx(50e6)


@pytest.mark.parametrize("iip3_low, iip3_high", [(-10.0, -7.0), (-7.0, -10.0)])
def test_intercept_from_two_levels_in_both_orders(iip3_low, iip3_high):
    small, large = levels_of(*two_level_traces(iip3_low, iip3_high))
    assert small.pin_dbm == pytest.approx(-36.0, abs=1e-3)
    assert large.pin_dbm == pytest.approx(-30.0, abs=1e-3)
    figures = tone.intercept_figures(small, large)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert figures["iip3_small_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert figures["im3_slope_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2 * VOLTAGE_GAIN), abs=1e-3)
    assert figures["pin_dbm"] == pytest.approx(-30.0, abs=1e-3)


def test_floor_margin_known_answer():
    # Both IM3 products at -36 dBm are 3 dB apart; the floor sits 20 dB under the lesser.
    small_im3 = im3_coefficient(-7.0) * emf(-36.0) ** 3
    small, large = levels_of(*two_level_traces(floor=small_im3 / 10))
    assert small.floor_margin_db == pytest.approx(20.0, abs=0.05)
    assert tone.intercept_figures(small, large)["floor_margin_db"] == pytest.approx(20.0, abs=0.05)


def test_high_floor_is_refused():
    small_im3 = im3_coefficient(-7.0) * emf(-36.0) ** 3
    small, large = levels_of(*two_level_traces(floor=small_im3 / 2))
    with pytest.raises(ToneError, match="empty bins"):
        tone.intercept_figures(small, large)


@pytest.mark.parametrize("order", [2, 4])
def test_wrong_slope_is_refused(order):
    small, large = levels_of(*two_level_traces(order=order))
    assert tone.im3_slopes(small, large)[0] == pytest.approx(order, abs=0.01)
    with pytest.raises(ToneError, match="slope"):
        tone.intercept_figures(small, large)


def test_one_bad_side_is_refused():
    low = tone.TwoToneLevel(-36.0, 18.0, (0.04, 0.04), (1e-6, 1e-6), 1e-9)
    high = tone.TwoToneLevel(-30.0, 18.0, (0.08, 0.08), (10 ** 0.9 * 1e-6, 10 ** 1.2 * 1e-6), 1e-9)
    assert tone.im3_slopes(low, high) == pytest.approx((3.0, 4.0))
    with pytest.raises(ToneError, match="slope"):
        tone.intercept_figures(low, high)


def test_free_slope_equals_slope_three_on_a_cubic():
    small, large = levels_of(*two_level_traces(-10.0, -7.0))
    figures = tone.intercept_figures(small, large)
    assert figures["iip3_free_dbm"] == pytest.approx(figures["iip3_dbm"], abs=0.03)


# Side A rises 2.6 dB/dB and side B 3.0 between -36 and -30 dBm, under 0.08 V of fundamental.
# A: 20 log10(0.08 / 6.0256e-6) = 82.46 dB, so -30 + 82.46 / 1.6 = 21.54 dBm.
# B: 20 log10(0.08 / 7.9433e-6) = 80.06 dB, so -30 + 80.06 / 2 = 10.03 dBm.
SIDE_A = (1e-6, 10 ** (2.6 * 6 / 20) * 1e-6)
SIDE_B = (1e-6, 10 ** (3.0 * 6 / 20) * 1e-6)


@pytest.mark.parametrize("first, second", [(SIDE_A, SIDE_B), (SIDE_B, SIDE_A)])
def test_free_slope_known_answer_in_both_orders(first, second):
    low = tone.TwoToneLevel(-36.0, 18.0, (0.04, 0.04), (first[0], second[0]), 1e-9)
    high = tone.TwoToneLevel(-30.0, 18.0, (0.08, 0.08), (first[1], second[1]), 1e-9)
    assert tone.free_slope_iip3_dbm(low, high) == pytest.approx(10.03, abs=0.01)
    only_a = tone.TwoToneLevel(-30.0, 18.0, (0.08, 0.08), (SIDE_A[1], SIDE_A[1]), 1e-9)
    low_a = tone.TwoToneLevel(-36.0, 18.0, (0.04, 0.04), (SIDE_A[0], SIDE_A[0]), 1e-9)
    assert tone.free_slope_iip3_dbm(low_a, only_a) == pytest.approx(21.54, abs=0.01)


def test_levels_too_close_fail():
    small, large = levels_of(*two_level_traces(levels=(-31.0, -30.0)))
    with pytest.raises(ToneError, match="too close"):
        tone.im3_slopes(small, large)


def test_window_across_a_level_step_fails():
    time, source, output = two_level_traces()
    with pytest.raises(ToneError, match="not inside one level"):
        tone.two_tone_level(time, source, output, F1, F2, 30e-9, 50e-9)


# COMMAND LINE, TWO TONES

def iip3_run(tmp_path, traces, *options):
    time, source, output = traces
    path = transient_file(tmp_path / "iip3.raw", time, source, output)
    return run_module("tone", "iip3", str(path), "--start", str(START), "--step", str(STEP),
                      *options)


def test_iip3_from_raw_file(tmp_path):
    result = iip3_run(tmp_path, two_level_traces(step=1.2e-12))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert printed["im3_slope_db"] == pytest.approx(3.0, abs=0.02)
    assert printed["pin_dbm"] == pytest.approx(-30.0, abs=1e-3)
    assert printed["pin_small_dbm"] == pytest.approx(-36.0, abs=1e-3)
    assert printed["floor_margin_db"] > 40


def test_iip3_refused_on_slope_prints_nothing(tmp_path):
    result = iip3_run(tmp_path, two_level_traces(order=4, step=1.2e-12))
    assert result.returncode != 0 and result.stdout == ""
    assert "slope" in result.stderr


def test_iip3_cut_short_fails(tmp_path):
    time, source, output = two_level_traces(step=1.2e-12)
    keep = time <= 62e-9
    result = iip3_run(tmp_path, (time[keep], source[keep], output[keep]))
    assert result.returncode != 0 and result.stdout == ""


def test_iip3_without_schedule_fails(tmp_path):
    time, source, output = two_level_traces(step=1.2e-12)
    path = transient_file(tmp_path / "iip3.raw", time, source, output)
    result = run_module("tone", "iip3", str(path))
    assert result.returncode != 0 and result.stdout == ""


def test_iip3_garbled_file_fails():
    result = run_module("tone", "iip3", str(CASES / "garbled_header.txt"),
                        "--start", str(START), "--step", str(STEP))
    assert result.returncode != 0 and result.stdout == ""
