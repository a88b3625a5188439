import math

import pytest

from iselna.figures import report


def test_prints_each_figure(capsys):
    assert report({"s21_db": 18.05, "mu_min": -0.37}) == 0
    assert capsys.readouterr().out == "s21_db = 18.05\nmu_min = -0.37\n"


@pytest.mark.parametrize("figures", [{"a": math.nan, "b": 1.0}, {"a": 1.0, "b": math.inf}])
def test_non_finite_figure_prints_nothing(figures, capsys):
    assert report(figures) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "not finite" in captured.err
