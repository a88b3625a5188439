import importlib.util
import math
import re
import shlex
import tomllib

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("tones", ROOT / "benches" / "tones.py")
tones = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tones)


def test_committed_tone_sources_match_their_generator(tmp_path):
    for filename, settings in tones.TONES.items():
        tones.write(filename, **settings, folder=tmp_path)
        assert (tmp_path / filename).read_text() == (ROOT / "benches" / filename).read_text()
    for filename, settings in tones.STEPPED.items():
        tones.write_stepped(filename, **settings, folder=tmp_path)
        assert (tmp_path / filename).read_text() == (ROOT / "benches" / filename).read_text()


def test_tone_starts_at_zero_and_repeats_one_period():
    text = tones.pwl_source("v1", "a", "0", 24e9, 0.02, 1000, 42)
    pairs = [line.split()[1:] for line in text.splitlines() if line.startswith("+ ") and line.split()[1].endswith("p")]
    times = [float(t.rstrip("p")) for t, _ in pairs]
    values = [float(v) for _, v in pairs]
    assert times[0] == 1000 and values[0] == 0
    assert abs(times[-1] - times[0] - 1e12 / 24e9) < 1e-3
    assert abs(values[-1]) < 1e-12 and abs(max(values) - 0.02) < 1e-4
    assert text.rstrip().endswith("r=1000p")


# STEPPED LEVELS

def test_source_amplitude_known_answers():
    # -30 dBm available from 50 ohm is 20 mV open circuit; +6 dBm is twice the voltage
    assert tones.source_amplitude(-30) == pytest.approx(0.02, rel=1e-9)
    assert tones.source_amplitude(-24) == pytest.approx(0.02 * 10 ** 0.3, rel=1e-9)


def sines(lines):
    found = []
    for line in lines:
        match = re.match(r"vtone\d+ \S+ \S+ sin\(0 (\S+) (\S+) (\S+)n\)", line)
        if match:
            found.append(tuple(float(value) for value in match.groups()))
    return found


def test_stepped_levels_add_up_to_each_level():
    levels = [-30, -24, -20]
    lines = tones.stepped_sources(start_ns=100, step_ns=30, frequencies=[24.0e9, 24.1e9],
                                  levels_dbm=levels, grid_ps=2)
    found = sines(lines)
    assert len(found) == 6
    for frequency in (24.0e9, 24.1e9):
        parts = [(amplitude, on) for amplitude, f, on in found if f == frequency]
        assert [on for _, on in parts] == [100, 130, 160]
        for count, dbm in enumerate(levels, start=1):
            total = sum(amplitude for amplitude, _ in parts[:count])
            assert total == pytest.approx(tones.source_amplitude(dbm), rel=1e-6)


def test_sources_chain_from_src_to_ground():
    lines = tones.stepped_sources(start_ns=100, step_ns=30, frequencies=[24.0e9, 24.1e9],
                                  levels_dbm=[-30, -24], grid_ps=2)
    nodes = [line.split()[1:3] for line in lines if line.startswith("vtone")]
    assert nodes[0][0] == "src" and nodes[-1][1] == "0"
    assert all(first[1] == second[0] for first, second in zip(nodes, nodes[1:]))


def test_grid_starts_with_the_first_level():
    lines = tones.stepped_sources(start_ns=7940, step_ns=30, frequencies=[24.0e9],
                                  levels_dbm=[-30, -24], grid_ps=2)
    assert lines[-1] == "vgrid grid 0 pwl(0 0 7940n 0 7940002p 0) r=7940n\n"


@pytest.mark.parametrize("settings, message", [
    (dict(step_ns=30.01), "periods"),
    (dict(grid_ps=7), "grid"),
    (dict(levels_dbm=[-24, -30]), "rise"),
])
def test_bad_schedules_are_refused(settings, message):
    arguments = dict(start_ns=100, step_ns=30, frequencies=[24.0e9, 24.1e9],
                     levels_dbm=[-30, -24], grid_ps=2) | settings
    with pytest.raises(ValueError, match=message):
        tones.stepped_sources(**arguments)


# SCHEDULES OF THE POSTS

def post_options(bench):
    benches = tomllib.loads((ROOT / "signoff" / "benches.toml").read_text())["bench"]
    post = next(entry["post"] for entry in benches if entry["name"] == bench)
    words = shlex.split(post)
    return {words[k][2:]: float(words[k + 1]) for k in range(len(words) - 1)
            if words[k].startswith("--")}


@pytest.mark.parametrize("bench, filename", [("iip3", "iip3_tones.inc"), ("p1db", "p1db_tone.inc")])
def test_posts_read_the_schedule_that_the_sources_play(bench, filename):
    options = post_options(bench)
    schedule = tones.STEPPED[filename]
    assert math.isclose(options["start"], schedule["start_ns"] * 1e-9, rel_tol=1e-12)
    assert math.isclose(options["step"], schedule["step_ns"] * 1e-9, rel_tol=1e-12)
    stop_ns = schedule["start_ns"] + schedule["step_ns"] * len(schedule["levels_dbm"])
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    stops = re.findall(r"^\s*tran \S+ ([0-9.]+)([un]) ", deck, re.MULTILINE)
    assert len(stops) == 1
    value, unit = stops[0]
    stop = float(value) * {"u": 1e-6, "n": 1e-9}[unit]
    # The post accepts a stop within a millionth of a step past the last level.
    step = schedule["step_ns"] * 1e-9
    assert stop_ns * 1e-9 * (1 - 1e-12) <= stop <= stop_ns * 1e-9 + 1e-6 * step
