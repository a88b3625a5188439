import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_ascii_raw
from iselna import kick

STEP, START, STOP = 0.2e-12, 100e-12, 2.1e-9


def damped(decay_db_ns, frequency, amplitude=1e-2, time=None):
    time = np.arange(0, STOP, STEP) if time is None else time
    after = np.clip(time - START - 1e-12, 0, None)
    rate = -decay_db_ns * 1e9 / (20 / np.log(10))
    return np.where(time > START + 1e-12,
                    amplitude * np.exp(-rate * after) * np.sin(2 * np.pi * frequency * after), 0.0)


def trace(*modes):
    time = np.arange(0, STOP, STEP)
    return time, 1.2 + sum(damped(*mode, time=time) for mode in modes)


# ONE TRACE

def test_damped_sinusoid_known_answer():
    decay, frequency = kick.ring(*trace((-50, 26e9)), START)
    assert decay == pytest.approx(-50, rel=0.02)
    assert frequency == pytest.approx(26e9, rel=0.02)


def test_growing_ring_reads_positive():
    decay, frequency = kick.ring(*trace((3, 40e9, 1e-4)), START)
    assert decay == pytest.approx(3, abs=0.3)
    assert frequency == pytest.approx(40e9, rel=0.02)


@pytest.mark.parametrize("slow_amplitude, fast_amplitude", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_two_modes_give_the_slower_in_both_orders(slow_amplitude, fast_amplitude):
    time, value = trace((-30, 24e9, slow_amplitude), (-200, 150e9, fast_amplitude))
    decay, frequency = kick.ring(time, value, START)
    assert decay == pytest.approx(-30, rel=0.03)
    assert frequency == pytest.approx(24e9, rel=0.03)


def test_worst_ring_in_both_orders():
    rings = [(-80.0, 26e9), (-20.0, 150e9)]
    assert kick.worst(rings) == (-20.0, 150e9)
    assert kick.worst(rings[::-1]) == (-20.0, 150e9)


def test_flat_trace_has_no_ring():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(kick.QuietError):
        kick.ring(time, np.full(time.size, 1.2), START)


def test_nan_in_trace_fails():
    time, value = trace((-50, 26e9))
    value[500] = np.nan
    with pytest.raises(kick.KickError):
        kick.ring(time, value, START)


def test_pulse_outside_trace_fails():
    with pytest.raises(kick.KickError):
        kick.ring(*trace((-50, 26e9)), 0.0)


def test_centred_average_known_answers():
    time = np.arange(0, 300e-12, STEP)
    ramp = 2.0 + 1e9 * time
    assert kick.centred_average(ramp, 250) == pytest.approx(ramp[250:-250], rel=1e-12)

    # a 100 ps mean of a 25 GHz sine is sin(pi f W) / (pi f W) of it, sin(2.5 pi) = 1, and
    # the trapezoid rule at 0.2 ps reads it 0.008 % low
    sine = np.sin(2 * np.pi * 25e9 * time)
    expected = sine[250:-250] / (2.5 * np.pi)
    assert kick.centred_average(sine, 250) == pytest.approx(expected, abs=2e-5)


def test_centred_average_equals_a_direct_average():
    generator = np.random.default_rng(3)
    value = generator.standard_normal(2000) + np.linspace(0, 5, 2000)
    kernel = np.ones(101)
    kernel[[0, -1]] = 0.5
    direct = np.convolve(value, kernel / 100, mode="valid")
    assert kick.centred_average(value, 50) == pytest.approx(direct, rel=1e-9, abs=1e-12)


def test_centred_average_refuses_a_short_trace():
    with pytest.raises(kick.KickError):
        kick.centred_average(np.ones(100), 50)
    with pytest.raises(kick.KickError):
        kick.centred_average(np.ones(100), 0)


def test_uneven_grid_reads_as_the_even_one():
    even = kick.ring(*trace((-50, 26e9)), START)
    generator = np.random.default_rng(5)
    time = np.arange(0, STOP, STEP)
    extra = time[:-1] + STEP * generator.uniform(0.05, 0.95, time.size - 1)
    time = np.sort(np.concatenate([time, extra[generator.random(extra.size) < 0.2]]))
    uneven = kick.ring(time, 1.2 + damped(-50, 26e9, time=time), START)
    assert uneven[0] == pytest.approx(even[0], abs=0.2)
    assert uneven[1] == pytest.approx(even[1], rel=1e-3)


def test_gap_after_the_pulse_fails():
    time, value = trace((-50, 26e9))
    kept = (time < 600e-12) | (time > 601e-12)
    with pytest.raises(kick.KickError, match="step"):
        kick.ring(time[kept], value[kept], START)


# RAW FILES

def kick_file(path, value, current=6e-3):
    time = np.arange(0, STOP, STEP)
    vectors = {"time": time, "i(l.xdut.xinductors.le)": np.full(time.size, current + 20e-6),
               "i(l.xdut.xinductors.lb)": np.full(time.size, 20e-6)}
    for node in kick.NODES:
        vectors[node] = value
    return write_ascii_raw(path, "Transient Analysis", vectors)


def test_figures_from_raw_files(tmp_path):
    mid = kick_file(tmp_path / "kick_mid.raw", trace((-60, 30e9))[1])
    c = kick_file(tmp_path / "kick_c.raw", trace((-25, 23e9))[1])
    result = run_module("kick", str(mid), str(c), "--start", str(START), "--ic-window", "3e-3", "10e-3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["decay_db_ns"] == pytest.approx(-25, rel=0.03)
    assert values["ring_ghz"] == pytest.approx(23, rel=0.03)
    assert values["points"] == 10500


def test_bias_outside_window_fails(tmp_path):
    path = kick_file(tmp_path / "kick_mid.raw", trace((-60, 30e9))[1], current=1e-3)
    result = run_module("kick", str(path), "--start", str(START), "--ic-window", "3e-3", "10e-3")
    assert result.returncode == 1 and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_module("kick", str(tmp_path / "none.raw"), "--start", str(START),
                        "--ic-window", "3e-3", "10e-3")
    assert result.returncode == 1 and result.stdout == ""


def test_garbled_file_fails():
    result = run_module("kick", str(CASES / "garbled_header.txt"), "--start", str(START),
                        "--ic-window", "3e-3", "10e-3")
    assert result.returncode == 1 and result.stdout == ""


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, STOP, STEP)
    path = write_ascii_raw(tmp_path / "kick_mid.raw", "Transient Analysis",
                           {"time": time, "v(xdut.c)": trace((-60, 30e9))[1]})
    result = run_module("kick", str(path), "--start", str(START), "--ic-window", "3e-3", "10e-3")
    assert result.returncode == 1 and result.stdout == ""
