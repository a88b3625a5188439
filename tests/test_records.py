import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from iselna import model, records
from tests.test_model import fitted_set, passives


def test_sensitivity_recovers_a_known_slope():
    current = np.linspace(5.7e-3, 6.3e-3, 12)
    s21 = 16.0 + 800.0 * (current - current.mean())  # 0.8 dB/mA
    fit = records.sensitivity(current, s21)
    assert fit["slope_db_per_a"] == pytest.approx(800.0)
    assert fit["mean_db"] == pytest.approx(16.0)
    assert fit["sd_residual_db"] == pytest.approx(0.0, abs=1e-9)
    falling = records.sensitivity(current, 16.0 - 800.0 * (current - current.mean()))
    assert falling["slope_db_per_a"] == pytest.approx(-800.0)


def test_sensitivity_refuses_short_or_broken_samples():
    current = np.linspace(5.7e-3, 6.3e-3, 12)
    with pytest.raises(records.RecordError):
        records.sensitivity(current[:5], current[:5])
    with pytest.raises(records.RecordError):
        records.sensitivity(current, np.append(np.ones(11), np.nan))
    with pytest.raises(records.RecordError):
        records.sensitivity(np.full(12, 6e-3), np.ones(12))


def test_clopper_pearson_known_answers():
    # every one of n passes: the lower bound is 0.025^(1/n)
    low, high = records.clopper_pearson(20000, 20000)
    assert low == pytest.approx(0.025 ** (1 / 20000))
    assert high == 1.0
    low, high = records.clopper_pearson(0, 10)
    assert low == 0.0 and high == pytest.approx(1 - 0.025 ** (1 / 10))
    low, high = records.clopper_pearson(50, 100)
    assert low == pytest.approx(0.3983, abs=1e-4) and high == pytest.approx(0.6017, abs=1e-4)
    with pytest.raises(records.RecordError):
        records.clopper_pearson(11, 10)


def test_yield_of_a_gaussian_against_its_limit():
    # flat curve, S21 = 12 dB mean with 1 dB residual: P(S21 >= 11) = 84.13 %
    fit = {"mean_a": 6e-3, "sd_a": 1e-5, "mean_db": 12.0, "sd_residual_db": 1.0,
           "slope_db_per_a": 0.0}
    result = records.s21_yield(lambda ic: 0.0, fit, count=200000)
    assert result["yield_pct"] == pytest.approx(84.13, abs=0.3)
    assert result["low_pct"] < result["yield_pct"] < result["high_pct"]

    # the curve's slope carries the current's spread: 1 dB/mA with 1 mA sd, no residual
    fit = dict(fit, sd_a=1e-3, sd_residual_db=0.0)
    result = records.s21_yield(lambda ic: 1000.0 * ic, fit, count=200000)
    assert result["yield_pct"] == pytest.approx(84.13, abs=0.3)


def test_read_mismatch_samples(tmp_path):
    path = tmp_path / "slow_hot.txt"
    path.write_text("# ic_a s21_db\n6.0e-3 15.9\n6.1e-3 16.0\n")
    current, s21 = records.read_mismatch(path)
    assert current.tolist() == [6.0e-3, 6.1e-3] and s21.tolist() == [15.9, 16.0]
    path.write_text("6.0e-3 15.9\n6.1e-3 garbled\n")
    with pytest.raises(records.RecordError):
        records.read_mismatch(path)
    with pytest.raises(records.RecordError, match="make records"):
        records.read_mismatch(tmp_path / "missing.txt")


def corner_data():
    return {"corner": "tt", "vdd": 1.5, "temp": 27.0, "ic": 6e-3,
            "fitted": fitted_set().to_json(), "passives": passives().__dict__,
            "transistors": {"frequency": [24e9], "s21_db": [18.0], "s11_db": [-12.0],
                            "nf_frequency": [24e9], "nf_db": [1.4]}}


def tt_corner(tmp_path, data=None):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(corner_data() if data is None else data))
    return path, records.load_corner(path)


def test_corner_parameters_round_trip_and_garbled_fail(tmp_path):
    data = corner_data()
    path, corner = tt_corner(tmp_path, data)
    s21, s11, nf = corner.at_24ghz()
    network, nf_db = model.amplifier([24e9], fitted_set().device(6e-3), passives())
    assert s21 == pytest.approx(20 * np.log10(abs(network.s[0, 1, 0])))
    assert nf == pytest.approx(nf_db[0])

    del data["passives"]["le"]
    path.write_text(json.dumps(data))
    with pytest.raises(records.RecordError):
        records.load_corner(path)
    path.write_text("{not json")
    with pytest.raises(records.RecordError):
        records.load_corner(path)
    with pytest.raises(records.RecordError):
        records.load_corner(tmp_path / "missing.json")


def test_collect_mismatch_samples(tmp_path):
    for number in range(1, 13):
        sample = tmp_path / f"slow_hot_vdd_1.35_sample_{number}"
        sample.mkdir()
        (sample / "run.log").write_text(f"ngspice\nic_ma = {6 + 0.01 * number:.3f}\n")
        (sample / "post.log").write_text(f"s21_db = {15.8 + 0.01 * number:.3f}\nmu_min = 1.08\n")
    rows = records.collect_mismatch(tmp_path, "slow_hot")
    assert len(rows) == 12
    assert rows[1] == (pytest.approx(6.02e-3), pytest.approx(15.82))
    assert rows[10] == (pytest.approx(6.11e-3), pytest.approx(15.91))

    (tmp_path / "slow_hot_vdd_1.35_sample_5" / "post.log").write_text("s21_db = nan?\n")
    with pytest.raises(records.RecordError):
        records.collect_mismatch(tmp_path, "slow_hot")
    with pytest.raises(records.RecordError):
        records.collect_mismatch(tmp_path, "fast_hot")


def test_named_make_targets_exist():
    root = Path(__file__).parent.parent
    makefile = (root / "Makefile").read_text()
    targets = set(re.findall(r"^([a-z][a-z0-9_-]*):(?!=)", makefile, re.MULTILINE))
    assert {"records", "model-fits", "touchstone", "tables"} <= targets
    for name in ("iselna/records.py", "doc/plots.py", "doc/tables.py"):
        named = re.findall(r"\bmake ([a-z][a-z0-9_-]*)", (root / name).read_text())
        assert named, name
        assert set(named) <= targets, f"{name} names {sorted(set(named) - targets)}"


def test_base_resistance_costs_noise_and_gain_and_a_negative_scale_fails(tmp_path):
    _, corner = tt_corner(tmp_path)
    figures = [corner.at_24ghz(rb1_scale=scale) for scale in (0.0, 1.0, 2.0)]
    s21 = [f[0] for f in figures]
    nf = [f[2] for f in figures]
    # each ohm of base resistance adds thermal noise ahead of all gain and takes gain
    assert nf[0] < nf[1] < nf[2]
    assert s21[0] > s21[1] > s21[2]
    # rb1 of about 3 ohm in series with a 50 ohm source: 10 log10(1 + rb/50) is about 0.25 dB
    # of noise figure before any other effect, far from twice or half that
    assert 0.12 < nf[1] - nf[0] < 0.6
    # the unscaled device is the one the corner gives
    assert figures[1] == pytest.approx(corner.at_24ghz())
    with pytest.raises(records.RecordError):
        corner.at_24ghz(rb1_scale=-1.0)


def test_fixed_current_loses_gain_with_temperature(tmp_path):
    _, corner = tt_corner(tmp_path)
    cold = corner.at_24ghz(temp=-40.0)[0]
    hot = corner.at_24ghz(temp=85.0)[0]
    ptat_hot = corner.at_24ghz(temp=85.0, ic=corner.ptat_current(85.0))[0]
    assert cold > hot
    # with the current proportional to T, gm holds and the gain falls far less
    assert hot < ptat_hot < cold


# TEMPERATURE

def sweep_rows(lines, name):
    return [line for line in lines if line.startswith(name) and " C, Ic " in line]


def test_ptat_rows_outside_the_span_name_it_instead_of_figures():
    # fitted 3.6 to 8.4 mA at -40 C: 6 mA in proportion to T passes 8.4 mA above 27 C
    fitted = dataclasses.replace(fitted_set(), temp=-40.0)
    cold = records.Corner("cold", 1.5, -40.0, 6e-3, fitted, passives(), {})
    rows = sweep_rows(records.sweep_table([cold]), "cold")
    assert len(rows) == 5
    for row in rows[:3]:
        assert "outside" not in row
        s21, nf = (float(word) for word in row.split()[-2:])
        assert 10 < s21 < 25 and 0.5 < nf < 4
    for row in rows[3:]:
        assert row.endswith("outside the fitted 3.60 to 8.40 mA")


def carried(fitted, temp):
    """The same fit as if made at temp, with gm exactly following 1/T."""
    ratio = model.thermal_voltage(fitted.temp) / model.thermal_voltage(temp)

    def move(device):
        return dataclasses.replace(device, temp=temp, gm=device.gm * ratio)

    return model.Fitted(temp=temp, vdd=fitted.vdd,
                        by_current=[move(device) for device in fitted.by_current],
                        by_supply=[(vdd, move(device)) for vdd, device in fitted.by_supply])


def scaled(fitted, factor):
    """The same fit with every current of the span times factor."""
    return dataclasses.replace(fitted, by_current=[
        dataclasses.replace(device, ic=device.ic * factor, ib=device.ib * factor)
        for device in fitted.by_current])


def pair(cold_fit=None, hot_fit=None, hot_ic=6e-3, hot_vdd=1.5):
    transistors = corner_data()["transistors"]
    cold_fit = fitted_set() if cold_fit is None else cold_fit
    hot_fit = carried(fitted_set(), 85.0) if hot_fit is None else hot_fit
    cold = records.Corner("slow_cold", 1.5, 27.0, 6e-3, cold_fit, passives(), transistors)
    hot = records.Corner("slow_hot", hot_vdd, 85.0, hot_ic, hot_fit, passives(), transistors)
    return cold, hot


def test_fit_carried_to_85_c_equals_itself_when_gm_follows_one_over_t():
    result = records.temperature_pair(*pair())
    assert result["current"] == pytest.approx(6e-3)
    assert result["difference"] == pytest.approx((0.0, 0.0, 0.0), abs=1e-6)
    # at the hot corner's own current its transistors are compared, model less transistors
    assert result["transistors"] == (18.0, -12.0, 1.4)
    expected = tuple(a - b for a, b in zip(result["carried"], (18.0, -12.0, 1.4)))
    assert result["carried_error"] == pytest.approx(expected)


def test_hot_fit_with_unmoved_gm_reads_above_the_carried_cold_fit():
    # gm falls by 300 / 358 K from 27 to 85 C in the carried fit, near 1 dB of S21 here
    hot_fit = dataclasses.replace(fitted_set(), temp=85.0)
    result = records.temperature_pair(*pair(hot_fit=hot_fit))
    assert -1.5 < result["difference"][0] < -0.5


def test_shared_current_is_the_nearest_inside_both_spans_in_either_order():
    narrow, wide = (2.5e-3, 5.9e-3), (3.7e-3, 8.6e-3)
    for first, second in ((narrow, wide), (wide, narrow)):
        assert records.shared_current(first, second, 6.2e-3) == pytest.approx(5.9e-3)
        assert records.shared_current(first, second, 3.0e-3) == pytest.approx(3.7e-3)
        assert records.shared_current(first, second, 4.0e-3) == pytest.approx(4.0e-3)
    with pytest.raises(records.RecordError, match="do not overlap"):
        records.shared_current((2.5e-3, 3.5e-3), (3.7e-3, 8.6e-3), 6e-3)


def test_temperature_current_lies_inside_both_spans_above_and_below():
    # cold fit 2.16 to 5.04 mA against the hot one's own 6 mA: the top of the cold span
    cold, hot = pair(cold_fit=scaled(fitted_set(), 0.6))
    result = records.temperature_pair(cold, hot)
    assert result["current"] == pytest.approx(5.04e-3)
    assert result["transistors"] is None
    # cold fit 4.32 to 10.08 mA against the hot one's own 4 mA: the bottom of the cold span
    cold, hot = pair(cold_fit=scaled(fitted_set(), 1.2), hot_ic=4e-3)
    result = records.temperature_pair(cold, hot)
    assert result["current"] == pytest.approx(4.32e-3)
    for corner in (cold, hot):
        assert corner.fitted.covers(result["current"])


def test_temperature_pair_without_overlap_or_one_supply_fails():
    with pytest.raises(records.RecordError, match="do not overlap"):
        records.temperature_pair(*pair(cold_fit=scaled(fitted_set(), 0.3)))
    with pytest.raises(records.RecordError, match="not one supply"):
        records.temperature_pair(*pair(hot_vdd=1.35))
    cold, hot = pair()
    with pytest.raises(records.RecordError, match="not one supply"):
        records.temperature_pair(hot, cold)


def test_temperature_record_from_files_and_a_missing_one_fails(tmp_path, capsys):
    for name, temp, fitted in (("slow_cold", -40.0, carried(fitted_set(), -40.0)),
                               ("slow_hot", 85.0, carried(fitted_set(), 85.0)),
                               ("fast_cold", -40.0, carried(fitted_set(), -40.0)),
                               ("fast_hot", 85.0, carried(fitted_set(), 85.0))):
        data = dict(corner_data(), corner=name, temp=temp, fitted=fitted.to_json())
        (tmp_path / f"{name}.json").write_text(json.dumps(data))
    assert records.main(["temperature", "--models", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "Ic 6.00 mA, slow_hot's own current" in output
    assert "Ic 6.00 mA, fast_hot's own current" in output
    assert "fitted spans: slow_cold 3.60 to 8.40 mA, slow_hot 3.60 to 8.40 mA" in output
    (tmp_path / "fast_hot.json").unlink()
    assert records.main(["temperature", "--models", str(tmp_path)]) == 1
    assert "make model-fits" in capsys.readouterr().err
