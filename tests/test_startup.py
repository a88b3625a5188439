import os

import numpy as np
import pytest

from conftest import figures, run_module, write_ascii_raw
from iselna.startup import StartupError, ref_start_us

DESIGN = 20e-6
RAMP_END = 10e-6


def run_time(seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-9, 20e-9, size=4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 40e-6]


def early_start(time):
    return DESIGN * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6)) * (time > 2e-6)


def late_overshoot(time, sign):
    # Held at 20 uA until the ramp ends, then 20% off, decaying with 2 us.
    tail = np.clip(time - RAMP_END, 0, None)
    return DESIGN * (1 + sign * 0.2 * np.exp(-tail / 2e-6))


# REDUCTION

def test_settles_during_ramp_gives_zero():
    time = run_time()
    assert ref_start_us(time, early_start(time), RAMP_END, DESIGN) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_after_ramp_gives_its_time(sign):
    # 0.2 exp(-t / 2 us) falls to 0.05 after 2 ln(4) us.
    time = run_time()
    result = ref_start_us(time, late_overshoot(time, sign), RAMP_END, DESIGN)
    assert result == pytest.approx(2 * np.log(4), abs=0.005)


def test_dead_reference_gives_none():
    time = run_time()
    assert ref_start_us(time, np.zeros_like(time), RAMP_END, DESIGN) is None
    assert ref_start_us(time, 0.4 * early_start(time), RAMP_END, DESIGN) is None


def test_bad_traces_fail():
    time = run_time()
    current = early_start(time)
    current[50] = np.nan
    with pytest.raises(StartupError, match="NaN"):
        ref_start_us(time, current, RAMP_END, DESIGN)
    with pytest.raises(StartupError, match="ramp end"):
        ref_start_us(time, early_start(time), 50e-6, DESIGN)
    with pytest.raises(StartupError, match="increasing"):
        ref_start_us(time[::-1], early_start(time), RAMP_END, DESIGN)


# COMMAND LINE

def startup_command(path, *extra, env=None):
    return run_module("startup", str(path), "--current", "i(vsense)",
                      "--ramp-end", "10e-6", "--design-current", "20e-6", *extra, env=env)


def test_command_line_prints_figure(tmp_path):
    time = run_time()
    path = write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis",
                           {"time": time, "i(vsense)": -late_overshoot(time, 1)})
    result = startup_command(path, "--negate")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ref_start_us": pytest.approx(2 * np.log(4), abs=0.005)}


def test_command_line_prints_nothing_for_dead_reference(tmp_path):
    time = run_time()
    path = write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis",
                           {"time": time, "i(vsense)": np.zeros_like(time)})
    result = startup_command(path)
    assert result.returncode == 0
    assert result.stdout == ""
    assert "did not start" in result.stderr


def test_command_line_fails_on_missing_and_truncated_files(tmp_path):
    assert startup_command(tmp_path / "absent.raw").returncode != 0

    time = run_time()
    path = write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis",
                           {"time": time, "i(vsense)": early_start(time)})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    result = startup_command(path)
    assert result.returncode != 0 and result.stdout == ""


def test_ptat_design_current_follows_temperature(tmp_path):
    # 12 uA settled is over half of 20 uA at 27 C, and under half of 20 uA scaled to 250 C
    time = run_time()
    path = write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis",
                           {"time": time, "i(vsense)": 0.6 * early_start(time)})
    for celsius, started in (("27", True), ("250", False), ("-40", True)):
        result = startup_command(path, "--ptat", env={**os.environ, "SIGNOFF_TEMP": celsius})
        assert result.returncode == 0, result.stderr
        assert ("ref_start_us" in result.stdout) == started
    without = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    assert startup_command(path, "--ptat", env=without).returncode != 0
