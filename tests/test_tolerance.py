import numpy as np
import pytest

from conftest import CASES, ROOT, run_module, two_port_vectors, write_ascii_raw
from iselna import tolerance
from iselna.environment import environment_figures
from iselna.tolerance import ELEMENTS, Row, ToleranceError

ROWS = [Row("env_mu", "mu_min", 1, None), Row("env_s21", "s21_db", 11, None),
        Row("env_s11", "s11_max_db", None, -7), Row("env_s22", "s22_max_db", None, -7),
        Row("env_nf", "nf_db", 0, 4.5)]
PASSING = {"mu_min": 1.08, "mu_min_ghz": 44.7, "s21_db": 12.2, "s11_max_db": -7.5,
           "s22_max_db": -12.6, "nf_db": 2.55}
ELEMENT = {element.name: element for element in ELEMENTS}
BOLTZMANN = 1.380649e-23


def steps(**changes):
    """One step's figures: PASSING with some figures changed."""
    return {**PASSING, **changes}


def split_output(stdout):
    """The table lines and the 'name = number' figures of the post's output."""
    table, printed = [], {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
        else:
            table.append(line)
    return table, printed


# BREAKING POINT

def test_known_break():
    result = tolerance.tolerance(ELEMENT["c"], 5, [5, 10, 20, 30],
                                 [steps(s22_max_db=-12), steps(s22_max_db=-9),
                                  steps(s22_max_db=-8), steps(s22_max_db=-6.9)], ROWS)
    assert result.largest == 20
    assert result.breaking == 30
    assert result.broken == ("env_s22 (s22_max_db -6.9)",)
    assert result.figures() == {"c_max_ff": 20, "c_break_ff": 30}


def test_first_row_to_break_in_either_order():
    values = [10, 20, 30, 40]
    mu_first = [steps(), steps(mu_min=0.99), steps(mu_min=0.99, s11_max_db=-6), steps()]
    s11_first = [steps(), steps(s11_max_db=-6), steps(mu_min=0.99, s11_max_db=-6), steps()]

    result = tolerance.tolerance(ELEMENT["ground"], 10, values, mu_first, ROWS)
    assert (result.largest, result.breaking) == (10, 20)
    assert result.broken == ("env_mu (mu_min 0.99)",)

    result = tolerance.tolerance(ELEMENT["ground"], 10, values, s11_first, ROWS)
    assert (result.largest, result.breaking) == (10, 20)
    assert result.broken == ("env_s11 (s11_max_db -6)",)


def test_passing_again_after_the_break_is_no_tolerance():
    # The last step passes again, so a largest passing value over the whole list would be 40.
    figures = [steps(), steps(), steps(nf_db=4.6), steps()]
    result = tolerance.tolerance(ELEMENT["base"], 5, [5, 10, 20, 40], figures, ROWS)
    assert (result.largest, result.breaking) == (10, 20)
    assert result.figures() == {"base_max_ohm": 10, "base_break_ohm": 20}


def test_every_row_breaking_at_one_step_is_named():
    figures = [steps(), steps(s21_db=10.9, s22_max_db=-6.5)]
    result = tolerance.tolerance(ELEMENT["rf_out"], 0, [0, 10], figures, ROWS)
    assert result.broken == ("env_s21 (s21_db 10.9)", "env_s22 (s22_max_db -6.5)")


def test_limits_are_inclusive_and_their_sides_right():
    at_limits = steps(mu_min=1.0, s21_db=11.0, s11_max_db=-7.0, s22_max_db=-7.0, nf_db=4.5)
    assert all(row.holds(at_limits) for row in ROWS)
    for figure, value in (("mu_min", 0.999), ("s21_db", 10.99), ("s11_max_db", -6.99),
                          ("s22_max_db", -6.99), ("nf_db", 4.51)):
        failing = [row.name for row in ROWS if not row.holds(steps(**{figure: value}))]
        assert failing == [row.name for row in ROWS if row.figure == figure]
    # a large S11 in dB is a worse match, a large S21 a better gain
    assert Row("env_s11", "s11_max_db", None, -7).holds(steps(s11_max_db=-20))
    assert not Row("env_s21", "s21_db", 11, None).holds(steps(s21_db=-20))


def test_unbroken_list_is_not_reported_as_a_limit():
    result = tolerance.tolerance(ELEMENT["feed"], 1, [1, 10, 20], [steps()] * 3, ROWS)
    assert (result.largest, result.breaking) == (None, None)
    assert result.figures() == {"feed_holds_to_nh": 20}
    assert "nothing up to 20 nH" in tolerance.table([result])


def test_first_step_breaking_leaves_no_largest():
    result = tolerance.tolerance(ELEMENT["pad"], 40, [40, 60],
                                 [steps(s11_max_db=-6.5), steps()], ROWS)
    assert (result.largest, result.breaking) == (None, 40)
    assert result.figures() == {"pad_break_ff": 40}
    line = tolerance.table([result]).splitlines()[1].split()
    assert line[:5] == ["pad", "fF", "40", "none", "40"]


def test_steps_must_rise_from_the_nominal_value():
    with pytest.raises(ToleranceError, match="ascending"):
        tolerance.tolerance(ELEMENT["c"], 5, [5, 20, 10], [steps()] * 3, ROWS)
    with pytest.raises(ToleranceError, match="nominal"):
        tolerance.tolerance(ELEMENT["c"], 5, [10, 20], [steps()] * 2, ROWS)
    with pytest.raises(ToleranceError, match="2 steps but 1"):
        tolerance.tolerance(ELEMENT["c"], 5, [5, 10], [steps()], ROWS)


def test_missing_or_nan_figure_fails():
    figures = dict(PASSING)
    del figures["nf_db"]
    with pytest.raises(ToleranceError, match="nf_db"):
        tolerance.tolerance(ELEMENT["c"], 5, [5], [figures], ROWS)
    with pytest.raises(ToleranceError, match="not finite"):
        tolerance.tolerance(ELEMENT["c"], 5, [5], [steps(mu_min=float("nan"))], ROWS)


# ROWS

def test_rows_are_the_gating_environment_rows():
    rows = tolerance.load_rows(CASES / "tolerance_rows.toml")
    assert rows == ROWS


def test_project_rows_name_environment_figures():
    rows = tolerance.load_rows(ROOT / "signoff" / "iselna.rows.toml")
    assert rows
    assert {row.figure for row in rows} <= set(PASSING)


def test_bad_rows_files_fail(tmp_path):
    with pytest.raises(ToleranceError, match="cannot read"):
        tolerance.load_rows(tmp_path / "absent.toml")
    path = tmp_path / "rows.toml"
    path.write_text("[[spec]]\nname = 'env_mu'\nfigure = 'environment.mu_min'\nmin = \n")
    with pytest.raises(ToleranceError):
        tolerance.load_rows(path)
    path.write_text("[[spec]]\nname = 's22'\nfigure = 'sp.s22_max_db'\nmax = -10\n")
    with pytest.raises(ToleranceError, match="no gating row"):
        tolerance.load_rows(path)
    path.write_text("[[spec]]\nname = 'env_s22'\nfigure = 'environment.s22_max_db'\n"
                    "max = -7\nsamples = 30\n")
    with pytest.raises(ToleranceError, match="samples"):
        tolerance.load_rows(path)


# RAW FILES

FREQUENCY = 0.1e9 * 10 ** (np.arange(662) / 200)  # the bench's dec 200 from 0.1 to 202 GHz


def write_step(folder, name, text, s11=0.4, s12=0.01, s21=4.0, s22=0.2, nf_db=2.5):
    s = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    sp_path, noise_path = tolerance.step_files(folder, name, text)
    write_ascii_raw(sp_path, "SP Analysis", two_port_vectors(FREQUENCY, s), is_complex=True)
    inoise = np.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)
    write_ascii_raw(noise_path, "Noise Spectral Density Curves",
                    {"frequency": [24e9], "inoise_spectrum": [inoise],
                     "onoise_spectrum": [inoise * 2]})


def db(magnitude):
    return 10 ** (magnitude / 20)


@pytest.fixture
def run_folder(tmp_path):
    """A run in which ground breaks mu at 30 pH, pad S11 at 60 fF, c S22 at its nominal
    5 fF and base NF at 15 ohm, while feed and rf_out never break."""
    plan = {"ground": ("10", ["10", "20", "30"]), "feed": ("1", ["1", "2"]),
            "pad": ("40", ["40", "50", "60"]), "c": ("5", ["5", "6"]),
            "rf_out": ("0", ["0", "10"]), "base": ("5", ["5", "10", "15"])}
    (tmp_path / tolerance.PLAN_FILE).write_text(
        "".join(f"{name} nominal {nominal} steps {' '.join(values)}\n"
                for name, (nominal, values) in plan.items()))
    for name, (_, values) in plan.items():
        for text in values:
            write_step(tmp_path, name, text)
    write_step(tmp_path, "ground", "30", s11=0.5, s12=0.05, s22=0.95)
    write_step(tmp_path, "pad", "50", s11=db(-7.5))
    write_step(tmp_path, "pad", "60", s11=db(-6.5))
    write_step(tmp_path, "c", "5", s22=db(-6.9))
    write_step(tmp_path, "c", "6", s22=db(-6.0))
    write_step(tmp_path, "base", "10", nf_db=4.4)
    write_step(tmp_path, "base", "15", nf_db=4.6)
    return tmp_path


def test_synthetic_step_reads_back(run_folder):
    figures = environment_figures(*tolerance.step_files(run_folder, "pad", "60"))
    assert figures["s11_max_db"] == pytest.approx(-6.5, abs=1e-9)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(4), abs=1e-9)
    assert figures["nf_db"] == pytest.approx(2.5, abs=1e-9)
    mu = environment_figures(*tolerance.step_files(run_folder, "ground", "30"))["mu_min"]
    assert mu == pytest.approx(0.75 / 1.0125, rel=1e-9)


def test_command_line_known_answer(run_folder):
    result = run_module("tolerance", str(run_folder), "--rows", str(CASES / "tolerance_rows.toml"))
    assert result.returncode == 0, result.stderr
    table, printed = split_output(result.stdout)
    assert printed == {"ground_max_ph": 20, "ground_break_ph": 30, "feed_holds_to_nh": 2,
                       "pad_max_ff": 50, "pad_break_ff": 60, "c_break_ff": 5,
                       "rf_out_holds_to_ff": 10, "base_max_ohm": 10, "base_break_ohm": 15}

    written = (run_folder / tolerance.TABLE_FILE).read_text()
    assert written.splitlines() == table
    rows = {line.split()[0]: line for line in table[1:]}
    assert rows["ground"].split()[:5] == ["ground", "pH", "10", "20", "30"]
    assert "env_mu (mu_min 0.7407)" in rows["ground"]
    assert "env_s11 (s11_max_db -6.5)" in rows["pad"]
    assert "env_s22 (s22_max_db -6.9)" in rows["c"]
    assert "env_nf (nf_db 4.6)" in rows["base"]
    assert "nothing up to 2 nH" in rows["feed"]
    assert "nothing up to 10 fF" in rows["rf_out"]


def test_default_folder_comes_from_signoff_dir(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert tolerance.main(["--rows", str(CASES / "tolerance_rows.toml")]) == 0
    assert split_output(capsys.readouterr().out)[1]["pad_break_ff"] == 60
    monkeypatch.delenv("SIGNOFF_DIR")
    assert tolerance.main(["--rows", str(CASES / "tolerance_rows.toml")]) != 0


def failing_run(folder):
    result = run_module("tolerance", str(folder), "--rows", str(CASES / "tolerance_rows.toml"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (folder / tolerance.TABLE_FILE).exists()
    return result.stderr


def test_missing_raw_file_fails(run_folder):
    tolerance.step_files(run_folder, "base", "15")[1].unlink()
    assert "tolerance_base_15_noise.raw" in failing_run(run_folder)


def test_garbled_raw_file_fails(run_folder):
    sp_path = tolerance.step_files(run_folder, "rf_out", "10")[0]
    sp_path.write_text(sp_path.read_text()[:5000])
    assert "truncated" in failing_run(run_folder)


def test_missing_or_garbled_plan_fails(run_folder):
    plan = run_folder / tolerance.PLAN_FILE
    lines = plan.read_text().splitlines()
    plan.write_text("\n".join(lines[:-1]) + "\n")
    assert "expected" in failing_run(run_folder)
    plan.write_text("\n".join(lines).replace("steps 5 10 15", "steps 5 ten 15") + "\n")
    assert "not a number" in failing_run(run_folder)
    plan.unlink()
    assert "cannot read" in failing_run(run_folder)
