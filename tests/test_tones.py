import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("tones", ROOT / "benches" / "tones.py")
tones = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tones)


def test_committed_tone_sources_match_their_generator(tmp_path):
    for filename, settings in tones.TONES.items():
        tones.write(filename, **settings, folder=tmp_path)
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
